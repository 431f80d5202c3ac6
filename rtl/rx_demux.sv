module rx_demux (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  ph_i,
  input  logic [11:0] d_i,
  output logic [47:0] therm_o,
  output logic        valid_o
);

  logic [2:0]  capture0_q, capture1_q, capture2_q, capture3_q;
  logic [2:0]  phase0_q, phase1_q;
  logic [47:0] shift_q, handover_q;
  logic [2:0]  count_q;
  logic        toggle_q;
  logic [47:0] word_q;
  logic        mark_q, mark_prev_q;

  // capture on the opposite phase
  always_ff @(posedge ph_i[2] or negedge rst_ni) begin
    if (!rst_ni) capture0_q <= '0;
    else         capture0_q <= d_i[2:0];
  end

  always_ff @(posedge ph_i[3] or negedge rst_ni) begin
    if (!rst_ni) capture1_q <= '0;
    else         capture1_q <= d_i[5:3];
  end

  always_ff @(posedge ph_i[0] or negedge rst_ni) begin
    if (!rst_ni) capture2_q <= '0;
    else         capture2_q <= d_i[8:6];
  end

  always_ff @(posedge ph_i[1] or negedge rst_ni) begin
    if (!rst_ni) capture3_q <= '0;
    else         capture3_q <= d_i[11:9];
  end

  // phase 1 passes a ph1 flop before ph0, so no path between phases is shorter than 250 ps
  always_ff @(posedge ph_i[1] or negedge rst_ni) begin
    if (!rst_ni) phase1_q <= '0;
    else         phase1_q <= capture1_q;
  end

  // retime to ph0 and shift in four symbols, earliest first
  always_ff @(posedge ph_i[0] or negedge rst_ni) begin
    if (!rst_ni) begin
      phase0_q <= '0;
      count_q  <= '0;
    end else begin
      phase0_q <= capture0_q;
      count_q  <= count_q + 3'd1;
    end
  end

  // no reset on the shift register and its copy, since four ph0 edges refill the word before count_q marks it
  always_ff @(posedge ph_i[0]) begin
    shift_q <= {shift_q[35:0], phase0_q, phase1_q, capture2_q, capture3_q};
  end

  // clk_i is ph0 divided by four, so the shift register holds a whole word at every clk_i edge. clk_i rises with
  // ph0 plus the divider's delay and its own tree, so it takes the word from a ph2 copy, which holds still for a
  // quarter period on either side of that edge. count_q[2] toggles once a word while the phases run, which marks a
  // delivered word.
  always_ff @(posedge ph_i[2] or negedge rst_ni) begin
    if (!rst_ni) toggle_q <= 1'b0;
    else         toggle_q <= count_q[2];
  end

  always_ff @(posedge ph_i[2]) begin
    handover_q <= shift_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q      <= '0;
      mark_q      <= 1'b0;
      mark_prev_q <= 1'b0;
    end else begin
      word_q      <= handover_q;
      mark_q      <= toggle_q;
      mark_prev_q <= mark_q;
    end
  end

  assign therm_o = word_q;
  assign valid_o = mark_q ^ mark_prev_q;

endmodule
