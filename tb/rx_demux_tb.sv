`timescale 1ps/1fs

module rx_demux_tb;

  parameter int ClockDelay = 0;

  localparam int Symbols = 400;

  logic        clk, rst_n;
  logic [3:0]  ph;
  logic [11:0] d;
  logic [47:0] therm;
  logic        valid;
  logic        running;

  logic [2:0]  pattern [Symbols + 64];
  int          checks, failures;

  rx_demux dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .ph_i    (ph),
    .d_i     (d),
    .therm_o (therm),
    .valid_o (valid)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL demux: %s", what);
    end
  endtask

  // four phases 125 ps apart, clk_i with every fourth rising edge of ph0
  initial begin
    ph = '0;
    clk = 1'b0;
    #1000;
    for (int n = 0; running; n++) begin
      for (int k = 0; k < 4; k++) begin
        ph[k] = 1'b1;
        if (k == 0 && n % 4 == 0) begin
          if (ClockDelay == 0) clk = 1'b1;
          else clk <= #(ClockDelay) 1'b1;
        end
        if (k == 0 && n % 4 == 2) begin
          if (ClockDelay == 0) clk = 1'b0;
          else clk <= #(ClockDelay) 1'b0;
        end
        #125;
        ph[(k + 2) % 4] = 1'b0;
      end
    end
  end

  // each phase decides one symbol in four, 60 ps after its edge
  for (genvar k = 0; k < 4; k++) begin : g_slicer
    int count = 0;
    always @(posedge ph[k]) begin
      d[3*k +: 3] <= #60 pattern[4 * count + k];
      count++;
    end
  end

  initial begin
    int first, words, last_index, stalled, seed;
    bit aligned, match;

    checks = 0;
    failures = 0;
    running = 1'b1;
    seed = 11;
    for (int n = 0; n < Symbols + 64; n++) pattern[n] = 3'($random(seed));
    d = '0;
    rst_n = 1'b0;
    #3000;
    rst_n = 1'b1;

    // find the first delivered word in the pattern, then every later word must follow it
    first = -1;
    words = 0;
    aligned = 1'b1;
    repeat (4) @(posedge clk);
    while (words < 20) begin
      @(posedge clk);
      #1;
      if (valid) begin
        if (first < 0) begin
          for (int n = 0; n + 16 < Symbols && first < 0; n++) begin
            match = 1'b1;
            for (int p = 0; p < 16; p++) if (therm[47 - 3 * p -: 3] != pattern[n + p]) match = 1'b0;
            if (match) first = n;
          end
          check(first >= 0, "first word not found in the sent symbols");
          if (first >= 0) check(first % 4 == 0, $sformatf("word starts at symbol %0d, not on phase 0", first));
        end else begin
          for (int p = 0; p < 16; p++) begin
            if (therm[47 - 3 * p -: 3] != pattern[first + 16 * words + p]) aligned = 1'b0;
          end
        end
        words++;
      end else if (first >= 0) begin
        check(1'b0, "a word clock without a word while the phases run");
      end
    end
    check(aligned, "later words do not follow the first in time order");
    last_index = first + 16 * (words - 1);
    check(last_index + 16 <= Symbols, "pattern too short for the check");

    // stopped phases deliver no words
    running = 1'b0;
    #2000;
    stalled = 0;
    for (int i = 0; i < 9; i++) begin
      clk = 1'b1;
      #1;
      if (valid && i > 0) stalled++;
      #999;
      clk = 1'b0;
      #1000;
    end
    check(stalled == 0, $sformatf("%0d words marked valid with the phases stopped", stalled));

    $display("demux clock delay %0d ps: checks = %0d failures = %0d", ClockDelay, checks, failures);
    $finish;
  end

endmodule
