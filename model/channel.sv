`timescale 1ps/1fs

// superposition of the characterised pulse response, by table: each group of four symbols in flight adds one entry
// for its symbol combination, so a step costs six look-ups rather than a multiplication for each tap
module channel ();
  import lane_params::*;

  localparam int Group = 4;
  localparam int Groups = 6;
  localparam int Codes = 4096;

  // three bits a symbol, newest in [2:0]: 0 is no symbol (before the first launch), 1 to 4 are -3, -1, +1, +3
  logic [3 * Group * Groups - 1:0] history;
  int group_base [Groups];
  int stride;
  real table_v [Groups * 16 * Codes];

  function automatic real level(input int code, input real vinppd);
    return code == 0 ? 0.0 : (2 * code - 5) / 3.0 * vinppd / 2;
  endfunction

  function automatic real pulse(input int tap, input int step);
    return tap < channel_taps ? channel_pulse_v[tap * steps_per_ui + step] : 0.0;
  endfunction

  task automatic setup(input real vinppd);
    assert (channel_taps <= Groups * Group && steps_per_ui <= 16)
      else $error("channel: %0d taps at %0d steps a UI exceed the table", channel_taps, steps_per_ui);
    stride = steps_per_ui * Codes;
    for (int g = 0; g < Groups; g++)
      for (int j = 0; j < steps_per_ui; j++)
        for (int a = 0; a < 5; a++)
          for (int b = 0; b < 5; b++)
            for (int c = 0; c < 5; c++)
              for (int d = 0; d < 5; d++)
                table_v[g * stride + j * Codes + (d << 9 | c << 6 | b << 3 | a)] =
                  level(a, vinppd) * pulse(Group * g, j) + level(b, vinppd) * pulse(Group * g + 1, j)
                  + level(c, vinppd) * pulse(Group * g + 2, j) + level(d, vinppd) * pulse(Group * g + 3, j);
    history = '0;
    launch_bases();
  endtask

  // a new symbol enters at its launch step
  function void launch(input int symbol);
    history = {history[$bits(history) - 4:0], 3'((symbol + 5) / 2)};
    launch_bases();
  endfunction

  function void launch_bases();
    group_base[0] = history[11:0];
    group_base[1] = stride + history[23:12];
    group_base[2] = 2 * stride + history[35:24];
    group_base[3] = 3 * stride + history[47:36];
    group_base[4] = 4 * stride + history[59:48];
    group_base[5] = 5 * stride + history[71:60];
  endfunction

  // output at step j after the newest symbol's launch
  function real step(input int j);
    int offset;
    offset = j * Codes;
    return table_v[group_base[0] + offset] + table_v[group_base[1] + offset] + table_v[group_base[2] + offset]
      + table_v[group_base[3] + offset] + table_v[group_base[4] + offset] + table_v[group_base[5] + offset];
  endfunction

endmodule
