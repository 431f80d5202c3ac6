module pam4_decode (
  input  logic [47:0] therm_i,
  output logic [31:0] data_o,
  output logic [4:0]  bubbles_o
);

  logic [15:0] bubble;

  function automatic logic [4:0] count(input logic [15:0] flags);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++) total = total + 5'(flags[i]);
    return total;
  endfunction

  for (genvar p = 0; p < 16; p++) begin : g_symbol
    logic [2:0] symbol;
    logic [1:0] ones;

    assign symbol = therm_i[47-3*p -: 3];
    assign ones   = 2'(symbol[0]) + 2'(symbol[1]) + 2'(symbol[2]);

    // gray code of the level -3 + 2 * ones
    assign data_o[31-2*p] = ones[1];
    assign data_o[30-2*p] = ones[1] ^ ones[0];

    assign bubble[p] = (symbol != 3'b000) && (symbol != 3'b001) && (symbol != 3'b011) && (symbol != 3'b111);
  end

  assign bubbles_o = count(bubble);

endmodule
