`timescale 1ns / 1ps

module align_test;

  logic            clk = 1'b0;
  logic            reset_n = 1'b0;
  logic            start = 1'b0;
  logic [127:0]    window = '0;
  logic            error_sample = 1'b0;
  logic            sample_valid = 1'b0;
  logic [1:0]      position;
  logic            done;
  logic            found;
  logic [6:0]      lag;
  logic [3:0]      code_found;
  logic [3:0][6:0] code_lag;

  int              seed = 5;
  logic [30:0]     state = '1;
  int              value;
  int              true_lag [4];
  int              flips [4];
  int              since_change = 0;
  logic [1:0]      last_position = 2'd0;
  bit              half = 1'b0;
  int              cases = 0;
  int              failures = 0;

  align dut (.*);

  always #1.6 clk = !clk;

  // a PRBS-31 history that moves by a word a sample, and an error slicer that repeats the bit at the
  // true lag of the position code; a negative lag gives a random error, and the first measured
  // samples of a code can be inverted
  always @(negedge clk) begin
    half = !half;
    sample_valid = half;
    if (position != last_position) since_change = 0;
    last_position = position;
    if (half) begin
      for (int k = 0; k < 64; k++) begin
        state = {state[29:0], state[30] ^ state[27]};
        window = {window[126:0], state[0]};
      end
      value = $random(seed);
      if (true_lag[position] < 0) error_sample = value[31];
      else error_sample = window[true_lag[position]];
      if (since_change >= 6 && since_change < 6 + flips[position]) error_sample = !error_sample;
      since_change++;
    end
  end

  task automatic run(input string name, input logic expected_found, input logic [1:0] expected_position,
                     input int expected_lag, input logic [3:0] expected_codes);
    bit pass;
    int cycles;
    @(negedge clk);
    reset_n = 1'b0;
    @(negedge clk);
    reset_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    since_change = -1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < 1563) begin
      @(negedge clk);
      cycles++;
    end
    pass = done && found == expected_found && code_found == expected_codes;
    if (expected_found && (position != expected_position || lag != expected_lag)) pass = 0;
    for (int p = 0; p < 4; p++)
      if (expected_codes[p] && code_lag[p] != true_lag[p]) pass = 0;
    cases++;
    if (!pass) failures++;
    $display("%-28s found %0d (%0d), position %0d, lag %0d, codes %b (%b), lags %0d %0d %0d %0d, %0d cycles  %s",
             name, found, expected_found, position, lag, code_found, expected_codes,
             code_lag[0], code_lag[1], code_lag[2], code_lag[3], cycles, pass ? "pass" : "MISS");
  endtask

  initial begin
    flips = '{0, 0, 0, 0};
    true_lag = '{40, 38, 36, 34};
    run("every code", 1'b1, 2'd0, 40, 4'b1111);

    true_lag = '{-1, -1, 117, 115};
    run("first two codes random", 1'b1, 2'd2, 117, 4'b1100);

    true_lag = '{-1, -1, -1, -1};
    run("every code random", 1'b0, 2'd0, 0, 4'b0000);

    true_lag = '{0, 127, 64, 63};
    flips = '{2, 3, 4, 6};
    run("2, 3, 4 and 6 mismatches", 1'b1, 2'd0, 0, 4'b0011);

    $display("align_cases = %0d", cases);
    $display("align_failures = %0d", failures);
    if (failures != 0) $fatal(1, "align test failed");
    $finish;
  end

endmodule
