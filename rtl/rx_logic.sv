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
  output logic [1:0]  coarse_o,
  output logic [2:0]  boost_o,
  output logic [95:0] dac_code_o,
  output logic [7:0]  mon_code_o,
  output logic [31:0] data_o
);

  logic [47:0] therm;
  logic        word_valid;
  logic [31:0] data;
  logic [4:0]  bubbles;
  logic [31:0] generated;
  logic [31:0] check_data;
  logic        check_valid;
  logic [5:0]  mismatches;
  logic        lock;
  logic [31:0] errors, checked;

  logic        train, scan, inject, clear, loopback, manual, raw, manual_mute;
  logic [7:0]  target;
  logic [23:0] timeout;
  logic [3:0]  code;
  logic [1:0]  coarse;
  logic [103:0] trim;
  logic [31:0] scan_config;
  logic        scan_read;

  logic        training, trim_we, gain_we, seq_mute;
  logic [1:0]  seq_coarse;
  logic [103:0] seq_trim;
  logic [95:0] seq_dac;
  logic [3:0]  seq_code, state;
  logic        cal_fail, saturated, cal_timeout, agc_timeout, unsettled, step_limit;
  logic        centre_step, centre_done, centre_timeout, centre_nolock, centre_fail;
  logic [95:0] centre_dac;
  logic [10:0] hits;
  logic [7:0]  steps;
  logic [3:0]  rounds;

  logic        scan_override, scan_busy, scan_done;
  logic [3:0]  scan_slicer;
  logic [7:0]  scan_code;
  logic [31:0] scan_point;
  logic [16:0] scan_margin;

  logic        monitor, monitor_busy, monitor_done, monitor_closed, monitor_timeout, monitor_limit;
  logic [31:0] monitor_config;
  logic [3:0]  monitor_bits;
  logic [56:0] monitor_eyes;
  logic [15:0] monitor_lag;

  rx_demux u_demux (
    .clk_i,
    .rst_ni,
    .ph_i,
    .d_i,
    .therm_o (therm),
    .valid_o (word_valid)
  );

  pam4_decode u_decode (
    .therm_i   (therm),
    .data_o    (data),
    .bubbles_o (bubbles)
  );

  prbs7_gen u_gen (
    .clk_i,
    .rst_ni,
    .inject_i (inject),
    .data_o   (generated)
  );

  // loopback checks the generator, one word every clock
  assign check_data  = loopback ? generated : data;
  assign check_valid = loopback | word_valid;

  prbs7_check u_check (
    .clk_i,
    .rst_ni,
    .clear_i      (clear),
    .valid_i      (check_valid),
    .data_i       (check_data),
    .mismatches_o (mismatches),
    .lock_o       (lock),
    .errors_o     (errors),
    .checked_o    (checked)
  );

  rx_seq u_seq (
    .clk_i,
    .rst_ni,
    .start_i       (train),
    .manual_i      (manual),
    .raw_i         (raw),
    .target_i      (target),
    .timeout_i     (timeout),
    .valid_i       (word_valid),
    .therm_i       (therm),
    .mon_i         (monitor_bits),
    .trim_i        (trim),
    .code_i        (code),
    .coarse_i      (coarse),
    .centre_step_i (centre_step),
    .centre_done_i (centre_done),
    .trim_we_o     (trim_we),
    .trim_o        (seq_trim),
    .gain_we_o     (gain_we),
    .code_o        (seq_code),
    .coarse_o      (seq_coarse),
    .training_o    (training),
    .mute_o        (seq_mute),
    .dac_o         (seq_dac),
    .state_o       (state),
    .cal_fail_o    (cal_fail),
    .saturated_o   (saturated),
    .cal_timeout_o (cal_timeout),
    .agc_timeout_o (agc_timeout),
    .unsettled_o   (unsettled),
    .step_limit_o  (step_limit),
    .centre_timeout_o (centre_timeout),
    .hits_o        (hits),
    .steps_o       (steps),
    .rounds_o      (rounds)
  );

  // thresholds at the eye centres, found after the AGC on the training pattern
  rx_centre u_centre (
    .clk_i,
    .rst_ni,
    .clear_i  (train && !manual),
    .enable_i (state == 4'd5),
    .apply_i  ((state == 4'd3) && !raw),
    .valid_i  (word_valid),
    .therm_i  (therm),
    .data_i   (data),
    .dac_i    (seq_dac),
    .dac_o    (centre_dac),
    .step_o   (centre_step),
    .done_o   (centre_done),
    .nolock_o (centre_nolock),
    .fail_o   (centre_fail)
  );

  margin_scan u_scan (
    .clk_i,
    .rst_ni,
    .start_i      (scan && !training && !monitor_busy),
    .abort_i      (training),
    .config_i     (scan_config),
    .read_i       (scan_read),
    .valid_i      (check_valid),
    .mismatches_i (mismatches),
    .mission_i    (centre_dac),
    .override_o   (scan_override),
    .slicer_o     (scan_slicer),
    .code_o       (scan_code),
    .busy_o       (scan_busy),
    .done_o       (scan_done),
    .point_o      (scan_point),
    .margin_o     (scan_margin)
  );

  // the monitor scans only in mission and never beside the margin scan, whose codes it compares against
  rx_monitor u_monitor (
    .clk_i,
    .rst_ni,
    .ph_i,
    .ckm_i,
    .mon_i,
    .start_i     (monitor && (state == 4'd3) && !training && !scan_busy),
    .abort_i     (training),
    .raw_i       ((state == 4'd1) || (manual && raw)),
    .config_i    (monitor_config),
    .timeout_i   (timeout),
    .target_i    (target),
    .valid_i     (word_valid),
    .therm_i     (therm),
    .trim_i      (trim[103:96]),
    .mission_i   (centre_dac[23:0]),
    .data_trim_i (trim[23:0]),
    .bits_o      (monitor_bits),
    .code_o      (mon_code_o),
    .busy_o      (monitor_busy),
    .done_o      (monitor_done),
    .closed_o    (monitor_closed),
    .timeout_o   (monitor_timeout),
    .limit_o     (monitor_limit),
    .eyes_o      (monitor_eyes),
    .lag_o       (monitor_lag)
  );

  rx_regs u_regs (
    .clk_i,
    .rst_ni,
    .reg_we_i,
    .reg_re_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .train_o         (train),
    .scan_o          (scan),
    .inject_o        (inject),
    .clear_o         (clear),
    .loopback_o      (loopback),
    .manual_o        (manual),
    .raw_o           (raw),
    .mute_o          (manual_mute),
    .target_o        (target),
    .timeout_o       (timeout),
    .code_o          (code),
    .coarse_o        (coarse),
    .boost_o,
    .trim_o          (trim),
    .scan_config_o   (scan_config),
    .scan_read_o     (scan_read),
    .monitor_o       (monitor),
    .monitor_config_o (monitor_config),
    .training_i      (training),
    .trim_we_i       (trim_we),
    .trim_i          (seq_trim),
    .gain_we_i       (gain_we),
    .code_i          (seq_code),
    .coarse_i        (seq_coarse),
    .state_i         (state),
    .cal_fail_i      (cal_fail),
    .saturated_i     (saturated),
    .cal_timeout_i   (cal_timeout),
    .agc_timeout_i   (agc_timeout),
    .unsettled_i     (unsettled),
    .step_limit_i    (step_limit),
    .centre_timeout_i (centre_timeout),
    .centre_nolock_i (centre_nolock),
    .centre_fail_i   (centre_fail),
    .hits_i          (hits),
    .steps_i         (steps),
    .rounds_i        (rounds),
    .lock_i          (lock),
    .errors_i        (errors),
    .checked_i       (checked),
    .bubble_valid_i  (word_valid),
    .bubbles_i       (bubbles),
    .scan_busy_i     (scan_busy),
    .scan_done_i     (scan_done),
    .point_i         (scan_point),
    .margin_i        (scan_margin),
    .dac_i           (dac_code_o),
    .monitor_busy_i  (monitor_busy),
    .monitor_done_i  (monitor_done),
    .monitor_closed_i (monitor_closed),
    .monitor_timeout_i (monitor_timeout),
    .monitor_limit_i (monitor_limit),
    .monitor_eyes_i  (monitor_eyes),
    .monitor_lag_i   (monitor_lag),
    .monitor_code_i  (mon_code_o)
  );

  // analog controls
  always_comb begin
    for (int i = 0; i < 15; i++) vga_code_o[i] = (4'(i) < code);
  end

  assign mute_o   = manual ? manual_mute : seq_mute;
  assign coarse_o = coarse;

  // the scan takes over one slicer's code
  always_comb begin
    dac_code_o = centre_dac;
    for (int s = 0; s < 12; s++) begin
      if (scan_override && (scan_slicer == 4'(s))) dac_code_o[8*s +: 8] = scan_code;
    end
  end

  assign data_o = data;

endmodule
