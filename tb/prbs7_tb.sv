`timescale 1ps/1fs

module prbs7_tb;

  localparam int Bits = 8192;

  logic        clk, rst_n;
  logic        inject, clear, valid, use_stream;
  logic [31:0] generated, stream_word, check_word;
  logic [5:0]  mismatches;
  logic        lock;
  logic [31:0] errors, checked;

  logic        expected [Bits];
  int          checks, failures;

  prbs7_gen u_gen (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .inject_i (inject),
    .data_o   (generated)
  );

  assign check_word = use_stream ? stream_word : generated;

  prbs7_check u_check (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .clear_i      (clear),
    .valid_i      (valid),
    .data_i       (check_word),
    .mismatches_o (mismatches),
    .lock_o       (lock),
    .errors_o     (errors),
    .checked_o    (checked)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL prbs7: %s", what);
    end
  endtask

  always #1000 clk = ~clk;

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // word n of the bench's bit sequence, skipping `offset` bits; first bit in [31]
  function automatic logic [31:0] word_at(input int n, input int offset);
    logic [31:0] word;
    for (int t = 0; t < 32; t++) word[31 - t] = expected[32 * n + t + offset];
    return word;
  endfunction

  task automatic clear_counters();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  initial begin
    string path;
    int mismatch_words, flipped, base, lock_words, seed, burst;
    logic [31:0] word;

    checks = 0;
    failures = 0;
    clk = 1'b0;
    inject = 1'b0;
    clear = 1'b0;
    valid = 1'b0;
    use_stream = 1'b0;
    stream_word = '0;
    if (!$value$plusargs("expected=%s", path)) begin
      $display("FAIL prbs7: no +expected=FILE with the bench's bits");
      $finish;
    end
    $readmemb(path, expected);
    check(expected[Bits - 1] !== 1'bx, "expected bits file too short");

    rst_n = 1'b0;
    #3500;
    rst_n = 1'b1;

    // generator against the bench's sequence from state 0x7f, one word a clock
    mismatch_words = 0;
    valid = 1'b1;
    for (int n = 0; n < 200; n++) begin
      if (generated !== word_at(n, 0)) mismatch_words++;
      if (n == 0) check(generated === word_at(0, 0), $sformatf("first word %h, bench %h", generated, word_at(0, 0)));
      tick();
    end
    check(mismatch_words == 0, $sformatf("%0d of 200 generator words differ from the bench", mismatch_words));

    // the checker locks on clean data and counts nothing
    check(lock, "no lock after 200 clean words");
    clear_counters();
    repeat (300) tick();
    check(errors == 0, $sformatf("%0d errors on clean data", errors));
    check(checked >= 299 && checked <= 301, $sformatf("%0d words checked in 300", checked));

    // five injected errors count three mismatches each and flip exactly one bit each
    clear_counters();
    flipped = 0;
    for (int i = 0; i < 5; i++) begin
      @(negedge clk);
      inject = 1'b1;
      @(negedge clk);
      inject = 1'b0;
      repeat (6) tick();
    end
    repeat (4) tick();
    check(errors == 15, $sformatf("%0d errors counted for 5 injected bit errors, not 15", errors));
    check(lock, "lock lost on isolated injected errors");

    // the generator keeps its sequence across an inject and flips one bit of one word
    base = -1;
    for (int n = 0; n < 127 && base < 0; n++) if (generated === word_at(n, 0)) base = n;
    check(base >= 0, "generator word not found in the bench's sequence");
    flipped = 0;
    for (int i = 0; i < 20; i++) begin
      word = word_at(base + i, 0);
      flipped += $countones(generated ^ word);
      if (i == 4) check(generated[31] !== word[31], "the inject did not flip the first bit");
      if (i == 3) inject = 1'b1;
      tick();
      inject = 1'b0;
    end
    check(flipped == 1, $sformatf("%0d bits flipped for one inject", flipped));

    // a slip of one symbol: a short burst, then clean again with lock
    use_stream = 1'b1;
    for (int n = 0; n < 40; n++) begin
      stream_word = word_at(n, 0);
      tick();
    end
    check(lock, "no lock on the bench's stream");
    clear_counters();
    burst = 0;
    for (int n = 40; n < 120; n++) begin
      stream_word = word_at(n, (n >= 60) ? 2 : 0);
      #1;
      if (n >= 60 && n < 64) burst += mismatches;
      tick();
    end
    check(burst > 0, "a slip left no mismatch");
    check(lock, "lock lost after a one-symbol slip");
    base = errors;
    for (int n = 120; n < 200; n++) begin
      stream_word = word_at(n, 2);
      tick();
    end
    check(errors == base, $sformatf("%0d errors after the slip settled", errors - base));

    // random words drop the lock, the sequence takes it back within nine words
    seed = 3;
    for (int n = 0; n < 12; n++) begin
      stream_word = $random(seed);
      tick();
    end
    check(!lock, "lock held through random words");
    lock_words = -1;
    for (int n = 200; n < 240; n++) begin
      stream_word = word_at(n, 2);
      tick();
      if (lock && lock_words < 0) lock_words = n - 199;
    end
    check(lock_words > 0 && lock_words <= 9, $sformatf("relock after %0d words", lock_words));

    // counters saturate
    force u_check.errors_q = 32'hffff_fff0;
    force u_check.checked_q = 32'hffff_fffe;
    tick();
    release u_check.errors_q;
    release u_check.checked_q;
    for (int n = 0; n < 8; n++) begin
      stream_word = $random(seed);
      tick();
    end
    check(errors == 32'hffff_ffff, $sformatf("errors wrap to %h", errors));
    check(checked == 32'hffff_ffff, $sformatf("words checked wrap to %h", checked));

    // no word, no count
    clear_counters();
    valid = 1'b0;
    repeat (20) tick();
    check(checked == 0 && errors == 0, "counts without valid words");

    $display("prbs7: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
