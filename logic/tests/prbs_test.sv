`timescale 1ns / 1ps

module prbs_test;

  localparam int WORDS = 1700;
  localparam int SKIP = 1000;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic [63:0] word = '0;
  logic        word_valid = 1'b0;
  logic        prbs31 = 1'b1;
  logic        enable = 1'b1;
  logic        clear = 1'b0;
  logic        lock;
  logic [47:0] bits;
  logic [31:0] errors;

  logic [63:0] reference [4];
  logic [30:0] state;
  int          order;
  int          flips [$];
  int          position;
  int          cases = 0;
  int          failures = 0;
  int          seed = 11;

  prbs_check dut (.*);

  always #1.6 clk = !clk;

  // generator as in welsor/prbs.py, the new bit is the output
  function automatic bit next_bit();
    bit fresh;
    fresh = order == 31 ? state[30] ^ state[27] : state[6] ^ state[5];
    state = {state[29:0], fresh};
    return fresh;
  endfunction

  task automatic restart(input int new_order, input bit checker31);
    order = new_order;
    state = '1;
    prbs31 = checker31;
    flips.delete();
    position = 0;
    @(negedge clk);
    reset_n = 1'b0;
    @(negedge clk);
    reset_n = 1'b1;
  endtask

  task automatic send(input logic [63:0] value);
    @(negedge clk);
    word = value;
    word_valid = 1'b1;
    @(negedge clk);
    word_valid = 1'b0;
  endtask

  // words of the sequence from bit SKIP on, with the listed bits inverted
  task automatic send_sequence(input int count);
    logic [63:0] value;
    if (position == 0) repeat (SKIP) void'(next_bit());
    for (int w = 0; w < count; w++) begin
      for (int k = 0; k < 64; k++) begin
        value[k] = next_bit();
        if (flips.size() != 0) foreach (flips[i]) if (flips[i] == position) value[k] = !value[k];
        position++;
      end
      send(value);
    end
    repeat (4) @(negedge clk);
  endtask

  task automatic expect_count(input string name, input int expected_errors, input longint expected_bits,
                              input bit expected_lock);
    bit pass;
    pass = errors == expected_errors && bits == expected_bits && lock == expected_lock;
    cases++;
    if (!pass) failures++;
    $display("%-28s errors %0d (%0d), bits %0d (%0d), lock %0d (%0d)  %s", name, errors, expected_errors,
             bits, expected_bits, lock, expected_lock, pass ? "pass" : "MISS");
  endtask

  initial begin
    // generator against the reference bits
    $readmemb("tests/cases/prbs7.bits", reference);
    restart(7, 1'b0);
    for (int w = 0; w < 4; w++)
      for (int k = 0; k < 64; k++)
        if (next_bit() !== reference[w][k]) $fatal(1, "PRBS-7 generator differs from the reference at bit %0d", 64 * w + k);
    $readmemb("tests/cases/prbs31.bits", reference);
    restart(31, 1'b1);
    for (int w = 0; w < 4; w++)
      for (int k = 0; k < 64; k++)
        if (next_bit() !== reference[w][k]) $fatal(1, "PRBS-31 generator differs from the reference at bit %0d", 64 * w + k);

    // clean sequences lock on the third word and count every word after it
    restart(31, 1'b1);
    send_sequence(WORDS);
    expect_count("prbs31 clean", 0, 64 * (WORDS - 3), 1'b1);

    restart(7, 1'b0);
    send_sequence(WORDS);
    expect_count("prbs7 clean", 0, 64 * (WORDS - 3), 1'b1);

    // a single error is counted three times, once as itself and once at each tap
    restart(31, 1'b1);
    for (int i = 0; i < 20; i++) flips.push_back(5000 + 3001 * i);
    flips.push_back(64 * 200 + 63);
    send_sequence(WORDS);
    expect_count("prbs31 21 single errors", 3 * 21, 64 * (WORDS - 3), 1'b1);

    restart(7, 1'b0);
    for (int i = 0; i < 20; i++) flips.push_back(5000 + 3001 * i);
    flips.push_back(64 * 200 + 63);
    send_sequence(WORDS);
    expect_count("prbs7 21 single errors", 3 * 21, 64 * (WORDS - 3), 1'b1);

    // errors one tap apart cancel once
    restart(7, 1'b0);
    flips.push_back(7000);
    flips.push_back(7006);
    send_sequence(WORDS);
    expect_count("prbs7 errors 6 apart", 4, 64 * (WORDS - 3), 1'b1);

    restart(31, 1'b1);
    flips.push_back(7000);
    flips.push_back(7028);
    send_sequence(WORDS);
    expect_count("prbs31 errors 28 apart", 4, 64 * (WORDS - 3), 1'b1);

    restart(31, 1'b1);
    flips.push_back(9000);
    flips.push_back(9001);
    send_sequence(WORDS);
    expect_count("prbs31 adjacent errors", 6, 64 * (WORDS - 3), 1'b1);

    // inputs that must not lock
    restart(31, 1'b1);
    for (int w = 0; w < WORDS; w++) send('0);
    repeat (4) @(negedge clk);
    expect_count("prbs31 all zero", 0, 0, 1'b0);

    restart(7, 1'b0);
    for (int w = 0; w < WORDS; w++) send('0);
    repeat (4) @(negedge clk);
    expect_count("prbs7 all zero", 0, 0, 1'b0);

    restart(7, 1'b1);
    send_sequence(WORDS);
    expect_count("prbs7 into the prbs31 checker", 0, 0, 1'b0);

    restart(31, 1'b0);
    send_sequence(WORDS);
    expect_count("prbs31 into the prbs7 checker", 0, 0, 1'b0);

    // random words drop the lock
    restart(31, 1'b1);
    send_sequence(100);
    enable = 1'b0;
    for (int w = 0; w < 20; w++) send({$random(seed), $random(seed)});
    repeat (4) @(negedge clk);
    enable = 1'b1;
    expect_count("prbs31 then random words", 0, 64 * (100 - 3), 1'b0);

    // clear
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    expect_count("clear", 0, 0, 1'b0);

    $display("prbs_cases = %0d", cases);
    $display("prbs_failures = %0d", failures);
    if (failures != 0) $fatal(1, "prbs test failed");
    $finish;
  end

endmodule
