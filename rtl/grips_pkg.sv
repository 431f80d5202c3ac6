package grips_pkg;

  // the seven bits sent or received last sit above the word, oldest in bit 38, and the word's first bit is bit 31
  function automatic logic [31:0] prbs7_extend(input logic [6:0] state);
    logic [38:0] stream;
    stream = {state, 32'd0};
    for (int t = 31; t >= 0; t--) stream[t] = stream[t+7] ^ stream[t+6];
    return stream[31:0];
  endfunction

  function automatic logic [7:0] clamp_code(input logic signed [9:0] value);
    if (value > 10'sd127)       return 8'h7f;
    else if (value < -10'sd128) return 8'h80;
    else                        return value[7:0];
  endfunction

endpackage
