// register port of rx_logic, driven on the falling edge of clk

task automatic write(input logic [5:0] address, input logic [31:0] value);
  @(negedge clk);
  reg_addr  = address;
  reg_wdata = value;
  reg_we    = 1'b1;
  @(negedge clk);
  reg_we    = 1'b0;
endtask

task automatic read(input logic [5:0] address, output logic [31:0] value);
  @(negedge clk);
  reg_addr = address;
  #1;
  value = reg_rdata;
endtask

task automatic read_strobe(input logic [5:0] address, output logic [31:0] value);
  @(negedge clk);
  reg_addr = address;
  reg_re   = 1'b1;
  #1;
  value = reg_rdata;
  @(negedge clk);
  reg_re   = 1'b0;
endtask
