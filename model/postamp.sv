`timescale 1ps/1fs

// static curve of the coarse state, then one pole
module postamp (
  input logic [1:0] coarse_i
);
  import lane_params::*;

  real offset_v = 0.0;
  int base = 0;
  real inverse_step, decay, w0, w1, w2, w3;
  real intercept_v [MaxCurve], slope_v [MaxCurve];
  real curve0 = 0.0, curve1 = 0.0, curve2 = 0.0, out_v = 0.0;

  always @(coarse_i) if (loaded) apply();

  task automatic apply();
    int coarse;
    assert (!$isunknown(coarse_i)) else $error("postamp: coarse is unknown");
    coarse = coarse_i;
    base = coarse * postamp_curve_points;
    pole(postamp_pole_hz[coarse], decay, w0, w1, w2, w3);
  endtask

  task automatic setup(input real input_offset_v);
    int at;
    offset_v = input_offset_v;
    inverse_step = 1.0 / postamp_curve_step_v;
    for (int c = 0; c < CoarseStates; c++)
      for (int i = 0; i < postamp_curve_points - 1; i++) begin
        at = c * postamp_curve_points + i;
        slope_v[at] = postamp_curve_v[at + 1] - postamp_curve_v[at];
        intercept_v[at] = postamp_curve_v[at] - i * slope_v[at];
      end
    apply();
  endtask

  // output one step late
  function real step(input real x);
    real position, curve;
    int index;
    position = (x + offset_v - postamp_curve_first_v) * inverse_step;
    assert (position > 0.0 && position < postamp_curve_points - 1)
      else $error("postamp: input %.4f V outside the characterised curve", x + offset_v);
    index = base + int'(position - 0.5);
    curve = intercept_v[index] + position * slope_v[index];
    out_v = decay * out_v + w0 * curve0 + w1 * curve1 + w2 * curve2 + w3 * curve;
    curve0 = curve1;
    curve1 = curve2;
    curve2 = curve;
    return out_v;
  endfunction

endmodule
