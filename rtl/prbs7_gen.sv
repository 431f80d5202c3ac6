module prbs7_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        inject_i,
  output logic [31:0] data_o
);

  logic [6:0]  state_q;
  logic        inject_q;
  logic [31:0] word;

  assign word = grips_pkg::prbs7_extend(state_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= 7'h7f;
      inject_q <= 1'b0;
    end else begin
      state_q  <= word[6:0];
      inject_q <= inject_i;
    end
  end

  // an injected error flips the first bit of one word and leaves the stream running
  assign data_o = word ^ {inject_q, 31'd0};

endmodule
