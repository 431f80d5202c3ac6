`timescale 1ps/1fs

// the coupling capacitors hold the low-pass part of the received signal, so the baseline follows the pattern's
// running disparity with the time constant term.tau_s. the attenuator's switch scales the result by the coarse
// state's term.gain, against the state in which the channel's pulse was taken
module term_highpass (
  input logic [1:0] coarse_i
);
  import lane_params::*;

  real alpha;
  real baseline_v = 0.0;
  real gain = 1.0;

  always @(coarse_i) if (loaded) apply();

  function void apply();
    assert (!$isunknown(coarse_i)) else $error("term: coarse is unknown");
    gain = term_gain[coarse_i];
  endfunction

  task automatic setup();
    alpha = 1.0 - $exp(-step_ps / term_tau_ps);
    baseline_v = 0.0;
    apply();
  endtask

  function real step(input real x);
    baseline_v += alpha * (x - baseline_v);
    return gain * (x - baseline_v);
  endfunction

endmodule
