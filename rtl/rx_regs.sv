module rx_regs #(
  parameter logic [7:0]  TargetReset  = 8'd83,
  parameter logic [23:0] TimeoutReset = 24'd1024,
  parameter logic [3:0]  CodeReset    = 4'd7,
  parameter logic [1:0]  CoarseReset  = 2'd2,
  parameter logic [31:0] ScanReset    = 32'h427f_8001,
  parameter logic [31:0] MonitorReset = 32'h4700_0145
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        reg_we_i,
  input  logic        reg_re_i,
  input  logic [5:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,

  output logic        train_o,
  output logic        scan_o,
  output logic        inject_o,
  output logic        clear_o,
  output logic        loopback_o,
  output logic        manual_o,
  output logic        raw_o,
  output logic        mute_o,
  output logic [7:0]  target_o,
  output logic [23:0] timeout_o,
  output logic [3:0]  code_o,
  output logic [1:0]  coarse_o,
  output logic [2:0]  boost_o,
  output logic [103:0] trim_o,
  output logic [31:0] scan_config_o,
  output logic        scan_read_o,
  output logic        monitor_o,
  output logic [31:0] monitor_config_o,

  input  logic        training_i,
  input  logic        trim_we_i,
  input  logic [103:0] trim_i,
  input  logic        gain_we_i,
  input  logic [3:0]  code_i,
  input  logic [1:0]  coarse_i,
  input  logic [3:0]  state_i,
  input  logic        cal_fail_i,
  input  logic        saturated_i,
  input  logic        cal_timeout_i,
  input  logic        agc_timeout_i,
  input  logic        unsettled_i,
  input  logic        step_limit_i,
  input  logic        centre_timeout_i,
  input  logic        centre_nolock_i,
  input  logic        centre_fail_i,
  input  logic [10:0] hits_i,
  input  logic [7:0]  steps_i,
  input  logic [3:0]  rounds_i,

  input  logic        lock_i,
  input  logic [31:0] errors_i,
  input  logic [31:0] checked_i,
  input  logic        bubble_valid_i,
  input  logic [4:0]  bubbles_i,
  input  logic        scan_busy_i,
  input  logic        scan_done_i,
  input  logic [31:0] point_i,
  input  logic [16:0] margin_i,
  input  logic [95:0] dac_i,
  input  logic        monitor_busy_i,
  input  logic        monitor_done_i,
  input  logic        monitor_closed_i,
  input  logic        monitor_timeout_i,
  input  logic        monitor_limit_i,
  input  logic [56:0] monitor_eyes_i,
  input  logic [15:0] monitor_lag_i,
  input  logic [7:0]  monitor_code_i
);

  localparam logic [5:0] AddrCtrl     = 6'h00;
  localparam logic [5:0] AddrStatus   = 6'h01;
  localparam logic [5:0] AddrTarget   = 6'h02;
  localparam logic [5:0] AddrTimeout  = 6'h03;
  localparam logic [5:0] AddrGain     = 6'h04;
  localparam logic [5:0] AddrAgc      = 6'h05;
  localparam logic [5:0] AddrTrim     = 6'h08;
  localparam logic [5:0] AddrDac      = 6'h0c;
  localparam logic [5:0] AddrErrors   = 6'h10;
  localparam logic [5:0] AddrChecked  = 6'h11;
  localparam logic [5:0] AddrBubbles  = 6'h12;
  localparam logic [5:0] AddrScanCfg  = 6'h14;
  localparam logic [5:0] AddrPoint    = 6'h15;
  localparam logic [5:0] AddrMargin   = 6'h16;
  localparam logic [5:0] AddrMonCfg   = 6'h18;
  localparam logic [5:0] AddrMonEye   = 6'h19;
  localparam logic [5:0] AddrMonLag   = 6'h1c;

  logic [3:0]  ctrl_q;
  logic [4:0]  pulse_q;
  logic [7:0]  target_q;
  logic [23:0] timeout_q;
  logic [3:0]  code_q;
  logic [1:0]  coarse_q;
  logic [2:0]  boost_q;
  logic [103:0] trim_q;
  logic [31:0] scan_config_q;
  logic [31:0] monitor_config_q;
  logic [31:0] bubbles_q;
  logic [32:0] bubbles_sum;
  logic        mission_clean;
  logic [31:0] status;
  logic        write_ctrl;

  assign write_ctrl = reg_we_i && (reg_addr_i == AddrCtrl);

  // ctrl: bits 0, 1, 3, 4 and 8 are pulses, bits 2, 5, 6 and 7 hold
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q  <= '0;
      pulse_q <= '0;
    end else begin
      pulse_q <= write_ctrl ? {reg_wdata_i[8], reg_wdata_i[4:3], reg_wdata_i[1:0]} : 5'd0;
      if (write_ctrl) ctrl_q <= {reg_wdata_i[7:5], reg_wdata_i[2]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      target_q      <= TargetReset;
      timeout_q     <= TimeoutReset;
      boost_q       <= '0;
      scan_config_q <= ScanReset;
      monitor_config_q <= MonitorReset;
    end else if (reg_we_i) begin
      unique case (reg_addr_i)
        AddrTarget:  target_q      <= reg_wdata_i[7:0];
        AddrTimeout: timeout_q     <= reg_wdata_i[23:0];
        AddrGain:    boost_q       <= reg_wdata_i[18:16];
        AddrScanCfg: scan_config_q <= reg_wdata_i;
        AddrMonCfg:  monitor_config_q <= reg_wdata_i;
        default: ;
      endcase
    end
  end

  // training owns code, coarse and trims while it runs, so software writes are dropped then
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q   <= CodeReset;
      coarse_q <= CoarseReset;
    end else if (gain_we_i) begin
      code_q   <= code_i;
      coarse_q <= coarse_i;
    end else if (reg_we_i && (reg_addr_i == AddrGain) && !training_i) begin
      code_q   <= reg_wdata_i[3:0];
      coarse_q <= reg_wdata_i[9:8];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_q <= '0;
    end else if (trim_we_i) begin
      trim_q <= trim_i;
    end else if (reg_we_i && !training_i) begin
      for (int w = 0; w < 3; w++) begin
        if (reg_addr_i == AddrTrim + 6'(w)) trim_q[32*w +: 32] <= reg_wdata_i;
      end
      if (reg_addr_i == AddrTrim + 6'd3) trim_q[103:96] <= reg_wdata_i[7:0];
    end
  end

  // bubbles since clear, saturating
  assign bubbles_sum = {1'b0, bubbles_q} + 33'(bubbles_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bubbles_q <= '0;
    end else if (clear_o) begin
      bubbles_q <= '0;
    end else if (bubble_valid_i) begin
      bubbles_q <= bubbles_sum[32] ? '1 : bubbles_sum[31:0];
    end
  end

  // read mux
  assign mission_clean = (state_i == 4'd3) && !saturated_i && !unsettled_i && !step_limit_i && !centre_timeout_i
                         && !centre_nolock_i && !centre_fail_i;

  assign status = {6'd0, monitor_limit_i, monitor_timeout_i, monitor_closed_i, monitor_done_i, monitor_busy_i,
                   centre_fail_i, centre_nolock_i, centre_timeout_i, step_limit_i, scan_done_i, scan_busy_i, lock_i, unsettled_i, agc_timeout_i,
                   cal_timeout_i, saturated_i, cal_fail_i, mission_clean, 4'd0, state_i};

  always_comb begin
    reg_rdata_o = '0;
    unique case (reg_addr_i)
      AddrCtrl:    reg_rdata_o = {24'd0, ctrl_q[3:1], 2'd0, ctrl_q[0], 2'd0};
      AddrStatus:  reg_rdata_o = status;
      AddrTarget:  reg_rdata_o = {24'd0, target_q};
      AddrTimeout: reg_rdata_o = {8'd0, timeout_q};
      AddrGain:    reg_rdata_o = {13'd0, boost_q, 6'd0, coarse_q, 4'd0, code_q};
      AddrAgc:     reg_rdata_o = {4'd0, rounds_i, steps_i, 5'd0, hits_i};
      AddrTrim:    reg_rdata_o = trim_q[31:0];
      AddrTrim + 6'd1: reg_rdata_o = trim_q[63:32];
      AddrTrim + 6'd2: reg_rdata_o = trim_q[95:64];
      AddrTrim + 6'd3: reg_rdata_o = {24'd0, trim_q[103:96]};
      AddrDac:     reg_rdata_o = dac_i[31:0];
      AddrDac + 6'd1:  reg_rdata_o = dac_i[63:32];
      AddrDac + 6'd2:  reg_rdata_o = dac_i[95:64];
      AddrDac + 6'd3:  reg_rdata_o = {24'd0, monitor_code_i};
      AddrErrors:  reg_rdata_o = errors_i;
      AddrChecked: reg_rdata_o = checked_i;
      AddrBubbles: reg_rdata_o = bubbles_q;
      AddrScanCfg: reg_rdata_o = scan_config_q;
      AddrPoint:   reg_rdata_o = point_i;
      AddrMargin:  reg_rdata_o = {15'd0, margin_i};
      AddrMonCfg:  reg_rdata_o = monitor_config_q;
      AddrMonEye:  reg_rdata_o = {13'd0, monitor_eyes_i[18:0]};
      AddrMonEye + 6'd1: reg_rdata_o = {13'd0, monitor_eyes_i[37:19]};
      AddrMonEye + 6'd2: reg_rdata_o = {13'd0, monitor_eyes_i[56:38]};
      AddrMonLag:  reg_rdata_o = {monitor_lag_i[15], 11'd0, monitor_lag_i[14:3], 5'd0, monitor_lag_i[2:0]};
      default:     reg_rdata_o = '0;
    endcase
  end

  assign train_o       = pulse_q[0];
  assign scan_o        = pulse_q[1];
  assign inject_o      = pulse_q[2];
  assign clear_o       = pulse_q[3];
  assign monitor_o     = pulse_q[4];
  assign loopback_o    = ctrl_q[0];
  assign manual_o      = ctrl_q[1];
  assign raw_o         = ctrl_q[2];
  assign mute_o        = ctrl_q[3];
  assign target_o      = target_q;
  assign timeout_o     = timeout_q;
  assign code_o        = code_q;
  assign coarse_o      = coarse_q;
  assign boost_o       = boost_q;
  assign trim_o        = trim_q;
  assign scan_config_o = scan_config_q;
  assign monitor_config_o = monitor_config_q;
  assign scan_read_o   = reg_re_i && (reg_addr_i == AddrPoint);

endmodule
