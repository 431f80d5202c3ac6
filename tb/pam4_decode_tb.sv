`timescale 1ps/1fs

module pam4_decode_tb;

  logic [47:0] therm;
  logic [31:0] data;
  logic [4:0]  bubbles;
  int          checks, failures;

  pam4_decode dut (
    .therm_i   (therm),
    .data_o    (data),
    .bubbles_o (bubbles)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL decode: %s", what);
    end
  endtask

  // expected gray pair of a thermometer {upper, middle, lower}, level -3 + 2 * ones
  function automatic logic [1:0] gray(input logic [2:0] symbol);
    case (symbol[0] + symbol[1] + symbol[2])
      0: return 2'b00;
      1: return 2'b01;
      2: return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  function automatic bit bubble(input logic [2:0] symbol);
    return symbol != 3'b000 && symbol != 3'b001 && symbol != 3'b011 && symbol != 3'b111;
  endfunction

  initial begin
    int seed, expected_bubbles;
    logic [31:0] expected;

    checks = 0;
    failures = 0;

    // every pattern at every position, the rest held at 011
    for (int p = 0; p < 16; p++) begin
      for (int pattern = 0; pattern < 8; pattern++) begin
        therm = {16{3'b011}};
        therm[47 - 3 * p -: 3] = 3'(pattern);
        #1;
        expected = {16{2'b11}};
        expected[31 - 2 * p -: 2] = gray(3'(pattern));
        check(data == expected, $sformatf("pattern %03b at symbol %0d gives %h, not %h", 3'(pattern), p, data, expected));
        check(bubbles == 5'(bubble(3'(pattern))), $sformatf("pattern %03b at symbol %0d counts %0d bubbles",
                                                              3'(pattern), p, bubbles));
      end
    end

    // the four levels map to 00 01 11 10, and only 000 001 011 111 are free of bubbles
    therm = {3'b000, 3'b001, 3'b011, 3'b111, 3'b010, 3'b100, 3'b101, 3'b110, {8{3'b000}}};
    #1;
    check(data[31:16] == 16'b00_01_11_10_01_01_11_11, $sformatf("level map gives %b", data[31:16]));
    check(bubbles == 5'd4, $sformatf("%0d bubbles, not 4", bubbles));

    // random words against the reference
    seed = 5;
    for (int i = 0; i < 2000; i++) begin
      therm = {$random(seed), $random(seed)};
      #1;
      expected = '0;
      expected_bubbles = 0;
      for (int p = 0; p < 16; p++) begin
        expected[31 - 2 * p -: 2] = gray(therm[47 - 3 * p -: 3]);
        expected_bubbles += bubble(therm[47 - 3 * p -: 3]);
      end
      check(data == expected && bubbles == 5'(expected_bubbles), $sformatf("random word %h", therm));
    end

    therm = {16{3'b010}};
    #1;
    check(bubbles == 5'd16, $sformatf("a word of bubbles counts %0d", bubbles));

    $display("decode: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
