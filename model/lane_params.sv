`timescale 1ps/1fs

package lane_params;

  localparam int MaxPulse = 1024;
  localparam int MaxCurve = 4096;
  localparam int MaxCodes = 64;
  localparam int CoarseStates = 4;

  real ui_ps;
  int steps_per_ui;
  real step_ps;
  int channel_taps;
  real channel_pulse_v [MaxPulse];
  real term_tau_ps;

  real vga_pole_hz [16];
  real vga_curve_first_v, vga_curve_step_v;
  int vga_curve_points;
  real vga_curve_v [MaxCurve];

  real ctle_dc_gain [8], ctle_zero_hz [8], ctle_pole1_hz [8], ctle_pole2_hz [8];
  real ctle_curve_first_v, ctle_curve_step_v;
  int ctle_curve_points;
  real ctle_curve_v [MaxCurve];

  real postamp_pole_hz [CoarseStates];
  real postamp_curve_first_v, postamp_curve_step_v;
  int postamp_curve_points;
  real postamp_curve_v [MaxCurve];

  int slicer_code_count;
  real slicer_codes [MaxCodes];
  real slicer_threshold_v [MaxCodes];
  real slicer_sample_delay_ps, slicer_clk_to_q_ps;
  real best_instant_ps [8 * CoarseStates];

  bit loaded = 0;
  int file;
  string key;
  real values [MaxCurve];
  int count;

  // one line: name, count, values; comment lines start with a lone '#'
  task automatic next_line();
    string rest;
    key = "";
    while (key == "" || key == "#") begin
      if ($fscanf(file, "%s", key) != 1) begin
        $error("parameters file ends early");
        $finish;
      end
      if (key == "#") void'($fgets(rest, file));
    end
    if ($fscanf(file, "%d", count) != 1 || count < 0 || count > MaxCurve) begin
      $error("parameters file: bad count after %s", key);
      $finish;
    end
    for (int i = 0; i < count; i++)
      if ($fscanf(file, "%g", values[i]) != 1) begin
        $error("parameters file: %s holds fewer than %0d numbers", key, count);
        $finish;
      end
  endtask

  task automatic entry(input string name, input int least, input int most);
    next_line();
    if (key != name || count < least || count > most) begin
      $error("parameters file: expected %s with %0d to %0d values, found %s with %0d", name, least, most, key, count);
      $finish;
    end
  endtask

  // steps from the channel to the slicer inputs: one for each pole, which waits for the sample after its step
  localparam int Latency = 4;

  // 1 / (1 + s/wp) over one step, exact for an input that follows the Catmull-Rom cubic through its samples:
  // y[n] = decay y[n-1] + w0 x[n-2] + w1 x[n-1] + w2 x[n] + w3 x[n+1], so the output lags the input by one step.
  // The weights integrate the cubic's terms against the pole's decay (moments m0 to m3).
  task automatic pole(input real pole_hz, output real decay, output real w0, output real w1, output real w2,
                      output real w3);
    real h, m0, m1, m2, m3;
    h = 2.0 * 3.141592653589793 * pole_hz * step_ps * 1e-12;
    decay = $exp(-h);
    m0 = 1.0 - decay;
    m1 = 1.0 - m0 / h;
    m2 = 1.0 - 2.0 * m1 / h;
    m3 = 1.0 - 3.0 * m2 / h;
    w0 = -0.5 * m1 + m2 - 0.5 * m3;
    w1 = m0 - 2.5 * m2 + 1.5 * m3;
    w2 = 0.5 * m1 + 2.0 * m2 - 1.5 * m3;
    w3 = -0.5 * m2 + 0.5 * m3;
  endtask

  task automatic load(input string path);
    file = $fopen(path, "r");
    if (file == 0) begin
      $error("cannot open the parameters file %s", path);
      $finish;
    end

    entry("ui_s", 1, 1);
    ui_ps = $rtoi(values[0] * 1e15 + 0.5) / 1000.0;
    entry("steps_per_ui", 1, 1);
    steps_per_ui = $rtoi(values[0]);
    step_ps = ui_ps / steps_per_ui;
    entry("channel_taps", 1, 1);
    channel_taps = $rtoi(values[0]);
    entry("channel_pulse_v", channel_taps * steps_per_ui, channel_taps * steps_per_ui);
    for (int i = 0; i < count; i++) channel_pulse_v[i] = values[i];
    entry("term_tau_s", 1, 1);
    term_tau_ps = values[0] * 1e12;

    entry("vga_pole_hz", 16, 16);
    for (int i = 0; i < 16; i++) vga_pole_hz[i] = values[i];
    entry("vga_curve_first_v", 1, 1);
    vga_curve_first_v = values[0];
    entry("vga_curve_step_v", 1, 1);
    vga_curve_step_v = values[0];
    entry("vga_curve_points", 1, 1);
    vga_curve_points = $rtoi(values[0]);
    entry("vga_curve_v", 16 * vga_curve_points, 16 * vga_curve_points);
    for (int i = 0; i < count; i++) vga_curve_v[i] = values[i];

    entry("ctle_dc_gain", 8, 8);
    for (int i = 0; i < 8; i++) ctle_dc_gain[i] = values[i];
    entry("ctle_zero_hz", 8, 8);
    for (int i = 0; i < 8; i++) ctle_zero_hz[i] = values[i];
    entry("ctle_pole1_hz", 8, 8);
    for (int i = 0; i < 8; i++) ctle_pole1_hz[i] = values[i];
    entry("ctle_pole2_hz", 8, 8);
    for (int i = 0; i < 8; i++) ctle_pole2_hz[i] = values[i];
    entry("ctle_curve_first_v", 1, 1);
    ctle_curve_first_v = values[0];
    entry("ctle_curve_step_v", 1, 1);
    ctle_curve_step_v = values[0];
    entry("ctle_curve_points", 1, 1);
    ctle_curve_points = $rtoi(values[0]);
    entry("ctle_curve_v", ctle_curve_points, ctle_curve_points);
    for (int i = 0; i < count; i++) ctle_curve_v[i] = values[i];

    entry("postamp_pole_hz", CoarseStates, CoarseStates);
    for (int i = 0; i < CoarseStates; i++) postamp_pole_hz[i] = values[i];
    entry("postamp_curve_first_v", 1, 1);
    postamp_curve_first_v = values[0];
    entry("postamp_curve_step_v", 1, 1);
    postamp_curve_step_v = values[0];
    entry("postamp_curve_points", 1, 1);
    postamp_curve_points = $rtoi(values[0]);
    entry("postamp_curve_v", CoarseStates * postamp_curve_points, CoarseStates * postamp_curve_points);
    for (int i = 0; i < count; i++) postamp_curve_v[i] = values[i];

    entry("slicer_codes", 2, MaxCodes);
    slicer_code_count = count;
    for (int i = 0; i < count; i++) slicer_codes[i] = values[i];
    entry("slicer_threshold_v", slicer_code_count, slicer_code_count);
    for (int i = 0; i < count; i++) slicer_threshold_v[i] = values[i];
    entry("slicer_sample_delay_s", 1, 1);
    slicer_sample_delay_ps = values[0] * 1e12;
    entry("slicer_clk_to_q_s", 1, 1);
    slicer_clk_to_q_ps = values[0] * 1e12;
    entry("best_instant_s", 8 * CoarseStates, 8 * CoarseStates);
    for (int i = 0; i < 8 * CoarseStates; i++) best_instant_ps[i] = values[i] * 1e12;
    entry("end", 0, 0);
    $fclose(file);
    loaded = 1;
  endtask

endpackage
