`timescale 1ps/1fs

// static curve of the selected code, then one pole at that code's pole_hz
module vga (
  input logic [14:0] code_i,
  input logic        mute_i
);
  import lane_params::*;

  real offset_v = 0.0;
  real pass = 1.0;
  int code = 0;
  int base = 0;
  real inverse_step, decay, w0, w1, w2, w3;
  real intercept_v [MaxCurve], slope_v [MaxCurve];
  real curve0 = 0.0, curve1 = 0.0, curve2 = 0.0, out_v = 0.0;

  always @(code_i) if (loaded) apply();

  // mute ties the gates to their bias, so the input offset still passes
  always @(mute_i) pass = mute_i === 1'b1 ? 0.0 : 1.0;

  // thermometer code N has its N low bits set
  task automatic apply();
    assert (!$isunknown(code_i) && ((code_i + 15'd1) & code_i) == 0)
      else $error("vga: code %b is not a thermometer code", code_i);
    code = $countones(code_i);
    base = code * vga_curve_points;
    pole(vga_pole_hz[code], decay, w0, w1, w2, w3);
  endtask

  task automatic setup(input real input_offset_v);
    int at;
    offset_v = input_offset_v;
    inverse_step = 1.0 / vga_curve_step_v;
    for (int c = 0; c < 16; c++)
      for (int i = 0; i < vga_curve_points - 1; i++) begin
        at = c * vga_curve_points + i;
        slope_v[at] = vga_curve_v[at + 1] - vga_curve_v[at];
        intercept_v[at] = vga_curve_v[at] - i * slope_v[at];
      end
    apply();
  endtask

  // output one step late
  function real step(input real x);
    real position, curve;
    int index;
    position = (pass * x + offset_v - vga_curve_first_v) * inverse_step;
    assert (position > 0.0 && position < vga_curve_points - 1)
      else $error("vga: input %.4f V outside the characterised curve", pass * x + offset_v);
    index = base + int'(position - 0.5);
    curve = intercept_v[index] + position * slope_v[index];
    out_v = decay * out_v + w0 * curve0 + w1 * curve1 + w2 * curve2 + w3 * curve;
    curve0 = curve1;
    curve1 = curve2;
    curve2 = curve;
    return out_v;
  endfunction

endmodule
