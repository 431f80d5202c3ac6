module rx_monitor #(
  parameter int unsigned MinSettle = 4,
  parameter int unsigned Lags      = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  ph_i,
  input  logic        ckm_i,
  input  logic        mon_i,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic        raw_i,
  input  logic [31:0] config_i,
  input  logic [23:0] timeout_i,
  input  logic [7:0]  target_i,
  input  logic        valid_i,
  input  logic [47:0] therm_i,
  input  logic [7:0]  trim_i,
  input  logic [23:0] mission_i,
  input  logic [23:0] data_trim_i,
  output logic [3:0]  bits_o,
  output logic [7:0]  code_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        closed_o,
  output logic        timeout_o,
  output logic        limit_o,
  output logic [56:0] eyes_o,
  output logic [15:0] lag_o
);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count,
    Close
  } state_e;

  typedef enum logic [1:0] {
    Centre,
    Up,
    Down
  } walk_e;

  logic        capture_q, hold_q, retime_q;
  logic [3:0]  shift_q, handover_q, word_q;
  logic [23:0] symbols_q;

  state_e      state_q;
  walk_e       walk_q;
  logic        lag_search_q;
  logic [1:0]  eye_q;
  logic signed [8:0] offset_q;
  logic [15:0] words_q;
  logic [17:0] count_q;
  logic [25:0] clocks_q;
  logic [Lags-1:0][7:0] lag_count_q;
  logic [2:0]  miss_q;
  logic [Lags-1:0][2:0] lag_miss_q;
  logic        lag_pending_q;
  logic [2:0]  lag_q;
  logic [7:0]  lag_best_q;
  logic        lag_valid_q;
  logic [7:0]  limit_q;
  logic [7:0]  code_q;
  logic        done_q, closed_q, timeout_q, limit_flag_q;
  logic [2:0][7:0] lower_q, upper_q;
  logic [2:0]  eye_valid_q, eye_closed_q, eye_limit_q;

  logic [3:0]  words_log;
  logic [4:0]  settle;
  logic [15:0] target;
  logic [2:0]  mask;
  logic [15:0] settle_words, count_words;
  logic        last_settle, last_count, timed_out;
  logic [35:0] stream;
  logic [11:0][1:0] ones;
  logic [2:0]  word_miss;
  logic [Lags-1:0][2:0] lag_miss;
  logic [17:0] count_sum;
  logic        reached;
  logic signed [9:0] centre, code_raw;
  logic [7:0]  code_point;
  logic        at_end_up, at_end_down;
  logic [2:0]  lag_pick;
  logic [7:0]  lag_low;
  logic [1:0]  next_eye;
  logic        next_found;
  logic [8:0]  mission_step;
  logic [7:0]  lower_next, upper_now;
  logic signed [9:0] span;
  logic        narrow;
  logic        unused;

  // the other phases select the quadrant once an interpolator drives ckm
  assign unused = ^{ph_i[3], ph_i[1], therm_i[44:36], therm_i[32:24], therm_i[20:12], therm_i[8:0],
                    mission_step[0]};

  // capture on ckmb, again on ckm, then retime on the phase that begins the quadrant
  always_ff @(negedge ckm_i or negedge rst_ni) begin
    if (!rst_ni) capture_q <= 1'b0;
    else         capture_q <= mon_i;
  end

  always_ff @(posedge ckm_i or negedge rst_ni) begin
    if (!rst_ni) hold_q <= 1'b0;
    else         hold_q <= capture_q;
  end

  always_ff @(posedge ph_i[0] or negedge rst_ni) begin
    if (!rst_ni) retime_q <= 1'b0;
    else         retime_q <= hold_q;
  end

  // four bits a word to the word clock, as rx_demux hands over the data
  always_ff @(posedge ph_i[0]) begin
    shift_q <= {shift_q[2:0], retime_q};
  end

  always_ff @(posedge ph_i[2]) begin
    handover_q <= shift_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) word_q <= '0;
    else         word_q <= handover_q;
  end

  assign bits_o = word_q;

  // phase 0's decisions of the last two words, newest in the low bits
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)      symbols_q <= '0;
    else if (valid_i) symbols_q <= stream[23:0];
  end

  // phase-0 symbol p counts back from the newest, three decisions a symbol; monitor bit i is word_q[i], newest first
  assign stream = {symbols_q, therm_i[47:45], therm_i[35:33], therm_i[23:21], therm_i[11:9]};

  always_comb begin
    for (int p = 0; p < 12; p++) ones[p] = 2'(stream[3*p]) + 2'(stream[3*p+1]) + 2'(stream[3*p+2]);
  end

  // disagreements of the newest monitor bits with phase 0's symbols lag symbols older
  always_comb begin
    logic expected;
    word_miss = '0;
    for (int i = 0; i < 4; i++) begin
      expected  = (ones[i + int'(lag_q)] > eye_q);
      word_miss = word_miss + 3'(word_q[i] != expected);
    end
    for (int l = 0; l < Lags; l++) begin
      lag_miss[l] = '0;
      for (int i = 0; i < 4; i++) begin
        expected    = (ones[i + l] > 2'd1);
        lag_miss[l] = lag_miss[l] + 3'(word_q[i] != expected);
      end
    end
  end

  // configuration
  assign words_log    = config_i[3:0];
  assign settle       = (config_i[7:4] < 4'(MinSettle)) ? 5'(MinSettle) : {1'b0, config_i[7:4]};
  assign target       = config_i[23:8];
  assign mask         = config_i[26:24];
  assign settle_words = 16'(settle);
  assign count_words  = 16'd1 << words_log;
  assign last_settle  = valid_i && (words_q + 16'd1 == settle_words);
  assign last_count   = valid_i && (words_q + 16'd1 == count_words);
  assign timed_out    = clocks_q >= 26'(settle_words) + 26'(count_words) + 26'(timeout_i);
  assign count_sum    = count_q + 18'(miss_q);
  assign reached      = (count_sum >= 18'(target)) && (target != '0);

  // the centre of eye k: phase 0's slicer k's mission code less its trim, on the monitor's own trim
  assign centre   = $signed({{2{trim_i[7]}}, trim_i}) + $signed({{2{mission_i[8*eye_q+7]}}, mission_i[8*eye_q +: 8]})
                    - $signed({{2{data_trim_i[8*eye_q+7]}}, data_trim_i[8*eye_q +: 8]});
  assign code_raw   = centre + 10'(offset_q);
  assign code_point = grips_pkg::clamp_code(code_raw);
  assign at_end_up   = (code_raw >= 10'sd127) || (offset_q >= $signed({1'b0, limit_q}));
  assign at_end_down = (code_raw <= -10'sd128) || (-offset_q >= $signed({1'b0, limit_q}));

  // a closed eye still shows a small opening against the data decisions, because the monitor at the centre decides
  // as the data slicer does, so an eye narrower than config_i[31:27] codes counts as closed
  assign lower_next = reached ? grips_pkg::clamp_code(code_raw + 10'sd1) : code_point;
  assign upper_now  = upper_q[eye_q];
  assign span       = $signed({{2{upper_now[7]}}, upper_now}) - $signed({{2{lower_next[7]}}, lower_next}) + 10'sd1;
  assign narrow     = span < $signed({5'd0, config_i[31:27]});

  // each word's disagreements are registered before they are summed, and a point closes a clock after its last
  // word, which keeps the decoder and the adders off the walk's decisions
  always_ff @(posedge clk_i) begin
    miss_q <= ((state_q == Count) && valid_i) ? word_miss : '0;
    for (int l = 0; l < Lags; l++) lag_miss_q[l] <= ((state_q == Count) && valid_i) ? lag_miss[l] : '0;
  end

  // the lag of fewest disagreements, the earliest on a tie
  always_comb begin
    lag_pick = '0;
    lag_low  = lag_count_q[0];
    for (int l = 1; l < Lags; l++) begin
      if (lag_count_q[l] < lag_low) begin
        lag_pick = 3'(l);
        lag_low  = lag_count_q[l];
      end
    end
  end

  // the next eye of the mask after eye_q
  always_comb begin
    next_eye   = eye_q;
    next_found = 1'b0;
    for (int k = 2; k >= 0; k--) begin
      if (mask[k] && (2'(k) > eye_q)) begin
        next_eye   = 2'(k);
        next_found = 1'b1;
      end
    end
  end

  // half of round(2 Vo / 3), the next level's expected centre
  assign mission_step = 9'(((10'(target_i) << 1) + 10'd1) / 10'd3);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) limit_q <= '0;
    else         limit_q <= mission_step[8:1];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      done_q       <= 1'b0;
      closed_q     <= 1'b0;
      timeout_q    <= 1'b0;
      limit_flag_q <= 1'b0;
      lag_valid_q  <= 1'b0;
      eye_valid_q  <= '0;
      eye_closed_q <= '0;
      eye_limit_q  <= '0;
      eye_q        <= 2'd1;
      offset_q     <= '0;
    end else if (abort_i) begin
      state_q  <= Idle;
      eye_q    <= 2'd1;
      offset_q <= '0;
    end else begin
      unique case (state_q)
        Idle: begin
          if (start_i && (mask != '0)) begin
            state_q      <= Settle;
            done_q       <= 1'b0;
            closed_q     <= 1'b0;
            timeout_q    <= 1'b0;
            limit_flag_q <= 1'b0;
            lag_valid_q  <= 1'b0;
            eye_valid_q  <= '0;
            eye_closed_q <= '0;
            eye_limit_q  <= '0;
            eye_q        <= 2'd1;
            offset_q     <= '0;
          end
        end

        Settle: begin
          if (timed_out) begin
            state_q   <= Idle;
            done_q    <= 1'b1;
            timeout_q <= 1'b1;
            eye_q     <= 2'd1;
            offset_q  <= '0;
          end else if (last_settle) begin
            state_q <= Count;
          end
        end

        Count: begin
          if (timed_out) begin
            state_q   <= Idle;
            done_q    <= 1'b1;
            timeout_q <= 1'b1;
            eye_q     <= 2'd1;
            offset_q  <= '0;
          end else if (last_count) begin
            state_q <= Close;
          end
        end

        Close: begin
          state_q <= Settle;
          if (lag_search_q) begin
            lag_valid_q <= 1'b1;
            offset_q    <= '0;
            eye_q       <= mask[0] ? 2'd0 : mask[1] ? 2'd1 : 2'd2;
          end else begin
            unique case (walk_q)
              Centre: begin
                if (reached) begin
                  eye_closed_q[eye_q] <= 1'b1;
                  closed_q            <= 1'b1;
                end else begin
                  offset_q <= 9'sd1;
                end
              end
              Up: begin
                if (reached || at_end_up) begin
                  offset_q <= -9'sd1;
                  if (!reached) begin
                    eye_limit_q[eye_q] <= 1'b1;
                    limit_flag_q       <= 1'b1;
                  end
                end else begin
                  offset_q <= offset_q + 9'sd1;
                end
              end
              Down: begin
                if (reached || at_end_down) begin
                  // edges closer than the minimum height are the data slicer's own threshold, not an eye
                  if (narrow) begin
                    eye_closed_q[eye_q] <= 1'b1;
                    closed_q            <= 1'b1;
                  end else begin
                    eye_valid_q[eye_q] <= 1'b1;
                  end
                  if (!reached) begin
                    eye_limit_q[eye_q] <= 1'b1;
                    limit_flag_q       <= 1'b1;
                  end
                end else begin
                  offset_q <= offset_q - 9'sd1;
                end
              end
              default: ;
            endcase

            // an eye ends when its centre is closed or its lower walk stops
            if (((walk_q == Centre) && reached) || ((walk_q == Down) && (reached || at_end_down))) begin
              offset_q <= '0;
              if (next_found) begin
                eye_q <= next_eye;
              end else begin
                state_q <= Idle;
                done_q  <= 1'b1;
                eye_q   <= 2'd1;
              end
            end
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

  // walk, counters and edges, which a start sets before they are read
  always_ff @(posedge clk_i) begin
    if (!abort_i) begin
      unique case (state_q)
        Idle: begin
          if (start_i) begin
            lag_search_q  <= 1'b1;
            lag_pending_q <= 1'b0;
            walk_q        <= Centre;
            words_q       <= '0;
            count_q       <= '0;
            clocks_q      <= '0;
            for (int l = 0; l < Lags; l++) lag_count_q[l] <= '0;
          end
        end

        Settle: begin
          clocks_q      <= clocks_q + 26'd1;
          lag_pending_q <= 1'b0;
          if (valid_i) words_q <= last_settle ? 16'd0 : words_q + 16'd1;
          count_q <= '0;
        end

        Count, Close: begin
          clocks_q <= clocks_q + 26'd1;
          count_q  <= count_sum;
          if (lag_search_q) begin
            for (int l = 0; l < Lags; l++) begin
              lag_count_q[l] <= (lag_count_q[l] > 8'hf8) ? lag_count_q[l] : lag_count_q[l] + 8'(lag_miss_q[l]);
            end
          end
          if (valid_i && (state_q == Count)) words_q <= words_q + 16'd1;
          if (state_q == Close) begin
            words_q  <= '0;
            clocks_q <= '0;
            if (lag_search_q) begin
              lag_search_q  <= 1'b0;
              lag_pending_q <= 1'b1;
              walk_q        <= Centre;
            end else begin
              unique case (walk_q)
                Centre: walk_q <= Up;
                Up: begin
                  if (reached || at_end_up) begin
                    walk_q <= Down;
                  end
                end
                Down: begin
                  if (reached || at_end_down) begin
                    walk_q <= Centre;
                  end
                end
                default: ;
              endcase
              if ((walk_q == Centre) && reached) walk_q <= Centre;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // results, read by software at any time
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lag_q      <= '0;
      lag_best_q <= '0;
      upper_q    <= '0;
      lower_q    <= '0;
    end else if (!abort_i) begin
      if ((state_q == Settle) && lag_pending_q) begin
        lag_q      <= lag_pick;
        lag_best_q <= lag_low;
      end
      if ((state_q == Close) && !lag_search_q) begin
        if ((walk_q == Up) && (reached || at_end_up)) begin
          upper_q[eye_q] <= reached ? grips_pkg::clamp_code(code_raw - 10'sd1) : code_point;
        end else if ((walk_q == Down) && (reached || at_end_down)) begin
          lower_q[eye_q] <= lower_next;
        end
      end
    end
  end

  // the monitor's code: its trim while calibrating or raw, else the point or the middle eye's centre
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)     code_q <= '0;
    else if (raw_i)  code_q <= trim_i;
    else             code_q <= code_point;
  end

  assign code_o    = code_q;
  assign busy_o    = (state_q != Idle);
  assign done_o    = done_q;
  assign closed_o  = closed_q;
  assign timeout_o = timeout_q;
  assign limit_o   = limit_flag_q;

  for (genvar k = 0; k < 3; k++) begin : g_eye
    assign eyes_o[19*k +: 19] = {eye_limit_q[k], eye_closed_q[k], eye_valid_q[k], upper_q[k], lower_q[k]};
  end

  assign lag_o = {lag_valid_q, 4'd0, lag_best_q, lag_q};

endmodule
