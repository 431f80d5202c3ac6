module prbs7_check #(
  parameter int unsigned LockWords   = 8,
  parameter int unsigned UnlockWords = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        valid_i,
  input  logic [31:0] data_i,
  output logic [5:0]  mismatches_o,
  output logic        lock_o,
  output logic [31:0] errors_o,
  output logic [31:0] checked_o
);

  logic [6:0]  history_q;
  logic [38:0] bits;
  logic [31:0] mismatch;
  logic [1:0]  count2 [16];
  logic [2:0]  count4 [8];
  logic [3:0]  count8 [4];
  logic [4:0]  count16 [2];
  logic [3:0]  clean_q, dirty_q;
  logic        lock_q, armed_q;
  logic [31:0] errors_q, checked_q;
  logic [32:0] errors_sum;

  // predict every bit from the received bits seven and six earlier
  always_comb begin
    bits = {history_q, data_i};
    for (int t = 0; t < 32; t++) mismatch[t] = bits[t] ^ bits[t+7] ^ bits[t+6];
  end

  // count the mismatches in a tree of pair sums
  always_comb begin
    for (int i = 0; i < 16; i++) count2[i] = 2'(mismatch[2*i]) + 2'(mismatch[2*i+1]);
    for (int i = 0; i < 8; i++)  count4[i] = 3'(count2[2*i]) + 3'(count2[2*i+1]);
    for (int i = 0; i < 4; i++)  count8[i] = 4'(count4[2*i]) + 4'(count4[2*i+1]);
    for (int i = 0; i < 2; i++)  count16[i] = 5'(count8[2*i]) + 5'(count8[2*i+1]);
    mismatches_o = 6'(count16[0]) + 6'(count16[1]);
  end

  // lock after a run of clean words, lose it after a run of words with errors
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      clean_q   <= '0;
      dirty_q   <= '0;
      lock_q    <= 1'b0;
    end else if (valid_i) begin
      history_q <= data_i[6:0];
      if (mismatches_o == '0) begin
        dirty_q <= '0;
        if (clean_q != 4'(LockWords)) clean_q <= clean_q + 4'd1;
        if (clean_q + 4'd1 >= 4'(LockWords)) lock_q <= 1'b1;
      end else begin
        clean_q <= '0;
        if (dirty_q != 4'(UnlockWords)) dirty_q <= dirty_q + 4'd1;
        if (dirty_q + 4'd1 >= 4'(UnlockWords)) lock_q <= 1'b0;
      end
    end
  end

  // counters run from the first lock after a clear and saturate
  assign errors_sum = {1'b0, errors_q} + 33'(mismatches_o);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      armed_q   <= 1'b0;
      errors_q  <= '0;
      checked_q <= '0;
    end else if (clear_i) begin
      armed_q   <= 1'b0;
      errors_q  <= '0;
      checked_q <= '0;
    end else begin
      if (lock_q) armed_q <= 1'b1;
      if (valid_i && armed_q) begin
        errors_q <= errors_sum[32] ? '1 : errors_sum[31:0];
        if (checked_q != '1) checked_q <= checked_q + 32'd1;
      end
    end
  end

  assign lock_o    = lock_q;
  assign errors_o  = errors_q;
  assign checked_o = checked_q;

endmodule
