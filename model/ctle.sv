`timescale 1ps/1fs

// static curve scaled to dc_gain, then dc_gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) of the boost code, written as
// r + (1 - r) / (1 + s/wp1) with r = wp1 / wz, followed by the second pole
module ctle (
  input logic [2:0] boost_i
);
  import lane_params::*;

  real offset_v = 0.0;
  real gain, ratio;
  real decay1, a0, a1, a2, a3, decay2, b0, b1, b2, b3;
  real inverse_step;
  real intercept_v [MaxCurve], slope_v [MaxCurve];
  real curve0 = 0.0, curve1 = 0.0, curve2 = 0.0, low = 0.0;
  real middle0 = 0.0, middle1 = 0.0, middle2 = 0.0, out_v = 0.0;

  always @(boost_i) if (loaded) apply();

  task automatic apply();
    int boost;
    assert (!$isunknown(boost_i)) else $error("ctle: boost %b is unknown", boost_i);
    boost = boost_i;
    gain = ctle_dc_gain[boost];
    ratio = ctle_pole1_hz[boost] / ctle_zero_hz[boost];
    pole(ctle_pole1_hz[boost], decay1, a0, a1, a2, a3);
    pole(ctle_pole2_hz[boost], decay2, b0, b1, b2, b3);
  endtask

  task automatic setup(input real input_offset_v);
    offset_v = input_offset_v;
    inverse_step = 1.0 / ctle_curve_step_v;
    for (int i = 0; i < ctle_curve_points - 1; i++) begin
      slope_v[i] = ctle_curve_v[i + 1] - ctle_curve_v[i];
      intercept_v[i] = ctle_curve_v[i] - i * slope_v[i];
    end
    apply();
  endtask

  // output two steps late, one for each pole
  function real step(input real x);
    real position, curve, middle;
    int index;
    position = (x + offset_v - ctle_curve_first_v) * inverse_step;
    assert (position > 0.0 && position < ctle_curve_points - 1)
      else $error("ctle: input %.4f V outside the characterised curve", x + offset_v);
    index = int'(position - 0.5);
    curve = gain * (intercept_v[index] + position * slope_v[index]);
    low = decay1 * low + a0 * curve0 + a1 * curve1 + a2 * curve2 + a3 * curve;
    middle = ratio * curve2 + (1.0 - ratio) * low;
    out_v = decay2 * out_v + b0 * middle0 + b1 * middle1 + b2 * middle2 + b3 * middle;
    curve0 = curve1;
    curve1 = curve2;
    curve2 = curve;
    middle0 = middle1;
    middle1 = middle2;
    middle2 = middle;
    return out_v;
  endfunction

endmodule
