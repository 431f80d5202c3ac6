`timescale 1ps/1fs

module slicer (
  input  logic [7:0] code_i,
  output logic       d_o
);
  import lane_params::*;

  real offset_v = 0.0;
  real threshold_v = 0.0;

  // threshold by linear interpolation between the characterised codes
  always @(code_i) if (loaded) apply();

  task automatic apply();
    assert (!$isunknown(code_i)) else $error("slicer %m: DAC code %b is unknown", code_i);
    threshold_v = threshold($signed(code_i));
  endtask

  function automatic real threshold(input int code);
    int i;
    assert (code >= slicer_codes[0] && code <= slicer_codes[slicer_code_count - 1])
      else $error("slicer %m: DAC code %0d outside the characterised codes", code);
    i = 0;
    while (i < slicer_code_count - 2 && code > slicer_codes[i + 1]) i++;
    return slicer_threshold_v[i] + (code - slicer_codes[i]) / (slicer_codes[i + 1] - slicer_codes[i])
      * (slicer_threshold_v[i + 1] - slicer_threshold_v[i]);
  endfunction

  task automatic setup(input real input_offset_v);
    offset_v = input_offset_v;
    apply();
    d_o = 1'b0;
  endtask

  // decides on the input at its sampling instant and drives the result clk_to_q later, held until the next decision
  task decide(input real v, input real sample_ps);
    logic decision;
    decision = v > threshold_v + offset_v;
    d_o <= #(sample_ps + slicer_clk_to_q_ps - $realtime) decision;
  endtask

endmodule
