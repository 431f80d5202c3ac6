`timescale 1ps/1fs

module pam4_source #(
  parameter int History = 256
) ();

  // 0 sends PRBS7 in Gray-mapped pairs, 1 sends seeded uniform symbols
  int random_mode = 0;
  int seed = 1;
  int launched = 0;
  int sent [History];
  int pattern [127];
  int position = 0;

  // x^7 + x^6 + 1 shifting left, first bit of a pair as MSB; 127 symbols use every bit of two periods
  initial begin
    logic [6:0] state;
    logic [1:0] pair;
    state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      for (int b = 1; b >= 0; b--) begin
        pair[b] = state[6] ^ state[5];
        state = {state[5:0], pair[b]};
      end
      case (pair)
        2'b00: pattern[n] = -3;
        2'b01: pattern[n] = -1;
        2'b11: pattern[n] = 1;
        default: pattern[n] = 3;
      endcase
    end
  end

  // next symbol launched: -3, -1, +1 or +3
  function int next();
    int symbol;
    if (random_mode != 0) begin
      symbol = 2 * ($unsigned($random(seed)) % 4) - 3;
    end else begin
      symbol = pattern[position];
      position = position == 126 ? 0 : position + 1;
    end
    sent[launched % History] = symbol;
    launched++;
    return symbol;
  endfunction

  function automatic int symbol_at(input int index);
    assert (index >= 0 && index < launched && index > launched - History)
      else $error("symbol %0d is not held (launched %0d)", index, launched);
    return sent[index % History];
  endfunction

endmodule
