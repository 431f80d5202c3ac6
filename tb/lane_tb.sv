`timescale 1ps/1fs

module lane_tb;
  import lane_params::*;

  localparam logic [5:0] AddrCtrl = 6'h00, AddrStatus = 6'h01, AddrTarget = 6'h02, AddrTimeout = 6'h03;
  localparam logic [5:0] AddrGain = 6'h04, AddrAgc = 6'h05, AddrTrim = 6'h08, AddrDac = 6'h0c;
  localparam logic [5:0] AddrErrors = 6'h10, AddrChecked = 6'h11, AddrBubbles = 6'h12;
  localparam logic [5:0] AddrScanCfg = 6'h14, AddrPoint = 6'h15, AddrMargin = 6'h16;
  localparam logic [5:0] AddrMonCfg = 6'h18, AddrMonEye = 6'h19, AddrMonLag = 6'h1c;
  localparam logic [31:0] CtrlTrain = 32'h01, CtrlScan = 32'h02, CtrlLoopback = 32'h04, CtrlInject = 32'h08;
  localparam logic [31:0] CtrlClear = 32'h10, CtrlManual = 32'h20, CtrlRaw = 32'h40, CtrlMute = 32'h80;
  localparam logic [31:0] CtrlMonitor = 32'h100;
  localparam real UiPs = 125.0;
  localparam real DataStartPs = 2000.0;
  localparam real ResetPs = 5000.0;

  logic        clk = 1'b0, rst_n;
  logic [3:0]  ph = '0;
  logic [11:0] d;
  logic        mon;
  logic [7:0]  mon_code;
  logic        reg_we = 1'b0, reg_re = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic [14:0] vga_code;
  logic        mute;
  logic [1:0]  coarse;
  logic [2:0]  boost;
  logic [95:0] dac_code;
  logic [31:0] data;

  rx_logic u_logic (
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

  rx_lane_model u_lane (
    .ph_i       (ph),
    .vga_code_i (vga_code),
    .mute_i     (mute),
    .coarse_i   (coarse),
    .boost_i    (boost),
    .dac_code_i (dac_code),
    .mon_code_i (mon_code),
    .d_o        (d),
    .mon_o      (mon)
  );

  string program_name, params_path, dump_path;

  // control trace: a line at every change of the controls that training drives
  int trace_file = 0;
  string trace_path;
  always @(mute or vga_code or coarse or dac_code[23:0])
    if (trace_file != 0)
      $fdisplay(trace_file, "%.4f %0d %0d %0d %0d %0d %0d", $realtime * 1e-6, mute, $countones(vga_code), coarse,
                $signed(dac_code[7:0]), $signed(dac_code[15:8]), $signed(dac_code[23:16]));
  real   vinppd_v = 0.24;
  int    seed = 1;
  int    train_words = 25000;
  int    mission_words = 256;
  real   instant_ps;
  real   train_start_ps, train_end_ps;

  // clocks
  // ph[k] rises at phase_ps + k UI and falls 250 ps later; clk rises with every fourth rising edge of ph[0]. A new
  // sampling instant stretches the low time of clk before its next rising edge, so no clock glitches.
  real phase_ps;
  real shift_ps = 0.0;
  bit  phases_on = 1'b1;

  task automatic place_phases(input int boost_code, input int coarse_state);
    real target_ps;
    instant_ps = best_instant_ps[CoarseStates * boost_code + coarse_state];
    target_ps = DataStartPs + instant_ps - slicer_sample_delay_ps;
    shift_ps = target_ps - phase_ps;
    shift_ps = shift_ps - 500.0 * $floor(shift_ps / 500.0);
  endtask

  task automatic clocks();
    int edge_count;
    edge_count = 0;
    forever begin
      if (edge_count % 16 == 0 && shift_ps > 0.0) begin
        #(shift_ps);
        phase_ps += shift_ps;
        shift_ps = 0.0;
      end
      if (phases_on) begin
        ph[edge_count % 4] = 1'b1;
        ph[(edge_count + 2) % 4] = 1'b0;
      end
      if (edge_count % 16 == 0) clk = 1'b1;
      if (edge_count % 16 == 8) clk = 1'b0;
      edge_count++;
      #(UiPs);
    end
  endtask

  // registers
  // ctrl bits 2, 5, 6 and 7 hold their value from the last write, so every pulse written also carries them
  logic [31:0] ctrl_hold = '0;

  task automatic control(input logic [31:0] value);
    write(AddrCtrl, ctrl_hold | value);
  endtask

`include "rx_bus.svh"

  task automatic wait_words(input int count);
    repeat (count) @(posedge clk);
  endtask

  // training
  task automatic train(output logic [31:0] status);
    logic [31:0] value;
    int words;
    bit placed;
    control(CtrlTrain);
    train_start_ps = $realtime - 1000.0;
    words = 0;
    placed = 1'b0;
    do begin
      read(AddrStatus, status);
      words++;
      // the phases follow the state that the AGC ended in, whose pole moves the eye's centre by a few ps, before
      // the thresholds are centred at the sampling instant
      if (status[3:0] == 4'd5 && !placed) begin
        read(AddrGain, value);
        place_phases(value[18:16], value[9:8]);
        placed = 1'b1;
      end
    end while (!(status[3:0] == 4'd3 || status[3:0] == 4'd4) && words < train_words);
    train_end_ps = $realtime;
    read(AddrGain, value);
    place_phases(value[18:16], value[9:8]);
  endtask

  task automatic report_training(input logic [31:0] status);
    logic [31:0] value;
    string flags;
    flags = "";
    $display("state = %0d", status[3:0]);
    $display("mission_clean = %0d", status[8]);
    $display("flag_cal_fail = %0d", status[9]);
    $display("flag_agc_saturated = %0d", status[10]);
    $display("flag_cal_timeout = %0d", status[11]);
    $display("flag_agc_timeout = %0d", status[12]);
    $display("flag_unsettled = %0d", status[13]);
    $display("flag_agc_step_limit = %0d", status[17]);
    $display("flag_centre_timeout = %0d", status[18]);
    $display("flag_centre_nolock = %0d", status[19]);
    $display("flag_centre_fail = %0d", status[20]);
    if (status[9]) flags = {flags, " cal_fail"};
    if (status[10]) flags = {flags, " agc_saturated"};
    if (status[11]) flags = {flags, " cal_timeout"};
    if (status[12]) flags = {flags, " agc_timeout"};
    if (status[13]) flags = {flags, " unsettled"};
    if (status[17]) flags = {flags, " agc_step_limit"};
    if (status[18]) flags = {flags, " centre_timeout"};
    if (status[19]) flags = {flags, " centre_nolock"};
    if (status[20]) flags = {flags, " centre_fail"};
    if (status[3:0] != 4'd3 && status[3:0] != 4'd4) flags = {flags, " unfinished"};
    if (flags == "") flags = " none";
    $display("flags =%s", flags);
    if (flags == " none" && status[8]) $display("train_us = %.4f", (train_end_ps - train_start_ps) * 1e-6);
    read(AddrGain, value);
    $display("vga_code = %0d", value[3:0]);
    $display("coarse = %0d", value[9:8]);
    $display("boost = %0d", value[18:16]);
    read(AddrTarget, value);
    $display("target = %0d", value[7:0]);
    read(AddrAgc, value);
    $display("agc_hits = %0d", value[10:0]);
    $display("agc_steps = %0d", value[23:16]);
    $display("agc_rounds = %0d", value[27:24]);
    for (int w = 0; w < 3; w++) begin
      read(AddrTrim + 6'(w), value);
      for (int i = 0; i < 4; i++) $display("trim%0d = %0d", 4 * w + i, $signed(value[8*i +: 8]));
    end
    report_dacs();
    read(AddrTrim + 6'd3, value);
    $display("mon_trim = %0d", $signed(value[7:0]));
    $display("instant_ps = %.3f", instant_ps);
  endtask

  task automatic report_dacs();
    logic [31:0] value;
    for (int w = 0; w < 3; w++) begin
      read(AddrDac + 6'(w), value);
      for (int i = 0; i < 4; i++) $display("dac%0d = %0d", 4 * w + i, $signed(value[8*i +: 8]));
    end
    read(AddrDac + 6'd3, value);
    $display("mon_code = %0d", $signed(value[7:0]));
  endtask

  // the harness also compares every decision with the symbol that was sent
  int decision_errors = 0, decisions = 0;
  bit counting = 1'b0;

  // the harness's decision count and the checker's registers since the last clear
  task automatic report_counts();
    logic [31:0] value;
    $display("decision_errors = %0d", decision_errors);
    $display("decisions = %0d", decisions);
    read(AddrStatus, value);
    $display("checker_lock = %0d", value[14]);
    read(AddrErrors, value);
    $display("errors = %0d", value);
    read(AddrChecked, value);
    $display("checked_words = %0d", value);
    read(AddrBubbles, value);
    $display("bubbles = %0d", value);
  endtask

  // checker count over a window of words, from a clear
  task automatic count_errors(input int words);
    control(CtrlClear);
    decision_errors = 0;
    decisions = 0;
    counting = 1'b1;
    wait_words(words);
    counting = 1'b0;
    report_counts();
  endtask

  // margin scan of one slicer about its mission code; returns the width of the zero-error run in codes
  task automatic scan(input int slicer, input int span, input int step_log, input int words_log, input string tag,
                      output int width);
    logic [31:0] value;
    int mission, first, last, points;
    read(AddrDac + 6'(slicer / 4), value);
    mission = $signed(value[8 * (slicer % 4) +: 8]);
    first = mission - span < $rtoi(slicer_codes[0]) ? $rtoi(slicer_codes[0]) : mission - span;
    last = mission + span > $rtoi(slicer_codes[slicer_code_count - 1]) ? $rtoi(slicer_codes[slicer_code_count - 1])
      : mission + span;
    write(AddrScanCfg, {4'(words_log), 4'(step_log), 8'(last), 8'(first), 4'd0, 4'(slicer)});
    control(CtrlScan);
    points = 0;
    do begin
      read(AddrPoint, value);
      if (value[31]) begin
        $display("scan_%s_s%0d_code%0d = %0d", tag, slicer, points, $signed(value[7:0]));
        $display("scan_%s_s%0d_errors%0d = %0d", tag, slicer, points, value[30:8]);
        read_strobe(AddrPoint, value);
        points++;
      end
      read(AddrStatus, value);
    end while (!value[16] && points < 256);
    read(AddrMargin, value);
    $display("scan_%s_s%0d_points = %0d", tag, slicer, points);
    $display("scan_%s_s%0d_mission = %0d", tag, slicer, mission);
    $display("scan_%s_s%0d_valid = %0d", tag, slicer, value[16]);
    $display("scan_%s_s%0d_low = %0d", tag, slicer, $signed(value[7:0]));
    $display("scan_%s_s%0d_high = %0d", tag, slicer, $signed(value[15:8]));
    width = value[16] ? $signed(value[15:8]) - $signed(value[7:0]) : -1;
  endtask

  // which codes from first to last (at most eight) gave no error, without the margin logic
  task automatic scan_points(input int slicer, input int first, input int last, input int words_log,
                             input string tag, output logic [7:0] clean);
    logic [31:0] value;
    int points;
    write(AddrScanCfg, {4'(words_log), 4'd0, 8'(last), 8'(first), 4'd0, 4'(slicer)});
    control(CtrlScan);
    points = 0;
    clean = '0;
    do begin
      read(AddrPoint, value);
      if (value[31]) begin
        if (points < 8) clean[points] = (value[30:8] == '0);
        $display("scan_%s_s%0d_fine_code%0d = %0d", tag, slicer, first + points, $signed(value[7:0]));
        $display("scan_%s_s%0d_fine_errors%0d = %0d", tag, slicer, first + points, value[30:8]);
        read_strobe(AddrPoint, value);
        points++;
      end
      read(AddrStatus, value);
    end while (!value[16] && points < 256);
    if (points != last - first + 1) $error("scan of codes %0d to %0d gave %0d points", first, last, points);
  endtask

  // coarse step of the boost program's scans, 16 codes: the halving that follows finds each edge in four points
  localparam int EdgeStepLog = 4;

  // whether a single code gives no error
  task automatic clean_at(input int slicer, input int code, input int words_log, input string tag, output bit clean);
    logic [7:0] found;
    scan_points(slicer, code, code, words_log, tag, found);
    clean = found[0];
  endtask

  // zero-error run to one code: the coarse scan, then each edge halved between its last clean and first dirty
  // coarse points. a point counts every symbol of the PRBS7 period at each slicer, and a threshold between two levels
  // is clean only above every sample of the lower level and below every sample of the upper, so the clean codes form
  // one run and halving finds the same edge as a walk. margin is the mission code's distance to the nearer edge
  task automatic scan_edges(input int slicer, input int span, input int step_log, input int words_log,
                            input string tag, output int width, output int margin);
    logic [31:0] value;
    int coarse, low, high, step, bottom, top, dirty, middle, mission;
    bit clean;
    scan(slicer, span, step_log, words_log, tag, coarse);
    width = coarse;
    margin = coarse;
    if (coarse < 0) return;
    read(AddrDac + 6'(slicer / 4), value);
    mission = $signed(value[8 * (slicer % 4) +: 8]);
    read(AddrMargin, value);
    low = $signed(value[7:0]);
    high = $signed(value[15:8]);
    step = 1 << step_log;
    bottom = $rtoi(slicer_codes[0]);
    top = $rtoi(slicer_codes[slicer_code_count - 1]);
    dirty = low - step < bottom - 1 ? bottom - 1 : low - step;
    while (low - dirty > 1) begin
      middle = (low + dirty) / 2;
      clean_at(slicer, middle, words_log, tag, clean);
      if (clean) low = middle;
      else dirty = middle;
    end
    dirty = high + step > top + 1 ? top + 1 : high + step;
    while (dirty - high > 1) begin
      middle = (high + dirty) / 2;
      clean_at(slicer, middle, words_log, tag, clean);
      if (clean) high = middle;
      else dirty = middle;
    end
    $display("scan_%s_s%0d_edge_low = %0d", tag, slicer, low);
    $display("scan_%s_s%0d_edge_high = %0d", tag, slicer, high);
    width = high - low;
    margin = mission - low < high - mission ? mission - low : high - mission;
  endtask

  task automatic set_boost(input int boost_code);
    logic [31:0] value;
    read(AddrGain, value);
    value[18:16] = 3'(boost_code);
    write(AddrGain, value);
    place_phases(boost_code, value[9:8]);
  endtask

  // programs
  // the lane's slicer inputs from now on, for the eye of model.py
  task automatic open_dump();
    u_lane.dump_file = $fopen(dump_path, "w");
    if (u_lane.dump_file == 0) $error("cannot open the dump file %s", dump_path);
    $display("dump_start_ps = %.3f", $realtime);
  endtask

  task automatic close_dump();
    $fclose(u_lane.dump_file);
    u_lane.dump_file = 0;
  endtask

  // with dump_mission set, the mission words are dumped as the eye program dumps its own
  task automatic program_train();
    logic [31:0] status;
    int dumped;
    train(status);
    report_training(status);
    if (status[3:0] != 4'd3) return;
    if ($value$plusargs("dump_mission=%d", dumped) && dumped != 0) open_dump();
    count_errors(mission_words);
    if (u_lane.dump_file != 0) close_dump();
  endtask

  // every boost is trained before its scan, because the eye's levels at the sampling instant grow with the boost
  // and thresholds trained at another boost sit off its centres
  task automatic program_boost();
    logic [31:0] status;
    int span, step_log, words_log, phase, width, margin, narrowest, nearest, best, best_margin, best_width, full, below;
    if (!$value$plusargs("scan_span=%d", span)) span = 48;
    if (!$value$plusargs("scan_step_log=%d", step_log)) step_log = EdgeStepLog;
    // 32 words, so that each slicer of a phase sees every symbol of the PRBS7 period
    if (!$value$plusargs("scan_words_log=%d", words_log)) words_log = 5;
    if (!$value$plusargs("scan_phase=%d", phase)) phase = 0;
    // boost_full=1 trains every boost, to hold the early stop against the whole sweep
    if (!$value$plusargs("boost_full=%d", full)) full = 0;
    best = 0;
    best_margin = -3;
    best_width = -3;
    below = 0;
    for (int b = 0; b < 8; b++) begin
      // past the peak, two successive boosts more than one code below an open best, or untrained, end the sweep,
      // since neither could win the choice below. the boosts left print boost_trained -1
      if (below == 2 && !full) begin
        $display("boost_trained_%0d = -1", b);
        continue;
      end
      set_boost(b);
      train(status);
      if (status[3:0] != 4'd3) begin
        $display("boost_trained_%0d = 0", b);
        $display("boost_margin_%0d = -2", b);
        $display("boost_width_%0d = -2", b);
        if (best_margin > 0) below++;
        continue;
      end
      $display("boost_trained_%0d = 1", b);
      wait_words(16);
      narrowest = 1000;
      nearest = 1000;
      for (int j = 0; j < 3; j++) begin
        scan_edges(3 * phase + j, span, step_log, words_log, $sformatf("b%0d", b), width, margin);
        if (width < narrowest) narrowest = width;
        if (margin < nearest) nearest = margin;
      end
      $display("boost_margin_%0d = %0d", b, nearest);
      $display("boost_width_%0d = %0d", b, narrowest);
      // the mission codes' margin first, since a saturated AGC leaves them off the eye centres; margins within one
      // code (about 1.7 mV, well inside the front end's noise) are a tie, which the run's width settles
      if (nearest > best_margin + 1 || (nearest >= best_margin - 1 && narrowest > best_width)) begin
        best_margin = nearest;
        best_width = narrowest;
        best = b;
      end
      if (best_margin > 0 && nearest < best_margin - 1) below++;
      else below = 0;
    end
    $display("best_boost = %0d", best);
    set_boost(best);
    train(status);
    report_training(status);
    if (status[3:0] == 4'd3) count_errors(mission_words);
  endtask

  task automatic program_eye();
    logic [31:0] value;
    int code, coarse_state, boost_code, dac, symbols, muted;
    if (!$value$plusargs("vga_code=%d", code)) code = 7;
    if (!$value$plusargs("coarse=%d", coarse_state)) coarse_state = 2;
    if (!$value$plusargs("boost=%d", boost_code)) boost_code = 0;
    if (!$value$plusargs("eye_symbols=%d", symbols)) symbols = 512;
    if (!$value$plusargs("mute=%d", muted)) muted = 0;
    ctrl_hold = CtrlManual | CtrlRaw | (muted != 0 ? CtrlMute : 32'd0);
    control(0);
    write(AddrGain, {13'd0, 3'(boost_code), 6'd0, 2'(coarse_state), 4'd0, 4'(code)});
    for (int w = 0; w < 3; w++) begin
      value = '0;
      for (int i = 0; i < 4; i++) begin
        if (!$value$plusargs($sformatf("dac%0d=%%d", 4 * w + i), dac)) dac = 0;
        value[8*i +: 8] = 8'(dac);
      end
      write(AddrTrim + 6'(w), value);
    end
    place_phases(boost_code, coarse_state);
    wait_words(16);
    open_dump();
    count_errors((symbols + 15) / 16);
    close_dump();
    $display("vga_code = %0d", code);
    $display("coarse = %0d", coarse_state);
    $display("boost = %0d", boost_code);
    report_dacs();
    $display("instant_ps = %.3f", instant_ps);
  endtask

  bit tracking = 1'b0;
  real baseline_low_v, baseline_high_v, baseline_sum_v, baseline_square_v;
  int baseline_samples = 0;

  for (genvar k = 0; k < 4; k++) begin : g_compare
    always @(posedge ph[(k + 2) % 4]) if (counting) begin
      int n, level;
      n = $rtoi(($realtime - 250.0 + slicer_sample_delay_ps - DataStartPs - instant_ps) / UiPs + 0.5);
      level = -3 + 2 * (d[3 * k] + d[3 * k + 1] + d[3 * k + 2]);
      decisions++;
      if (level != u_lane.u_source.symbol_at(n)) decision_errors++;
    end
  end

  always @(posedge clk) if (tracking) begin
    real baseline;
    baseline = u_lane.baseline_v();
    if (baseline < baseline_low_v) baseline_low_v = baseline;
    if (baseline > baseline_high_v) baseline_high_v = baseline;
    baseline_sum_v += baseline;
    baseline_square_v += baseline * baseline;
    baseline_samples++;
  end

  task automatic program_random();
    logic [31:0] status;
    int symbols;
    real mean;
    if (!$value$plusargs("random_symbols=%d", symbols)) symbols = 160000;
    train(status);
    report_training(status);
    if (status[3:0] != 4'd3) return;
    baseline_low_v = 1.0e9;
    baseline_high_v = -1.0e9;
    baseline_sum_v = 0.0;
    baseline_square_v = 0.0;
    tracking = 1'b1;
    count_errors((symbols + 15) / 16);
    tracking = 1'b0;
    mean = baseline_sum_v / baseline_samples;
    $display("baseline_pp_mv = %.4f", (baseline_high_v - baseline_low_v) * 1e3);
    $display("baseline_rms_mv = %.4f", $sqrt(baseline_square_v / baseline_samples - mean * mean) * 1e3);
  endtask

  task automatic program_scan();
    logic [31:0] status;
    int slicer, span, step_log, words_log, width, edges, margin;
    if (!$value$plusargs("scan_slicer=%d", slicer)) slicer = 1;
    if (!$value$plusargs("scan_span=%d", span)) span = 64;
    if (!$value$plusargs("scan_step_log=%d", step_log)) step_log = 2;
    if (!$value$plusargs("scan_words_log=%d", words_log)) words_log = 5;
    train(status);
    report_training(status);
    if (status[3:0] != 4'd3) return;
    scan(slicer, span, step_log, words_log, "m", width);
    $display("scan_width = %0d", width);
    if ($value$plusargs("scan_edges=%d", edges) && edges != 0) begin
      scan_edges(slicer, span, EdgeStepLog, words_log, "e", width, margin);
      $display("scan_edges_width = %0d", width);
      $display("scan_edges_margin = %0d", margin);
    end
  endtask


  // the monitor's scan in mission while the checker counts, after the eye of the mission words that it maps
  task automatic program_monitor();
    logic [31:0] status, value;
    int config_word, words, polls;
    real began_ps;
    train(status);
    report_training(status);
    if (status[3:0] != 4'd3) return;
    if ($value$plusargs("dump_mission=%d", words) && words != 0) begin
      open_dump();
      wait_words(words);
      close_dump();
    end
    if ($value$plusargs("monitor_config=%h", config_word)) write(AddrMonCfg, config_word);
    control(CtrlClear);
    decision_errors = 0;
    decisions = 0;
    counting = 1'b1;
    control(CtrlMonitor);
    began_ps = $realtime;
    polls = 0;
    do begin
      wait_words(8);
      read(AddrStatus, status);
      polls++;
    end while (status[21] && polls < 20000);
    counting = 1'b0;
    $display("monitor_done = %0d", status[22]);
    $display("monitor_closed = %0d", status[23]);
    $display("monitor_timeout = %0d", status[24]);
    $display("monitor_limit = %0d", status[25]);
    $display("monitor_us = %.4f", ($realtime - began_ps) * 1e-6);
    read(AddrMonLag, value);
    $display("monitor_lag_valid = %0d", value[31]);
    $display("monitor_lag = %0d", value[2:0]);
    $display("monitor_lag_misses = %0d", value[19:8]);
    for (int k = 0; k < 3; k++) begin
      read(AddrMonEye + 6'(k), value);
      $display("monitor_eye%0d_lower = %0d", k, $signed(value[7:0]));
      $display("monitor_eye%0d_upper = %0d", k, $signed(value[15:8]));
      $display("monitor_eye%0d_valid = %0d", k, value[16]);
      $display("monitor_eye%0d_closed = %0d", k, value[17]);
      $display("monitor_eye%0d_limit = %0d", k, value[18]);
    end
    read(AddrTrim + 6'd3, value);
    $display("monitor_trim = %0d", $signed(value[7:0]));
    report_counts();
    report_dacs();
  endtask

  task automatic program_loopback();
    logic [31:0] value;
    int injects;
    if (!$value$plusargs("injects=%d", injects)) injects = 5;
    ctrl_hold = CtrlLoopback;
    control(0);
    wait_words(16);
    control(CtrlClear);
    wait_words(16);
    for (int i = 0; i < injects; i++) begin
      control(CtrlInject);
      wait_words(20);
    end
    read(AddrStatus, value);
    $display("checker_lock = %0d", value[14]);
    read(AddrErrors, value);
    $display("errors = %0d", value);
    read(AddrChecked, value);
    $display("checked_words = %0d", value);
    $display("injects = %0d", injects);
  endtask

  // stopped phases: the lane loses its sampling clocks a given time after the train write
  task automatic program_stop();
    logic [31:0] status;
    real stop_ns;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 100.0;
    fork
      begin
        #(stop_ns * 1000.0 + 2000.0);
        phases_on = 1'b0;
      end
    join_none
    train(status);
    report_training(status);
  endtask

  // configuration from plusargs
  task automatic configure();
    real value;
    int number;
    if (!$value$plusargs("params=%s", params_path)) params_path = "lane.params";
    if (!$value$plusargs("program=%s", program_name)) program_name = "train";
    if (!$value$plusargs("dump=%s", dump_path)) dump_path = "eye.txt";
    if ($value$plusargs("vinppd=%f", value)) vinppd_v = value;
    if ($value$plusargs("seed=%d", number)) seed = number;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "can't open the trace file %s", trace_path);
      $fdisplay(trace_file, "# time_us mute vga_code coarse dac0 dac1 dac2");
    end
    if ($value$plusargs("train_words=%d", number)) train_words = number;
    if ($value$plusargs("mission_words=%d", number)) mission_words = number;
    if ($value$plusargs("vga_offset_mv=%f", value)) u_lane.vga_offset_v = value * 1e-3;
    if ($value$plusargs("ctle_offset_mv=%f", value)) u_lane.ctle_offset_v = value * 1e-3;
    if ($value$plusargs("postamp_offset_mv=%f", value)) u_lane.postamp_offset_v = value * 1e-3;
    if ($value$plusargs("monitor_offset_mv=%f", value)) u_lane.monitor_offset_v = value * 1e-3;
    for (int s = 0; s < 12; s++)
      if ($value$plusargs($sformatf("slicer%0d_offset_mv=%%f", s), value)) u_lane.slicer_offset_v[s] = value * 1e-3;
    u_lane.vinppd = vinppd_v;
    u_lane.data_start_ps = DataStartPs;
    u_lane.start(params_path, program_name == "random", seed);
    $display("program = %s", program_name);
    $display("vinppd_mv = %.3f", vinppd_v * 1e3);
    $display("step_ps = %.4f", step_ps);
    $display("data_start_ps = %.3f", DataStartPs);
  endtask

  task automatic registers();
    int number;
    if ($value$plusargs("target=%d", number)) write(AddrTarget, number);
    if ($value$plusargs("timeout=%d", number)) write(AddrTimeout, number);
    if (program_name != "eye" && $value$plusargs("boost=%d", number)) set_boost(number);
  endtask

  // bound on simulated time
  initial begin
    real bound_us;
    if (!$value$plusargs("max_us=%f", bound_us)) bound_us = 60.0;
    #(bound_us * 1.0e6);
    $error("the run reached its bound of %.1f us of simulated time", bound_us);
    $finish;
  end

  initial begin
    rst_n = 1'b0;
    #1;
    configure();
    phase_ps = $realtime;
    place_phases(0, 2);
    fork clocks(); join_none
    #(ResetPs);
    rst_n = 1'b1;
    wait_words(4);
    registers();
    if (program_name == "train") program_train();
    else if (program_name == "boost") program_boost();
    else if (program_name == "eye") program_eye();
    else if (program_name == "random") program_random();
    else if (program_name == "scan") program_scan();
    else if (program_name == "loopback") program_loopback();
    else if (program_name == "monitor") program_monitor();
    else if (program_name == "stop") program_stop();
    else $error("unknown program %s", program_name);
    $display("sim_us = %.4f", $realtime * 1e-6);
    $display("done = 1");
    $finish;
  end

endmodule
