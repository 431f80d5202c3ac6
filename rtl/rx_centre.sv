module rx_centre #(
  parameter int unsigned SettleWords = 8,
  parameter int unsigned CountWords  = 32,
  parameter int unsigned LockWords   = 8,
  parameter int unsigned LockLimit   = 64,
  parameter int unsigned LockErrors  = 2
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        enable_i,
  input  logic        apply_i,
  input  logic        valid_i,
  input  logic [47:0] therm_i,
  input  logic [31:0] data_i,
  input  logic [95:0] dac_i,
  output logic [95:0] dac_o,
  output logic        step_o,
  output logic        done_o,
  output logic        nolock_o,
  output logic        fail_o
);

  typedef enum logic [2:0] {
    Idle   = 3'd0,
    Seed   = 3'd1,
    Lock   = 3'd2,
    Load   = 3'd3,
    Settle = 3'd4,
    Count  = 3'd5,
    Finish = 3'd6,
    Done   = 3'd7
  } state_e;

  typedef enum logic [1:0] {
    Upper  = 2'd0,
    Lower  = 2'd1,
    Verify = 2'd2
  } pass_e;

  state_e           state_q;
  pass_e            pass_q;
  logic             enable_q, found_q, nolock_q, reached_q, picked_q;
  logic [2:0]       bit_q;
  logic [3:0]       agree_q, index_q;
  logic [6:0]       words_q, waited_q;
  logic [6:0]       reference_q;
  logic [11:0][7:0] high_q, low_q, trial_q;
  logic [11:0]      dirty_q;
  logic [6:0]       height_lower_q, height_upper_q;
  logic [3:0]       pick_q;
  logic [7:0]       pick_high_q, pick_low_q;

  logic [31:0]      expected;
  logic [5:0]       mismatches;
  logic [11:0]      dirty_now, clean;
  logic             seeded, agreeing, confirmed, settled, last_word, lock_over;
  logic [3:0]       slicer;
  logic [7:0]       best, next_trial, centre;
  logic [6:0]       height;
  logic [95:0]      kept;

  function automatic logic signed [9:0] widen(input logic [7:0] code);
    return $signed({{2{code[7]}}, code});
  endfunction

  function automatic logic [5:0] ones(input logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int t = 0; t < 32; t++) total = total + 6'(bits[t]);
    return total;
  endfunction

  // reference: while seeding it holds the last received bits, so a word equal to its prediction follows the
  // pattern's recurrence. Once confirmed it runs on its own.
  assign expected   = grips_pkg::prbs7_extend(reference_q);
  assign mismatches = ones(data_i ^ expected);
  assign seeded     = (data_i == expected) && (data_i[6:0] != '0);

  assign agreeing  = (mismatches <= 6'(LockErrors));
  assign confirmed = valid_i && agreeing && (agree_q + 4'd1 == 4'(LockWords));
  assign settled   = valid_i && (words_q + 7'd1 == 7'(SettleWords));
  assign last_word = valid_i && (words_q + 7'd1 == 7'(CountWords));
  assign lock_over = valid_i && (waited_q + 7'd1 == 7'(LockLimit));

  // slicer 3k + j decides symbols 4m + k of the word, and must decide 1 above its eye
  always_comb begin
    for (int s = 0; s < 12; s++) begin
      dirty_now[s] = 1'b0;
      for (int m = 0; m < 4; m++) begin
        logic [1:0] level;
        level = {expected[31 - 2 * (4 * m + s / 3)],
                 expected[31 - 2 * (4 * m + s / 3)] ^ expected[30 - 2 * (4 * m + s / 3)]};
        if (therm_i[45 - 3 * (4 * m + s / 3) + s % 3] != (level > 2'(s % 3))) dirty_now[s] = 1'b1;
      end
      clean[s] = !(dirty_q[s] || dirty_now[s]);
    end
  end

  // one slicer a clock, each phase's lower and upper slicers ahead of its middle one
  always_comb begin
    unique case (index_q % 4'd3)
      4'd0:    slicer = index_q;
      4'd1:    slicer = index_q + 4'd1;
      default: slicer = index_q - 4'd1;
    endcase
    best = (pass_q == Upper) ? high_q[slicer] : low_q[slicer];
    next_trial = grips_pkg::clamp_code((pass_q == Upper) ? widen(best) + $signed(10'(8'd1 << bit_q))
                                         : widen(best) - $signed(10'(8'd1 << bit_q)));
  end

  // finishing takes two clocks a slicer: the first picks its edges, the second writes its centre from them
  assign height = 7'(widen(pick_high_q) - widen(pick_low_q));

  // halfway between the edges. A middle slicer's eye can span the dac's sign change, where the step above zero may
  // differ from the one below. The outer eyes are equal in volts, so their heights in codes differ as the two steps
  // do, and the middle centre moves by that difference times the share of its eye on the sign change's shorter
  // side, over twice its height, rounded and at most 4 codes. No shift is taken when the phase's lower eye reached
  // the dac's end.
  always_comb begin
    logic signed [10:0] sum, spread, magnitude, below, above, shorter;
    logic [4:0]         part, size;
    logic [9:0]         product;
    logic [2:0]         shift;
    // an upper slicer's half code rounds up, and a lower one's down, to the side where the dac's step is the larger
    sum       = 11'(widen(pick_high_q)) + 11'(widen(pick_low_q)) + ((pick_q % 4'd3 == 4'd2) ? 11'sd1 : 11'sd0);
    spread    = $signed(11'({4'd0, height_lower_q})) - $signed(11'({4'd0, height_upper_q}));
    magnitude = (spread < 0) ? 11'sd0 - spread : spread;
    size      = (magnitude > 11'sd31) ? 5'd31 : magnitude[4:0];
    below     = 11'sd0 - 11'(widen(pick_low_q));
    above     = 11'(widen(pick_high_q));
    shorter   = (below < above) ? below : above;
    if (below <= 0 || above <= 0) part = '0;
    else                          part = (shorter > 11'sd31) ? 5'd31 : shorter[4:0];
    product = 10'(size) * 10'(part);
    shift   = '0;
    for (int k = 1; k <= 4; k++) begin
      if (11'(product) << 1 >= 11'(height) * 11'(4 * k - 2)) shift = 3'(k);
    end
    if (pick_q % 4'd3 == 4'd1 && !reached_q && height != '0) begin
      sum = sum + ((spread < 0) ? -$signed(11'({shift, 1'b0})) : $signed(11'({shift, 1'b0})));
    end
    centre = grips_pkg::clamp_code(10'(sum >>> 1));
  end

  always_comb begin
    for (int s = 0; s < 12; s++) kept[8*s +: 8] = dirty_q[s] ? dac_i[8*s +: 8] : trial_q[s];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      pass_q         <= Upper;
      enable_q       <= 1'b0;
      found_q        <= 1'b0;
      nolock_q       <= 1'b0;
      reached_q      <= 1'b0;
      picked_q       <= 1'b0;
      bit_q          <= '0;
      agree_q        <= '0;
      index_q        <= '0;
      words_q        <= '0;
      waited_q       <= '0;
      reference_q    <= '0;
      dirty_q        <= '0;
    end else if (clear_i) begin
      state_q  <= Idle;
      found_q  <= 1'b0;
      nolock_q <= 1'b0;
      dirty_q  <= '0;
    end else begin
      enable_q <= enable_i;

      // the reference runs on every word once it holds
      if (valid_i && state_q != Seed) reference_q <= expected[6:0];

      if (enable_i && !enable_q) begin
        state_q  <= Seed;
        pass_q   <= Upper;
        found_q  <= 1'b0;
        nolock_q <= 1'b0;
        bit_q    <= 3'd5;
        agree_q  <= '0;
        waited_q <= '0;
        dirty_q  <= '0;
      end else if (!enable_i) begin
        if (state_q != Done) state_q <= Idle;
      end else begin
        unique case (state_q)
          // a word whose 32 bits follow from the 7 before it seeds the reference, and LockWords more words with
          // at most LockErrors bits off it confirm the seed
          Seed: begin
            if (valid_i) begin
              reference_q <= data_i[6:0];
              waited_q    <= waited_q + 7'd1;
              if (seeded) begin
                agree_q <= '0;
                state_q <= Lock;
              end
            end
          end

          Lock: begin
            if (valid_i) begin
              waited_q <= waited_q + 7'd1;
              agree_q  <= agree_q + 4'd1;
              if (!agreeing) state_q <= Seed;
            end
            if (confirmed) begin
              index_q <= '0;
              state_q <= Load;
            end
          end

          Load: begin
            index_q <= index_q + 4'd1;
            if (index_q == 4'd11) begin
              words_q <= '0;
              state_q <= Settle;
            end
          end

          Settle: begin
            if (valid_i) words_q <= words_q + 7'd1;
            if (settled) begin
              words_q <= '0;
              if (pass_q != Verify) dirty_q <= '0;
              state_q <= Count;
            end
          end

          Count: begin
            if (valid_i) begin
              words_q <= words_q + 7'd1;
              dirty_q <= dirty_q | dirty_now;
            end
            if (last_word) begin
              words_q <= '0;
              index_q <= '0;
              state_q <= Load;
              if (pass_q == Verify) begin
                found_q <= 1'b1;
                state_q <= Done;
              end else if (bit_q != 3'd0) begin
                bit_q <= bit_q - 3'd1;
              end else if (pass_q == Upper) begin
                bit_q  <= 3'd5;
                pass_q <= Lower;
              end else begin
                pass_q   <= Verify;
                dirty_q  <= '0;
                picked_q <= 1'b0;
                state_q  <= Finish;
              end
            end
          end

          // centred codes, held for a last step; a lower slicer whose lower edge is code -128 is marked, because
          // that edge is the dac's end and not the eye's
          Finish: begin
            picked_q <= !picked_q;
            if (picked_q) begin
              index_q <= index_q + 4'd1;
              if (pick_q % 4'd3 == 4'd0) begin
                reached_q       <= (pick_low_q == 8'h80);
                dirty_q[pick_q] <= (pick_low_q == 8'h80);
              end
              if (index_q == 4'd11) begin
                words_q <= '0;
                state_q <= Settle;
              end
            end
          end

          default: ;
        endcase

        // no seed holds within LockLimit words
        if ((state_q == Seed || (state_q == Lock && !confirmed)) && lock_over) begin
          nolock_q <= 1'b1;
          state_q  <= Done;
        end
      end
    end
  end

  // no reset on edges, trials, heights and picks, which a search writes before it reads them
  always_ff @(posedge clk_i) begin
    if (!clear_i && enable_i) begin
      if (!enable_q) begin
        for (int s = 0; s < 12; s++) begin
          high_q[s]  <= dac_i[8*s +: 8];
          trial_q[s] <= dac_i[8*s +: 8];
        end
      end else begin
        unique case (state_q)
          Load: trial_q[slicer] <= next_trial;

          Count: begin
            if (last_word) begin
              for (int s = 0; s < 12; s++) begin
                if (clean[s] && pass_q == Upper) high_q[s] <= trial_q[s];
                if (clean[s] && pass_q == Lower) low_q[s] <= trial_q[s];
                // the upper edge is where the lower pass starts
                if (pass_q == Upper && bit_q == 3'd0) low_q[s] <= clean[s] ? trial_q[s] : high_q[s];
              end
            end
          end

          Finish: begin
            if (!picked_q) begin
              pick_q      <= slicer;
              pick_high_q <= high_q[slicer];
              pick_low_q  <= low_q[slicer];
            end else begin
              trial_q[pick_q] <= centre;
              if (pick_q % 4'd3 == 4'd0) height_lower_q <= height;
              if (pick_q % 4'd3 == 4'd2) height_upper_q <= height;
            end
          end

          default: ;
        endcase
      end
    end
  end

  always_comb begin
    if (enable_i && (state_q == Load || state_q == Settle || state_q == Count || state_q == Finish)) dac_o = trial_q;
    else if (apply_i && found_q) dac_o = kept;
    else                         dac_o = dac_i;
  end

  // the step clock restarts when the search starts and after every count
  assign step_o   = enable_i && (!enable_q || (state_q == Lock && confirmed) || (state_q == Count && last_word));
  assign done_o   = (state_q == Done);
  assign nolock_o = nolock_q;
  assign fail_o   = found_q && (dirty_q != '0);

endmodule
