`timescale 1ps/1fs

module rx_lane_model (
  input  logic [3:0]  ph_i,
  input  logic [14:0] vga_code_i,
  input  logic        mute_i,
  input  logic [1:0]  coarse_i,
  input  logic [2:0]  boost_i,
  input  logic [95:0] dac_code_i,
  input  logic [7:0]  mon_code_i,
  output logic [11:0] d_o,
  output logic        mon_o
);
  import lane_params::*;

  real vinppd = 0.24;
  real data_start_ps = 1000.0;
  real vga_offset_v = 0.0, ctle_offset_v = 0.0, postamp_offset_v = 0.0;
  real slicer_offset_v [12];
  real monitor_offset_v = 0.0;
  int dump_file = 0;

  real history_v [4] = '{0.0, 0.0, 0.0, 0.0};
  int ticks = 0;
  real now_ps = 0.0;
  int symbols = 0;
  event configured;

  real sample_ps [4], sampled_v [4];
  bit pending [4];
  logic [3:0] strobe = '0;
  real resolve_ps = 1.0e30;

  pam4_source   u_source ();
  channel       u_channel ();
  term_highpass u_term ();
  vga           u_vga (.code_i(vga_code_i), .mute_i(mute_i));
  ctle          u_ctle (.boost_i(boost_i));
  postamp       u_postamp (.coarse_i(coarse_i));

  for (genvar s = 0; s < 12; s++) begin : g_slicer
    slicer u_slicer (.code_i(dac_code_i[8 * s +: 8]), .d_o(d_o[s]));
    always @(configured) u_slicer.setup(slicer_offset_v[s]);
    always @(strobe[s / 3]) u_slicer.decide(sampled_v[s / 3], sample_ps[s / 3]);
  end

  // the monitor's clock is ph0 through its own buffer, so it samples with phase 0
  slicer u_monitor (.code_i(mon_code_i), .d_o(mon_o));
  always @(configured) u_monitor.setup(monitor_offset_v);
  always @(strobe[0]) u_monitor.decide(sampled_v[0], sample_ps[0]);

  for (genvar k = 0; k < 4; k++) begin : g_phase
    always @(posedge ph_i[k]) if (loaded) begin
      sample_ps[k] = $realtime + slicer_sample_delay_ps;
      pending[k] = 1;
      if (sample_ps[k] + step_ps < resolve_ps) resolve_ps = sample_ps[k] + step_ps;
    end
  end

  initial for (int s = 0; s < 12; s++) slicer_offset_v[s] = 0.0;

  // loads the parameters and runs the lane from time zero on its own grid of steps
  task automatic start(input string params_path, input int random_mode, input int seed);
    load(params_path);
    u_source.random_mode = random_mode;
    u_source.seed = seed;
    u_channel.setup(vinppd);
    u_term.setup();
    u_vga.setup(vga_offset_v);
    u_ctle.setup(ctle_offset_v);
    u_postamp.setup(postamp_offset_v);
    -> configured;
    assert (slicer_clk_to_q_ps > 2 * step_ps) else $error("model: clk_to_q is shorter than two steps");
    fork run(); join_none
  endtask

  task run();
    int first_launch, j;
    real launch_ps;
    // symbols enter the channel Latency steps early, so the chain's own delay drops out at the slicers
    first_launch = $rtoi(data_start_ps / step_ps + 0.5) - Latency;
    launch_ps = first_launch * step_ps;
    assert (first_launch > 0 && $abs(launch_ps + Latency * step_ps - data_start_ps) < 1e-3)
      else $error("model: data start %.3f ps is not on the %.4f ps grid", data_start_ps, step_ps);
    assert (step_ps * 1000.0 == $rtoi(step_ps * 1000.0))
      else $error("model: a step of %.6f ps is not a whole count of fs", step_ps);
    ticks = $rtoi($realtime / step_ps) + 1;
    now_ps = ticks * step_ps;
    j = (ticks - first_launch) % steps_per_ui;
    #(now_ps - $realtime);
    forever begin
      if (j == 0 && now_ps >= launch_ps) begin
        u_channel.launch(u_source.next());
        symbols++;
      end
      ticks++;
      history_v[ticks % 4] = u_postamp.step(u_ctle.step(u_vga.step(u_term.step(u_channel.step(j)))));
      if (now_ps >= resolve_ps) resolve();
      if (dump_file != 0) $fwrite(dump_file, "%.3f %.7e\n", now_ps, history_v[ticks % 4]);
      j = j == steps_per_ui - 1 ? 0 : j + 1;
      #(step_ps);
      now_ps += step_ps;
    end
  endtask

  // slicer inputs at the sampling instants, by Catmull-Rom interpolation over the four steps around them, so a
  // sample waits for the step after the one that passes its instant
  task resolve();
    real u, p0, p1, p2, p3;
    p0 = history_v[(ticks + 1) % 4];
    p1 = history_v[(ticks + 2) % 4];
    p2 = history_v[(ticks + 3) % 4];
    p3 = history_v[ticks % 4];
    resolve_ps = 1.0e30;
    for (int k = 0; k < 4; k++) begin
      if (pending[k] && sample_ps[k] <= now_ps - step_ps) begin
        u = 1.0 - (now_ps - step_ps - sample_ps[k]) / step_ps;
        sampled_v[k] = p1 + 0.5 * u * (p2 - p0 + u * (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3
          + u * (3.0 * (p1 - p2) + p3 - p0)));
        pending[k] = 0;
        strobe[k] = ~strobe[k];
      end else if (pending[k] && sample_ps[k] + step_ps < resolve_ps) begin
        resolve_ps = sample_ps[k] + step_ps;
      end
    end
  endtask

  function automatic real baseline_v();
    return u_term.baseline_v;
  endfunction

endmodule
