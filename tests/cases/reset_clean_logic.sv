module rx_logic (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  ph_i,
  input  logic [11:0] d_i,
  input  logic        ckm_i,
  input  logic        mon_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  input  logic [5:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  output logic [14:0] vga_code_o,
  output logic        mute_o,
  output logic        coarse_o,
  output logic [2:0]  boost_o,
  output logic [95:0] dac_code_o,
  output logic [7:0]  mon_code_o,
  output logic [31:0] data_o
);

  logic [31:0] data_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) data_q <= '0;
    else         data_q <= {data_q[30:0], ^{ph_i, d_i, ckm_i, mon_i, reg_we_i, reg_re_i, reg_wdata_i}};
  end

  assign reg_rdata_o = {26'd0, reg_addr_i};
  assign vga_code_o  = '0;
  assign mute_o      = 1'b0;
  assign coarse_o    = 1'b1;
  assign boost_o     = '0;
  assign dac_code_o  = '0;
  assign mon_code_o  = '0;
  assign data_o      = data_q;

endmodule
