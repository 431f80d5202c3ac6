`timescale 1ps/1fs

module rx_logic_tb;

  localparam real LsbMv = 2.0;

  logic        clk, rst_n;
  logic [3:0]  ph;
  logic [11:0] d;
  logic        mon;
  logic [7:0]  mon_code;
  logic        reg_we, reg_re;
  logic [5:0]  reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  logic [14:0] vga_code;
  logic        mute;
  logic [1:0]  coarse;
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

  // stand-in lane: outer level amplitude_mv at 0 dB, gain -1 + 0.57 code + 3 (coarse - 1) dB,
  // an offset ahead of the gain, twelve ideal slicers with offsets, 2 mV a DAC code and gaussian noise
  real    amplitude_mv;
  real    ahead_mv;
  real    noise_mv;
  real    offset_mv [12];
  real    monitor_offset_mv;
  real    rescale;
  real    lsb_above_mv, lsb_below_mv;
  bit     phases_on;
  bit     scrambled;
  int     seed;
  int     checks, failures;
  string  name;
  logic [1:0] levels [127];

  function automatic int code_of(input logic [14:0] thermometer);
    return $countones(thermometer);
  endfunction

  function automatic real gain(input int code, input int coarse_state);
    return 10.0 ** ((-1.0 + 0.57 * code + 3.0 * (coarse_state - 1)) / 20.0);
  endfunction

  function automatic real outer_mv(input int code, input int coarse_state);
    return amplitude_mv * gain(code, coarse_state);
  endfunction

  function automatic real threshold_mv(input int s);
    int code;
    code = $signed(dac_code[8*s +: 8]);
    return offset_mv[s] + ((code >= 0) ? lsb_above_mv : lsb_below_mv) * code;
  endfunction

  function automatic real monitor_threshold_mv();
    int code;
    code = $signed(mon_code);
    return monitor_offset_mv + ((code >= 0) ? lsb_above_mv : lsb_below_mv) * code;
  endfunction

  // the code whose threshold lies at the centre of slicer s's eye
  function automatic real centre_code(input int s);
    real centre;
    centre = ahead_mv * gain(code_of(vga_code), coarse) + (s % 3 - 1) * 2.0 / 3.0 * outer_mv(code_of(vga_code), coarse)
             - offset_mv[s];
    return centre / ((centre >= 0.0) ? lsb_above_mv : lsb_below_mv);
  endfunction

  // symbols of the bench's PRBS7, bits in pairs, first bit MSB, gray levels 0..3 for -3..+3
  initial begin
    logic [6:0] state;
    logic       first, second;
    state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      first  = state[6] ^ state[5];
      state  = {state[5:0], first};
      second = state[6] ^ state[5];
      state  = {state[5:0], second};
      case ({first, second})
        2'b00: levels[n] = 2'd0;
        2'b01: levels[n] = 2'd1;
        2'b11: levels[n] = 2'd2;
        default: levels[n] = 2'd3;
      endcase
    end
  end

  // four phases 125 ps apart from 1 ns on, clk_i with every fourth edge of ph0
  initial begin
    ph = '0;
    #1000;
    forever begin
      for (int k = 0; k < 4; k++) begin
        if (phases_on) ph[k] = 1'b1;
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

  for (genvar k = 0; k < 4; k++) begin : g_phase
    int edges = 0;
    always @(posedge ph[k]) begin
      real signal_mv;
      int  level;
      level = scrambled ? 2 * $urandom_range(3) - 3 : 2 * levels[(4 * edges + k) % 127] - 3;
      signal_mv = ahead_mv * gain(code_of(vga_code), coarse);
      if (!mute) signal_mv += level / 3.0 * outer_mv(code_of(vga_code), coarse);
      for (int j = 0; j < 3; j++) begin
        real noise;
        noise = (noise_mv > 0.0) ? $dist_normal(seed, 0, $rtoi(noise_mv * 1000.0)) / 1000.0 : 0.0;
        d[3*k + j] <= #60 (signal_mv + noise > threshold_mv(3 * k + j));
      end
      // the monitor samples phase 0's symbols on ckm, which is ph0 here
      if (k == 0) begin
        real noise;
        noise = (noise_mv > 0.0) ? $dist_normal(seed, 0, $rtoi(noise_mv * 1000.0)) / 1000.0 : 0.0;
        mon <= #60 (signal_mv + noise > monitor_threshold_mv());
      end
      edges++;
    end
  end

  // a lane whose swing moves every time calibration mutes it, so the code never holds
  always @(posedge mute) begin
    if (rescale != 1.0) begin
      amplitude_mv = amplitude_mv * rescale;
      rescale = 1.0 / rescale;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

`include "rx_bus.svh"

  function automatic int trim_of(input logic [95:0] trims, input int s);
    return $signed(trims[8*s +: 8]);
  endfunction

  task automatic read_trims(output logic [95:0] trims);
    logic [31:0] value;
    for (int w = 0; w < 3; w++) begin
      read(6'h08 + 6'(w), value);
      trims[32*w +: 32] = value;
    end
  endtask

  // train and wait for mission or failure; returns the status and the time taken
  task automatic train(output logic [31:0] status, output real micros);
    real begin_ps;
    write(6'h00, 32'h1);
    begin_ps = $realtime;
    status = '0;
    for (int poll = 0; poll < 1500; poll++) begin
      repeat (20) @(posedge clk);
      read(6'h01, status);
      if (status[3:0] == 4'd3 || status[3:0] == 4'd4) break;
    end
    micros = ($realtime - begin_ps) / 1.0e6;
    $display("%s: status %h after %0.2f us, code %0d coarse %0d", name, status, micros, code_of(vga_code), coarse);
  endtask

  // the two codes around the target for a rule that starts in coarse state 2
  task automatic expected_codes(output int low, output int low_coarse);
    real target;
    target = 150.0;
    low_coarse = 2;
    while (low_coarse > 0 && outer_mv(0, low_coarse) > target) low_coarse--;
    while (low_coarse < 3 && outer_mv(15, low_coarse) < target) low_coarse++;
    low = -1;
    for (int c = 0; c < 16; c++) if (outer_mv(c, low_coarse) <= target) low = c;
  endtask

  // distance from 128 of the hits expected over 1024 symbols, with the threshold 1 mV under target
  function automatic real hits_miss(input real outer);
    real z, hits;
    z = (outer - 149.0) / ((noise_mv > 0.0) ? noise_mv : 0.01);
    hits = 256.0 * (1.0 - 0.5 * erfc_approx(z / 1.41421356));
    return (hits > 128.0) ? hits - 128.0 : 128.0 - hits;
  endfunction

  // complementary error function, Abramowitz and Stegun 7.1.26
  function automatic real erfc_approx(input real x);
    real t, y, ax;
    ax = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.3275911 * ax);
    y = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
        * $exp(-ax * ax);
    return (x < 0.0) ? 2.0 - y : y;
  endfunction

  task automatic check_mission(input logic [31:0] status, input real micros, input int most_rounds = 2);
    logic [95:0] trims;
    logic [31:0] value;
    int  low, low_coarse;

    check(status[3:0] == 4'd3, $sformatf("state %0d, not mission", status[3:0]));
    check(status[8], "mission with a flag");
    check(status[13:9] == 5'd0 && status[20:17] == 4'd0, $sformatf("flags %b", status[20:9]));
    check(micros < 50.0, $sformatf("training took %0.2f us", micros));

    // trims cancel the offsets, to a code and a half with noise
    read_trims(trims);
    for (int s = 0; s < 12; s++) begin
      real expected;
      expected = (ahead_mv * gain(code_of(vga_code), coarse) - offset_mv[s]) / LsbMv;
      check((trim_of(trims, s) - expected) <= 1.5 && (trim_of(trims, s) - expected) >= -1.5,
            $sformatf("slicer %0d trim %0d, expected %0.1f", s, trim_of(trims, s), expected));
    end

    // the code is one of the two around the target, the coarse state by the rule, and the one nearer 128 hits
    // when the hits expected with the noise tell them apart
    expected_codes(low, low_coarse);
    check(coarse == low_coarse, $sformatf("coarse %0d, expected %0d", coarse, low_coarse));
    check(code_of(vga_code) == low || code_of(vga_code) == low + 1,
          $sformatf("code %0d, expected %0d or %0d", code_of(vga_code), low, low + 1));
    if (low >= 0 && low < 15) begin
      real miss_low, miss_high;
      miss_low  = hits_miss(outer_mv(low, low_coarse));
      miss_high = hits_miss(outer_mv(low + 1, low_coarse));
      if (miss_low + 60.0 < miss_high) check(code_of(vga_code) == low, $sformatf("code %0d, expected %0d", code_of(vga_code), low));
      if (miss_high + 60.0 < miss_low) check(code_of(vga_code) == low + 1,
                                             $sformatf("code %0d, expected %0d", code_of(vga_code), low + 1));
    end
    check(vga_code == 15'((1 << code_of(vga_code)) - 1), $sformatf("vga code %b not a thermometer", vga_code));

    // mission thresholds within a code and a half of their eye centres with noise
    check_centred(1.5);
    read(6'h0d, value);
    check(value == dac_code[63:32], "dac register differs from the codes driven");
    check(!mute, "muted in mission");

    read(6'h05, value);
    check(value[27:24] >= 4'd2 && value[27:24] <= 4'(most_rounds),
          $sformatf("%0d rounds, expected 2 to %0d", value[27:24], most_rounds));
    check(value[23:16] >= 8'd3 && value[23:16] <= 8'd40, $sformatf("%0d AGC steps", value[23:16]));
  endtask

  // every slicer but skip within tolerance codes of its eye centre
  task automatic check_centred(input real tolerance, input int skip = -1);
    for (int s = 0; s < 12; s++) begin
      real miss;
      if (s == skip) continue;
      miss = $signed(dac_code[8*s +: 8]) - centre_code(s);
      check(miss <= tolerance && miss >= -tolerance,
            $sformatf("slicer %0d code %0d, centre at %0.2f", s, $signed(dac_code[8*s +: 8]), centre_code(s)));
    end
  endtask

  // codes left at trim and trim +- round(2 Vo / 3) when centring gives up
  task automatic check_arithmetic();
    logic [95:0] trims;
    int step;
    read_trims(trims);
    step = (2 * 75 + 1) / 3;
    for (int s = 0; s < 12; s++) begin
      int expected;
      expected = trim_of(trims, s) + ((s % 3 == 0) ? -step : (s % 3 == 2) ? step : 0);
      check($signed(dac_code[8*s +: 8]) == expected,
            $sformatf("slicer %0d code %0d, expected %0d", s, $signed(dac_code[8*s +: 8]), expected));
    end
  endtask


  // monitor scan from a ctrl write to done or a bound of polls; returns the status at the end
  task automatic monitor_run(output logic [31:0] status, input int polls = 4000);
    write(6'h00, 32'h100);
    status = '0;
    for (int poll = 0; poll < polls; poll++) begin
      repeat (8) @(posedge clk);
      read(6'h01, status);
      if (!status[21]) break;
    end
  endtask

  // trims, lag and edges after a scan of an open eye: every eye valid, its height near two thirds of the outer level
  task automatic check_monitor_eyes(input int tolerance_mv = 14);
    logic [31:0] value, trims;
    real outer, expected, height;
    int  trim, centre, lower, upper, park;
    outer = outer_mv(code_of(vga_code), coarse);
    read(6'h0b, trims);
    trim = $signed(trims[7:0]);
    expected = (ahead_mv * gain(code_of(vga_code), coarse) - monitor_offset_mv) / LsbMv;
    check(trim - expected <= 1.5 && trim - expected >= -1.5, $sformatf("monitor trim %0d, expected %0.1f", trim, expected));
    read(6'h1c, value);
    check(value[31] && value[2:0] == 3'd1, $sformatf("monitor lag %0d valid %0d", value[2:0], value[31]));
    check(value[19:8] <= 12'd4, $sformatf("%0d disagreements at the chosen lag", value[19:8]));
    for (int k = 0; k < 3; k++) begin
      read(6'h19 + 6'(k), value);
      lower = $signed(value[7:0]);
      upper = $signed(value[15:8]);
      check(value[16] && !value[17] && !value[18], $sformatf("eye %0d flags valid %0d closed %0d limit %0d", k, value[16],
                                                              value[17], value[18]));
      // the eye's centre on the monitor's code scale, and its height between the half codes beyond the edges
      centre = trim + $signed(dac_code[8*k +: 8]) - trim_of(trims_now(), k);
      check(lower < centre && centre < upper, $sformatf("eye %0d edges %0d to %0d about %0d", k, lower, upper, centre));
      height = (upper - lower + 1) * LsbMv;
      $display("%s: eye %0d edges %0d to %0d about %0d, %0.1f mV", name, k, lower, upper, centre, height);
      check(height <= 2.0 / 3.0 * outer + 2.0 && height >= 2.0 / 3.0 * outer - tolerance_mv,
            $sformatf("eye %0d height %0.1f mV against %0.1f", k, height, 2.0 / 3.0 * outer));
    end
    park = trim + $signed(dac_code[15:8]) - trim_of(trims_now(), 1);
    check($signed(mon_code) == park, $sformatf("monitor code %0d, parked at %0d", $signed(mon_code), park));
  endtask

  function automatic logic [95:0] trims_now();
    return dut.trim[95:0];
  endfunction

  task automatic check_data();
    logic [31:0] value, checked;
    write(6'h00, 32'h10);
    repeat (300) @(posedge clk);
    read(6'h01, value);
    check(value[14], "checker not locked in mission");
    read(6'h10, value);
    check(value == 0, $sformatf("%0d checker errors in mission", value));
    read(6'h11, checked);
    check(checked > 250 && checked < 310, $sformatf("%0d words checked in 300 clocks", checked));
    read(6'h12, value);
    check(value == 0, $sformatf("%0d bubbles in mission", value));
  endtask

  task automatic setup(input real amplitude, input real noise);
    amplitude_mv = amplitude;
    noise_mv     = noise;
    ahead_mv     = 0.0;
    rescale      = 1.0;
    lsb_above_mv = LsbMv;
    lsb_below_mv = LsbMv;
    scrambled    = 1'b0;
    phases_on    = 1'b1;
    for (int s = 0; s < 12; s++) offset_mv[s] = 4.0 * ((s * 7) % 11) - 20.0 + 0.5 * (s % 2);
    monitor_offset_mv = 13.5;
  endtask

  initial begin
    logic [31:0] status, value;
    logic [95:0] trims;
    real micros;

    checks = 0;
    failures = 0;
    seed = 7;
    reg_we = 1'b0;
    reg_re = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    d = '0;
    mon = 1'b0;
    setup(129.0, 1.5);
    if (!$value$plusargs("case=%s", name)) name = "mission_240";

    rst_n = 1'b0;
    #5000;
    rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // the stand-in dac is exactly 2 mV a code, so 150 mV is code 75
    if (name != "registers") write(6'h02, 32'd75);

    if (name == "mission_240") begin
      train(status, micros);
      check_mission(status, micros);
      check_data();
    end else if (name == "mission_120") begin
      setup(65.6, 1.5);
      train(status, micros);
      check_mission(status, micros);
      check_data();

    end else if (name == "centre_asymmetric") begin
      // a dac that steps 10% more above zero than below it, with no noise
      setup(129.0, 0.0);
      lsb_above_mv = 2.1;
      lsb_below_mv = 1.9;
      train(status, micros);
      check(status[3:0] == 4'd3 && status[8], $sformatf("status %h", status));
      check_centred(1.0);
      check_data();
    end else if (name == "centre_no_pattern") begin
      scrambled = 1'b1;
      train(status, micros);
      check(status[3:0] == 4'd3 && status[19] && !status[18] && !status[20] && !status[8], $sformatf("status %h", status));
      check(micros < 50.0, $sformatf("training took %0.2f us", micros));
      check_arithmetic();
    end else if (name == "centre_timeout") begin
      write(6'h00, 32'h1);
      for (int poll = 0; poll < 20000; poll++) begin
        @(posedge clk);
        if (dut.state == 4'd5) break;
      end
      check(dut.state == 4'd5, "centring not reached");
      repeat (40) @(posedge clk);
      phases_on = 1'b0;
      repeat (1200) @(posedge clk);
      read(6'h01, status);
      check(status[3:0] == 4'd3 && status[18] && !status[19] && !status[8], $sformatf("status %h", status));
      check_arithmetic();
    end else if (name == "centre_clamp") begin
      // slicer 3's lower eye reaches below code -128, so its lower edge is the dac's end and not the eye's
      setup(129.0, 0.0);
      offset_mv[3] = 125.0;
      train(status, micros);
      check(status[3:0] == 4'd3 && status[20] && !status[18] && !status[19] && !status[8], $sformatf("status %h", status));
      read_trims(trims);
      check($signed(dac_code[31:24]) == trim_of(trims, 3) - (2 * 75 + 1) / 3,
            $sformatf("slicer 3 code %0d, trim %0d", $signed(dac_code[31:24]), trim_of(trims, 3)));
      check_centred(1.0, 3);
    end else if (name == "dr4_pass") begin
      // Vo = 75 leaves 52 for a trim, so 52 passes, 53 fails and the rails fail
      setup(129.0, 0.0);
      offset_mv[5] = -105.0;
      train(status, micros);
      read_trims(trims);
      check(trim_of(trims, 5) == 52, $sformatf("trim %0d, expected 52", trim_of(trims, 5)));
      check(!status[9] && status[3:0] == 4'd3, $sformatf("trim 52 with Vo 75 gave status %h", status));
    end else if (name == "dr4_fail") begin
      setup(129.0, 0.0);
      offset_mv[5] = -107.0;
      train(status, micros);
      read_trims(trims);
      check(trim_of(trims, 5) == 53, $sformatf("trim %0d, expected 53", trim_of(trims, 5)));
      check(status[9] && status[3:0] == 4'd4 && !status[8], $sformatf("trim 53 with Vo 75 gave status %h", status));
    end else if (name == "dr4_target") begin
      setup(129.0, 0.0);
      offset_mv[8] = -107.0;
      write(6'h02, 32'd74);
      train(status, micros);
      check(!status[9], $sformatf("trim 53 with Vo 74 gave status %h", status));
    end else if (name == "dr4_rail") begin
      setup(129.0, 1.5);
      offset_mv[4] = 300.0;
      train(status, micros);
      read_trims(trims);
      check(trim_of(trims, 4) == -128, $sformatf("trim %0d, expected -128", trim_of(trims, 4)));
      check(status[9] && status[3:0] == 4'd4, $sformatf("railed trim gave status %h", status));
    end else if (name == "dr4_lower") begin
      setup(129.0, 0.0);
      offset_mv[3] = 160.0;
      train(status, micros);
      check(status[9] && status[3:0] == 4'd4, $sformatf("lower trim -80 gave status %h", status));
    end else if (name == "saturate_low") begin
      setup(20.0, 1.5);
      train(status, micros);
      check(status[3:0] == 4'd3 && status[10] && !status[8], $sformatf("status %h", status));
      check(code_of(vga_code) == 15 && coarse == 2'd3, $sformatf("code %0d coarse %0d", code_of(vga_code), coarse));
    end else if (name == "saturate_high") begin
      setup(400.0, 1.5);
      train(status, micros);
      check(status[3:0] == 4'd3 && status[10] && !status[8], $sformatf("status %h", status));
      check(code_of(vga_code) == 0 && coarse == 2'd0, $sformatf("code %0d coarse %0d", code_of(vga_code), coarse));
      read(6'h05, value);
      check(value[23:16] >= 8'd20, $sformatf("%0d steps cannot include both handovers", value[23:16]));
    end else if (name == "mission_coarse") begin
      setup(100.0, 1.5);
      train(status, micros);
      check_mission(status, micros);
      check(coarse == 2'd2, "coarse state left where code 0 in state 2 is below target");
    end else if (name == "handover_down") begin
      setup(200.0, 1.5);
      train(status, micros);
      check_mission(status, micros);
      check(coarse == 2'd0, $sformatf("coarse state %0d, expected 0", coarse));
    end else if (name == "handover_up") begin
      setup(40.0, 1.5);
      train(status, micros);
      check_mission(status, micros);
      check(coarse == 2'd3, $sformatf("coarse state %0d, expected 3", coarse));
    end else if (name == "timeout_calibrate") begin
      write(6'h03, 32'd300);
      write(6'h00, 32'h1);
      repeat (100) @(posedge clk);
      phases_on = 1'b0;
      repeat (400) @(posedge clk);
      read(6'h01, status);
      check(status[3:0] == 4'd4 && status[11] && !status[12], $sformatf("status %h", status));
    end else if (name == "timeout_agc") begin
      write(6'h00, 32'h1);
      for (int poll = 0; poll < 2000; poll++) begin
        @(posedge clk);
        if (dut.state == 4'd2) break;
      end
      check(dut.state == 4'd2, "AGC not reached");
      repeat (100) @(posedge clk);
      phases_on = 1'b0;
      repeat (1200) @(posedge clk);
      read(6'h01, status);
      check(status[3:0] == 4'd4 && status[12] && !status[11], $sformatf("status %h", status));
    end else if (name == "no_timeout") begin
      write(6'h03, 32'd80);
      train(status, micros);
      check(status[3:0] == 4'd3 && !status[11] && !status[12], $sformatf("a step of 72 words timed out at 80: %h", status));

    end else if (name == "rounds_ahead") begin
      // an offset ahead of the gain moves with the code, so trims must come from the final gain
      setup(129.0, 1.5);
      ahead_mv = 12.0;
      train(status, micros);
      check_mission(status, micros, 3);
    end else if (name == "rounds_unsettled") begin
      setup(129.0, 1.5);
      rescale = 1.3;
      train(status, micros);
      read(6'h05, value);
      check(value[27:24] == 4'd3, $sformatf("%0d rounds, expected 3", value[27:24]));
      check(status[3:0] == 4'd3 && status[13] && !status[8], $sformatf("status %h", status));
    end else if (name == "scan") begin
      int points, lowest, highest, mission_code;
      logic [31:0] margin;
      train(status, micros);
      check(status[3:0] == 4'd3, "no mission");
      mission_code = $signed(dac_code[39:32]);
      // slicer 4, -64 to 64 in steps of 8, 16 words a point
      write(6'h14, {4'd4, 4'd3, 8'd64, 8'hc0, 4'd0, 4'd4});
      write(6'h00, 32'h2);
      points = 0;
      lowest = 1000;
      highest = -1000;
      for (int poll = 0; poll < 4000 && points < 40; poll++) begin
        repeat (4) @(posedge clk);
        read(6'h01, status);
        if (status[16]) break;
        read(6'h15, value);
        if (value[31]) begin
          if (value[30:8] == 0) begin
            if ($signed(value[7:0]) < lowest) lowest = $signed(value[7:0]);
            if ($signed(value[7:0]) > highest) highest = $signed(value[7:0]);
          end
          read_strobe(6'h15, value);
          points++;
        end
      end
      check(points == 17, $sformatf("%0d points, expected 17", points));
      read(6'h16, margin);
      check(margin[16], "no margin recorded");
      check($signed(margin[7:0]) <= mission_code && mission_code <= $signed(margin[15:8]),
            $sformatf("margin %0d..%0d misses the mission code %0d", $signed(margin[7:0]), $signed(margin[15:8]),
                      mission_code));
      // the eye spans +-50 mV, 25 codes either side, at 8-code steps
      check($signed(margin[15:8]) - $signed(margin[7:0]) >= 32 && $signed(margin[15:8]) - $signed(margin[7:0]) <= 56,
            $sformatf("margin %0d..%0d", $signed(margin[7:0]), $signed(margin[15:8])));
      check($signed(dac_code[39:32]) == mission_code, "mission code not restored after the scan");
      check(status[16] && !status[15], "scan not done");
    end else if (name == "monitor_scan" || name == "monitor_settle") begin
      train(status, micros);
      check(status[3:0] == 4'd3 && status[8], $sformatf("status %h", status));
      // a settle field of 0 still waits the four words that the pipeline needs
      if (name == "monitor_settle") write(6'h18, 32'h4700_0105);
      write(6'h00, 32'h10);
      monitor_run(status);
      check(status[22] && !status[21] && !status[23] && !status[24] && !status[25], $sformatf("status %h", status));
      check_monitor_eyes();
      read(6'h10, value);
      check(value == 0, $sformatf("%0d checker errors while the monitor scanned", value));
      read(6'h11, value);
      check(value > 1000, $sformatf("%0d words checked", value));
    end else if (name == "monitor_closed") begin
      train(status, micros);
      check(status[3:0] == 4'd3, $sformatf("status %h", status));
      // noise far beyond the eyes after training, so that every centre already disagrees
      noise_mv = 40.0;
      monitor_run(status);
      check(status[22] && status[23] && !status[21] && !status[24], $sformatf("status %h", status));
      for (int k = 0; k < 3; k++) begin
        read(6'h19 + 6'(k), value);
        check(!value[16] && value[17], $sformatf("eye %0d reads %h", k, value));
      end
    end else if (name == "monitor_interlock") begin
      train(status, micros);
      check(status[3:0] == 4'd3, $sformatf("status %h", status));
      write(6'h14, {4'd4, 4'd3, 8'd64, 8'hc0, 4'd0, 4'd1});
      write(6'h00, 32'h2);
      write(6'h00, 32'h100);
      repeat (4) @(posedge clk);
      read(6'h01, status);
      check(status[15] && !status[21] && !status[22], $sformatf("a monitor scan started beside the margin scan: %h", status));
      // the margin scan's points wait for reads, so it is let go by reading them
      for (int poll = 0; poll < 4000; poll++) begin
        repeat (4) @(posedge clk);
        read_strobe(6'h15, value);
        read(6'h01, status);
        if (status[16]) break;
      end
      check(status[16] && !status[15], "margin scan did not end");
      write(6'h00, 32'h100);
      repeat (4) @(posedge clk);
      write(6'h00, 32'h2);
      repeat (4) @(posedge clk);
      read(6'h01, status);
      check(status[21] && !status[15], $sformatf("a margin scan started beside the monitor: %h", status));
      monitor_run(status);
      check(status[22] && !status[23], $sformatf("status %h", status));
      check_monitor_eyes();
    end else if (name == "monitor_timeout") begin
      train(status, micros);
      write(6'h03, 32'd300);
      write(6'h00, 32'h100);
      repeat (60) @(posedge clk);
      phases_on = 1'b0;
      repeat (600) @(posedge clk);
      read(6'h01, status);
      check(status[22] && status[24] && !status[21], $sformatf("status %h", status));
      check($signed(mon_code) == $signed(dut.trim[103:96]) + $signed(dac_code[15:8]) - trim_of(trims_now(), 1),
            $sformatf("monitor code %0d not parked", $signed(mon_code)));
    end else if (name == "manual") begin
      write(6'h00, 32'h20);
      write(6'h04, {13'd0, 3'd5, 6'd0, 2'd1, 4'd0, 4'd9});
      write(6'h08, 32'h0403_02fe);
      repeat (2) @(posedge clk);
      check(code_of(vga_code) == 9 && coarse == 2'd1 && boost == 3'd5, "gain register not driven in manual mode");
      read(6'h04, value);
      check(value == 32'h0005_0109, $sformatf("gain reads %h", value));
      check($signed(dac_code[7:0]) == -2 - 50 && $signed(dac_code[15:8]) == 2 && $signed(dac_code[23:16]) == 3 + 50,
            $sformatf("manual codes %h", dac_code[31:0]));
      write(6'h00, 32'h60);
      repeat (2) @(posedge clk);
      check(dac_code[31:0] == 32'h0403_02fe, "raw trims not driven");
      write(6'h00, 32'ha1);
      repeat (40) @(posedge clk);
      read(6'h01, status);
      check(status[3:0] == 4'd0 && mute, $sformatf("manual mode status %h mute %0d", status, mute));
      read(6'h00, value);
      check(value == 32'ha0, $sformatf("ctrl reads %h", value));
    end else if (name == "registers") begin
      read(6'h02, value);
      check(value == 32'd83, $sformatf("target resets to %0d", value));
      read(6'h03, value);
      check(value == 32'd1024, $sformatf("timeout resets to %0d", value));
      read(6'h04, value);
      check(value == 32'h0000_0207, $sformatf("gain resets to %h", value));
      // the checker's lock follows the stand-in's data, which may already be clean here
      read(6'h01, value);
      check((value & ~32'h4000) == 32'h0, $sformatf("status resets to %h", value));
      write(6'h00, 32'h18);
      read(6'h00, value);
      check(value == 32'h0, $sformatf("pulses read back as %h", value));
      write(6'h02, 32'hffff_ff60);
      read(6'h02, value);
      check(value == 32'h60, $sformatf("target reads %h", value));
      read(6'h18, value);
      check(value == 32'h4700_0145, $sformatf("mon_cfg resets to %h", value));
      write(6'h0b, 32'hffff_ff85);
      read(6'h0b, value);
      check(value == 32'h85, $sformatf("monitor trim reads %h", value));
      read(6'h3f, value);
      check(value == 32'h0, "unmapped address reads non-zero");
    end else begin
      check(1'b0, "unknown case");
    end

    $display("%s: checks = %0d failures = %0d", name, checks, failures);
    $finish;
  end

endmodule
