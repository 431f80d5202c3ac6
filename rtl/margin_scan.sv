module margin_scan #(
  parameter int unsigned SettleWords = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [31:0] config_i,
  input  logic        read_i,
  input  logic        valid_i,
  input  logic [5:0]  mismatches_i,
  input  logic [95:0] mission_i,
  output logic        override_o,
  output logic [3:0]  slicer_o,
  output logic [7:0]  code_o,
  output logic        busy_o,
  output logic        done_o,
  output logic [31:0] point_o,
  output logic [16:0] margin_o
);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count,
    Hold
  } state_e;

  state_e      state_q;
  logic [3:0]  slicer_q, step_q, words_log_q;
  logic [7:0]  code_q, last_q, mission_q;
  logic [15:0] words_q;
  logic [22:0] errors_q;
  logic        done_q;
  logic        point_valid_q;
  logic [7:0]  point_code_q;
  logic [22:0] point_errors_q;
  logic        run_q;
  logic [7:0]  run_low_q, run_high_q;
  logic        margin_valid_q;
  logic [7:0]  margin_low_q, margin_high_q;

  logic [23:0] errors_sum;
  logic [15:0] words_point;
  logic [16:0] code_next;
  logic        last_word, point_clean, finish;
  logic        run_holds_mission;
  logic [3:0]  slicer_index;
  logic        unused_config;

  assign unused_config = ^config_i[7:4];
  assign slicer_index = (config_i[3:0] > 4'd11) ? 4'd0 : config_i[3:0];
  assign errors_sum  = {1'b0, errors_q} + 24'(mismatches_i);
  assign words_point = 16'd1 << words_log_q;
  assign last_word   = valid_i && (words_q + 16'd1 == words_point);
  assign point_clean = (errors_q == '0) && (mismatches_i == '0);
  assign code_next   = {{9{code_q[7]}}, code_q} + (17'd1 << step_q);
  assign finish      = $signed(code_next) > $signed({{9{last_q[7]}}, last_q});

  // the closing run counts when the mission code lies inside it
  assign run_holds_mission = run_q && ($signed(run_low_q) <= $signed(mission_q))
                             && ($signed(mission_q) <= $signed(run_high_q));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      done_q         <= 1'b0;
      point_valid_q  <= 1'b0;
      point_code_q   <= '0;
      point_errors_q <= '0;
      run_q          <= 1'b0;
      margin_valid_q <= 1'b0;
      margin_low_q   <= '0;
      margin_high_q  <= '0;
    end else if (abort_i) begin
      state_q       <= Idle;
      done_q        <= 1'b0;
      point_valid_q <= 1'b0;
    end else begin
      unique case (state_q)
        Idle: begin
          if (start_i) begin
            done_q         <= 1'b0;
            point_valid_q  <= 1'b0;
            run_q          <= 1'b0;
            margin_valid_q <= 1'b0;
            // a slicer beyond 11 ends the scan at once with no point
            if (config_i[3:0] > 4'd11) done_q <= 1'b1;
            else                       state_q <= Settle;
          end
        end

        Settle: begin
          if (valid_i && (words_q + 16'd1 == 16'(SettleWords))) state_q <= Count;
        end

        Count: begin
          if (last_word) begin
            point_valid_q  <= 1'b1;
            point_code_q   <= code_q;
            point_errors_q <= errors_sum[23] ? '1 : errors_sum[22:0];
            state_q        <= Hold;
            if (point_clean) begin
              run_q <= 1'b1;
            end else begin
              run_q <= 1'b0;
              if (run_holds_mission) begin
                margin_valid_q <= 1'b1;
                margin_low_q   <= run_low_q;
                margin_high_q  <= run_high_q;
              end
            end
          end
        end

        Hold: begin
          if (read_i) begin
            point_valid_q <= 1'b0;
            if (finish) begin
              state_q <= Idle;
              done_q  <= 1'b1;
              run_q   <= 1'b0;
              if (run_holds_mission) begin
                margin_valid_q <= 1'b1;
                margin_low_q   <= run_low_q;
                margin_high_q  <= run_high_q;
              end
            end else begin
              state_q <= Settle;
            end
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

  // no reset on the point's settings, its counts and the open run, which a start sets before they are read
  always_ff @(posedge clk_i) begin
    if (!abort_i) begin
      unique case (state_q)
        Idle: begin
          if (start_i) begin
            slicer_q    <= config_i[3:0];
            code_q      <= config_i[15:8];
            last_q      <= config_i[23:16];
            step_q      <= config_i[27:24];
            words_log_q <= config_i[31:28];
            mission_q   <= mission_i[8*slicer_index +: 8];
            words_q     <= '0;
          end
        end

        Settle: begin
          if (valid_i) begin
            if (words_q + 16'd1 == 16'(SettleWords)) begin
              words_q  <= '0;
              errors_q <= '0;
            end else begin
              words_q <= words_q + 16'd1;
            end
          end
        end

        Count: begin
          if (valid_i) begin
            errors_q <= errors_sum[23] ? '1 : errors_sum[22:0];
            words_q  <= words_q + 16'd1;
          end
          if (last_word && point_clean) begin
            if (!run_q) run_low_q <= code_q;
            run_high_q <= code_q;
          end
        end

        Hold: begin
          if (read_i) begin
            words_q <= '0;
            if (!finish) code_q <= code_next[7:0];
          end
        end

        default: ;
      endcase
    end
  end

  assign override_o = (state_q != Idle);
  assign slicer_o   = slicer_q;
  assign code_o     = code_q;
  assign busy_o     = (state_q != Idle);
  assign done_o     = done_q;
  assign point_o    = {point_valid_q, point_errors_q, point_code_q};
  assign margin_o   = {margin_valid_q, margin_high_q, margin_low_q};

endmodule
