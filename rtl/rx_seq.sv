module rx_seq #(
  parameter int unsigned SettleWords   = 8,
  parameter int unsigned CalWords      = 16,
  parameter int unsigned AgcWords      = 64,
  parameter int unsigned AgcHits       = 128,
  parameter int unsigned StartCode     = 7,
  parameter logic [1:0]  StartCoarse   = 2'd2,
  parameter int unsigned HandoverSteps = 5,
  parameter int unsigned MaxSteps      = 32,
  parameter int unsigned MaxRounds     = 3
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        manual_i,
  input  logic        raw_i,
  input  logic [7:0]  target_i,
  input  logic [23:0] timeout_i,
  input  logic        valid_i,
  input  logic [47:0] therm_i,
  input  logic [3:0]  mon_i,
  input  logic [103:0] trim_i,
  input  logic [3:0]  code_i,
  input  logic [1:0]  coarse_i,
  input  logic        centre_step_i,
  input  logic        centre_done_i,
  output logic        trim_we_o,
  output logic [103:0] trim_o,
  output logic        gain_we_o,
  output logic [3:0]  code_o,
  output logic [1:0]  coarse_o,
  output logic        training_o,
  output logic        mute_o,
  output logic [95:0] dac_o,
  output logic [3:0]  state_o,
  output logic        cal_fail_o,
  output logic        saturated_o,
  output logic        cal_timeout_o,
  output logic        agc_timeout_o,
  output logic        unsettled_o,
  output logic        step_limit_o,
  output logic        centre_timeout_o,
  output logic [10:0] hits_o,
  output logic [7:0]  steps_o,
  output logic [3:0]  rounds_o
);

  typedef enum logic [2:0] {
    Idle      = 3'd0,
    Calibrate = 3'd1,
    Agc       = 3'd2,
    Mission   = 3'd3,
    Failed    = 3'd4,
    Centre    = 3'd5
  } state_e;

  localparam int unsigned CalLast = SettleWords + CalWords - 1;
  localparam int unsigned AgcLast = SettleWords + AgcWords - 1;
  localparam int unsigned CalHalf = 2 * CalWords;

  state_e      state_q, state_d;
  logic [2:0]  bit_q, bit_d;
  logic [6:0]  words_q, words_d;
  logic [23:0] clocks_q, clocks_d;
  logic [12:0][6:0] ones_q, ones_d;
  logic [10:0] hits_q, hits_d;
  logic        prev_valid_q, prev_valid_d;
  logic        prev_up_q, prev_up_d;
  logic [3:0]  prev_code_q, prev_code_d;
  logic [10:0] prev_hits_q, prev_hits_d;
  logic        round_valid_q, round_valid_d;
  logic [3:0]  round_code_q, round_code_d;
  logic [1:0]  round_coarse_q, round_coarse_d;
  logic [3:0]  rounds_q, rounds_d;
  logic [5:0]  steps_round_q, steps_round_d;
  logic [7:0]  steps_q, steps_d;
  logic [10:0] hits_last_q, hits_last_d;
  logic        cal_fail_q, cal_fail_d;
  logic        saturated_q, saturated_d;
  logic        cal_timeout_q, cal_timeout_d;
  logic        agc_timeout_q, agc_timeout_d;
  logic        unsettled_q, unsettled_d;
  logic        step_limit_q, step_limit_d;
  logic        centre_timeout_q, centre_timeout_d;
  logic [7:0]  mission_step_q;

  logic [12:0][2:0] word_ones;
  logic [4:0]  word_hits;
  logic        counting, last_word, timed_out;
  logic [7:0]  mission_step, upper_step;
  logic [103:0] trim_first, trim_next;
  logic        trim_bad;

  logic [10:0] hits_total;
  logic [10:0] miss_now, miss_prev;
  logic        agc_end;
  logic [3:0]  agc_code, agc_end_code;
  logic [1:0]  agc_coarse;
  logic        agc_saturated, agc_limit;
  logic        agc_prev_valid;

  // ones of each slicer in this word, symbol p from phase p % 4, and the monitor's four
  always_comb begin
    for (int s = 0; s < 12; s++) begin
      word_ones[s] = '0;
      for (int m = 0; m < 4; m++) begin
        word_ones[s] = word_ones[s] + 3'(therm_i[45 - 3 * (4 * m + s / 3) + s % 3]);
      end
    end
    word_ones[12] = 3'(mon_i[0]) + 3'(mon_i[1]) + 3'(mon_i[2]) + 3'(mon_i[3]);
    word_hits = 5'(word_ones[2]) + 5'(word_ones[5]) + 5'(word_ones[8]) + 5'(word_ones[11]);
  end

  assign counting     = valid_i && (words_q >= 7'(SettleWords));
  assign mission_step = mission_step_q;
  assign timed_out    = (clocks_q >= timeout_i);

  // binary search in offset binary, one bit a step, all slicers and the monitor at once. the monitor's trim takes no
  // part in cal_fail, so that the data lane never fails on it
  always_comb begin
    logic [7:0]        biased;
    logic [6:0]        total;
    logic signed [9:0] trim;

    trim_bad = 1'b0;
    for (int s = 0; s < 13; s++) begin
      trim_first[8*s +: 8] = 8'h00;
      biased = trim_i[8*s +: 8] ^ 8'h80;
      total  = ones_q[s] + 7'(word_ones[s]);
      if (total <= 7'(CalHalf)) biased[bit_q] = 1'b0;
      if (bit_q != 3'd0) biased[bit_q - 3'd1] = 1'b1;
      trim_next[8*s +: 8] = biased ^ 8'h80;

      // DR4: a trim needs room for +Vo above it, and a lower slicer room for its mission step below it
      trim = $signed({{2{trim_next[8*s+7]}}, trim_next[8*s +: 8]});
      if (s < 12) begin
        if (trim == -10'sd128) trim_bad = 1'b1;
        if (trim > 10'sd127 - $signed(10'(target_i))) trim_bad = 1'b1;
        if ((s % 3 == 0) && (trim - $signed(10'(mission_step)) < -10'sd128)) trim_bad = 1'b1;
      end
    end
  end

  // one AGC step: move toward AgcHits, stop on a dither, move the coarse state at the ends of the code
  always_comb begin
    hits_total     = hits_q + 11'(word_hits);
    miss_now       = (hits_total > 11'(AgcHits)) ? hits_total - 11'(AgcHits) : 11'(AgcHits) - hits_total;
    miss_prev      = (prev_hits_q > 11'(AgcHits)) ? prev_hits_q - 11'(AgcHits) : 11'(AgcHits) - prev_hits_q;
    agc_end        = 1'b0;
    agc_end_code   = code_i;
    agc_code       = code_i;
    agc_coarse     = coarse_i;
    agc_saturated  = 1'b0;
    agc_limit      = 1'b0;
    agc_prev_valid = 1'b1;

    if (hits_total == 11'(AgcHits)) begin
      agc_end = 1'b1;
    end else if (prev_valid_q && (prev_up_q != (hits_total < 11'(AgcHits)))) begin
      agc_end = 1'b1;
      if (miss_prev < miss_now) agc_end_code = prev_code_q;
    end else if (hits_total < 11'(AgcHits)) begin
      if (code_i != 4'd15) begin
        agc_code = code_i + 4'd1;
      end else if (coarse_i == 2'd3) begin
        agc_end       = 1'b1;
        agc_saturated = 1'b1;
      end else begin
        agc_code       = 4'(15 - HandoverSteps);
        agc_coarse     = coarse_i + 2'd1;
        agc_prev_valid = 1'b0;
      end
    end else begin
      if (code_i != 4'd0) begin
        agc_code = code_i - 4'd1;
      end else if (coarse_i != 2'd0) begin
        agc_code       = 4'(HandoverSteps);
        agc_coarse     = coarse_i - 2'd1;
        agc_prev_valid = 1'b0;
      end else begin
        agc_end       = 1'b1;
        agc_saturated = 1'b1;
      end
    end

    // the step limit keeps the code just measured
    if (!agc_end && (steps_round_q + 6'd1 >= 6'(MaxSteps))) begin
      agc_end   = 1'b1;
      agc_limit = 1'b1;
    end
    if (agc_end) begin
      agc_code   = agc_end_code;
      agc_coarse = coarse_i;
    end
  end

  assign last_word = valid_i && (((state_q == Calibrate) && (words_q == 7'(CalLast)))
                                 || ((state_q == Agc) && (words_q == 7'(AgcLast))));

  always_comb begin
    state_d        = state_q;
    bit_d          = bit_q;
    words_d        = words_q;
    clocks_d       = clocks_q;
    ones_d         = ones_q;
    hits_d         = hits_q;
    prev_valid_d   = prev_valid_q;
    prev_up_d      = prev_up_q;
    prev_code_d    = prev_code_q;
    prev_hits_d    = prev_hits_q;
    round_valid_d  = round_valid_q;
    round_code_d   = round_code_q;
    round_coarse_d = round_coarse_q;
    rounds_d       = rounds_q;
    steps_round_d  = steps_round_q;
    steps_d        = steps_q;
    hits_last_d    = hits_last_q;
    cal_fail_d     = cal_fail_q;
    saturated_d    = saturated_q;
    cal_timeout_d  = cal_timeout_q;
    agc_timeout_d  = agc_timeout_q;
    unsettled_d    = unsettled_q;
    step_limit_d   = step_limit_q;
    centre_timeout_d = centre_timeout_q;
    trim_we_o      = 1'b0;
    trim_o         = trim_next;
    gain_we_o      = 1'b0;
    code_o         = code_i;
    coarse_o       = coarse_i;

    // step counters
    if (training_o) begin
      clocks_d = clocks_q + 24'd1;
      if (valid_i) words_d = words_q + 7'd1;
    end
    if (counting && (state_q == Calibrate)) begin
      for (int s = 0; s < 13; s++) ones_d[s] = ones_q[s] + 7'(word_ones[s]);
    end
    if (counting && (state_q == Agc)) hits_d = hits_q + 11'(word_hits);

    unique case (state_q)
      Calibrate: begin
        if (last_word) begin
          trim_we_o = 1'b1;
          words_d   = '0;
          clocks_d  = '0;
          for (int s = 0; s < 13; s++) ones_d[s] = '0;
          if (bit_q != 3'd0) begin
            bit_d = bit_q - 3'd1;
          end else if (trim_bad) begin
            cal_fail_d = 1'b1;
            state_d    = Failed;
          end else begin
            state_d       = Agc;
            hits_d        = '0;
            prev_valid_d  = 1'b0;
            steps_round_d = '0;
            saturated_d   = 1'b0;
            step_limit_d  = 1'b0;
          end
        end else if (timed_out) begin
          cal_timeout_d = 1'b1;
          state_d       = Failed;
        end
      end

      Agc: begin
        if (last_word) begin
          words_d       = '0;
          clocks_d      = '0;
          hits_d        = '0;
          hits_last_d   = hits_total;
          steps_round_d = steps_round_q + 6'd1;
          if (steps_q != 8'hff) steps_d = steps_q + 8'd1;
          gain_we_o     = 1'b1;
          code_o        = agc_code;
          coarse_o      = agc_coarse;
          prev_valid_d  = agc_prev_valid;
          prev_up_d     = (hits_total < 11'(AgcHits));
          prev_code_d   = code_i;
          prev_hits_d   = hits_total;
          // the code holds when it ends within a step of the last round's, in the same coarse state.
          // a tie between two dithering codes can flip with noise from round to round.
          if (agc_end) begin
            saturated_d    = agc_saturated;
            step_limit_d   = agc_limit;
            rounds_d       = rounds_q + 4'd1;
            round_valid_d  = 1'b1;
            round_code_d   = agc_code;
            round_coarse_d = agc_coarse;
            if (round_valid_q && (round_coarse_q == agc_coarse)
                && ((round_code_q == agc_code) || (round_code_q == agc_code + 4'd1)
                    || (round_code_q + 4'd1 == agc_code))) begin
              state_d = Centre;
            end else if (rounds_q + 4'd1 >= 4'(MaxRounds)) begin
              unsettled_d = 1'b1;
              state_d     = Centre;
            end else begin
              // DR12: recalibrate muted at the new gain, then run the AGC again
              state_d   = Calibrate;
              bit_d     = 3'd7;
              trim_we_o = 1'b1;
              trim_o    = trim_first;
            end
          end
        end else if (timed_out) begin
          agc_timeout_d = 1'b1;
          state_d       = Failed;
        end
      end

      // a centring that ends or times out leaves mission at the codes that rx_centre then drives
      Centre: begin
        if (centre_step_i) clocks_d = '0;
        if (centre_done_i) begin
          state_d = Mission;
        end else if (timed_out) begin
          centre_timeout_d = 1'b1;
          state_d          = Mission;
        end
      end

      default: ;
    endcase

    // a start restarts training from any state, manual mode stops it
    if (start_i && !manual_i) begin
      state_d        = Calibrate;
      bit_d          = 3'd7;
      words_d        = '0;
      clocks_d       = '0;
      for (int s = 0; s < 13; s++) ones_d[s] = '0;
      round_valid_d  = 1'b0;
      rounds_d       = '0;
      steps_d        = '0;
      hits_last_d    = '0;
      cal_fail_d     = 1'b0;
      saturated_d    = 1'b0;
      cal_timeout_d  = 1'b0;
      agc_timeout_d  = 1'b0;
      unsettled_d    = 1'b0;
      step_limit_d   = 1'b0;
      centre_timeout_d = 1'b0;
      trim_we_o      = 1'b1;
      trim_o         = trim_first;
      gain_we_o      = 1'b1;
      code_o         = 4'(StartCode);
      coarse_o       = StartCoarse;
    end else if (manual_i) begin
      state_d   = Idle;
      trim_we_o = 1'b0;
      gain_we_o = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      bit_q          <= 3'd7;
      prev_valid_q   <= 1'b0;
      round_valid_q  <= 1'b0;
      rounds_q       <= '0;
      steps_q        <= '0;
      hits_last_q    <= '0;
      cal_fail_q     <= 1'b0;
      saturated_q    <= 1'b0;
      cal_timeout_q  <= 1'b0;
      agc_timeout_q  <= 1'b0;
      unsettled_q    <= 1'b0;
      step_limit_q   <= 1'b0;
      centre_timeout_q <= 1'b0;
      mission_step_q <= '0;
    end else begin
      state_q        <= state_d;
      bit_q          <= bit_d;
      prev_valid_q   <= prev_valid_d;
      round_valid_q  <= round_valid_d;
      rounds_q       <= rounds_d;
      steps_q        <= steps_d;
      hits_last_q    <= hits_last_d;
      cal_fail_q     <= cal_fail_d;
      saturated_q    <= saturated_d;
      cal_timeout_q  <= cal_timeout_d;
      agc_timeout_q  <= agc_timeout_d;
      unsettled_q    <= unsettled_d;
      step_limit_q   <= step_limit_d;
      centre_timeout_q <= centre_timeout_d;
      // two thirds of Vo, rounded; registered so that the divider stays off the dac paths
      mission_step_q <= 8'(((10'(target_i) << 1) + 10'd1) / 10'd3);
    end
  end

  // no reset on the counters and the last step's figures, which training sets before it reads them
  always_ff @(posedge clk_i) begin
    words_q        <= words_d;
    clocks_q       <= clocks_d;
    ones_q         <= ones_d;
    hits_q         <= hits_d;
    prev_up_q      <= prev_up_d;
    prev_code_q    <= prev_code_d;
    prev_hits_q    <= prev_hits_d;
    round_code_q   <= round_code_d;
    round_coarse_q <= round_coarse_d;
    steps_round_q  <= steps_round_d;
  end

  // threshold codes: raw trims while calibrating, +Vo on the upper slicers during AGC, else mission
  assign upper_step = (state_q == Agc) ? target_i : mission_step;

  always_comb begin
    logic signed [9:0] trim;

    for (int s = 0; s < 12; s++) begin
      trim = $signed({{2{trim_i[8*s+7]}}, trim_i[8*s +: 8]});
      if ((state_q == Calibrate) || raw_i) begin
        dac_o[8*s +: 8] = trim_i[8*s +: 8];
      end else if (s % 3 == 0) begin
        dac_o[8*s +: 8] = grips_pkg::clamp_code(trim - $signed(10'(mission_step)));
      end else if (s % 3 == 1) begin
        dac_o[8*s +: 8] = trim_i[8*s +: 8];
      end else begin
        dac_o[8*s +: 8] = grips_pkg::clamp_code(trim + $signed(10'(upper_step)));
      end
    end
  end

  assign training_o    = (state_q == Calibrate) || (state_q == Agc) || (state_q == Centre);
  assign mute_o        = (state_q == Calibrate);
  assign state_o       = {1'b0, state_q};
  assign cal_fail_o    = cal_fail_q;
  assign saturated_o   = saturated_q;
  assign cal_timeout_o = cal_timeout_q;
  assign agc_timeout_o = agc_timeout_q;
  assign unsettled_o   = unsettled_q;
  assign step_limit_o  = step_limit_q;
  assign centre_timeout_o = centre_timeout_q;
  assign hits_o        = hits_last_q;
  assign steps_o       = steps_q;
  assign rounds_o      = rounds_q;

endmodule
