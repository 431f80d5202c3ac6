`timescale 1ps/1fs

// the coupling capacitors hold the low-pass part of the received signal, so the baseline follows the pattern's
// running disparity with the time constant term.tau_s
module term_highpass ();
  import lane_params::*;

  real alpha;
  real baseline_v = 0.0;

  task automatic setup();
    alpha = 1.0 - $exp(-step_ps / term_tau_ps);
    baseline_v = 0.0;
  endtask

  function real step(input real x);
    baseline_v += alpha * (x - baseline_v);
    return x - baseline_v;
  endfunction

endmodule
