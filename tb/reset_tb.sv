`timescale 1ps/1fs

module reset_tb;

  logic        clk, rst_n;
  logic [3:0]  ph;
  logic [11:0] d;
  logic        mon;
  logic [7:0]  mon_code;
  logic        reg_we, reg_re;
  logic [5:0]  reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  logic [14:0] vga_code;
  logic        mute, coarse;
  logic [2:0]  boost;
  logic [95:0] dac_code;
  logic [31:0] data;

  rx_logic dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .ph_i        (ph),
    .d_i         (d),
    .ckm_i       (ph[0]),
    .mon_i       (mon),
    .reg_we_i    (reg_we),
    .reg_re_i    (reg_re),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .vga_code_o  (vga_code),
    .mute_o      (mute),
    .coarse_o    (coarse),
    .boost_o     (boost),
    .dac_code_o  (dac_code),
    .mon_code_o  (mon_code),
    .data_o      (data)
  );

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  // unknown output bits: the register read at every address, the analog controls and the data
  task automatic count_unknowns(input string label);
    int total;
    total = 0;
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #1;
      total += unknown_bits({96'd0, reg_rdata}, 32);
    end
    reg_addr = '0;
    total += unknown_bits({113'd0, vga_code}, 15);
    total += unknown_bits({127'd0, mute}, 1);
    total += unknown_bits({127'd0, coarse}, 1);
    total += unknown_bits({125'd0, boost}, 3);
    total += unknown_bits({32'd0, dac_code}, 96);
    total += unknown_bits({120'd0, mon_code}, 8);
    total += unknown_bits({96'd0, data}, 32);
    $display("unknown bits %s = %0d", label, total);
  endtask

  // phases and clk_i run through reset
  initial begin
    ph = '0;
    #1000;
    forever begin
      for (int k = 0; k < 4; k++) begin
        ph[k] = 1'b1;
        #125;
        ph[(k + 2) % 4] = 1'b0;
      end
    end
  end

  initial begin
    clk = 1'b0;
    #1000;
    forever begin
      clk = 1'b1;
      #1000;
      clk = 1'b0;
      #1000;
    end
  end

  always @(posedge ph[0]) d <= #60 {d[10:0], ~d[11] ^ d[4]};
  always @(posedge ph[0]) mon <= #60 d[7];

  initial begin
    d         = 12'h5a3;
    mon       = 1'b0;
    reg_we    = 1'b0;
    reg_re    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    rst_n     = 1'b0;
    #20000;
    @(negedge clk);
    rst_n = 1'b1;
    count_unknowns("after release");
    repeat (4) @(posedge clk);
    @(negedge clk);
    count_unknowns("four clocks later");
    $display("reset test done");
    $finish;
  end

endmodule
