`timescale 1ns / 1ps

module lms_test;

  logic         clk = 1'b0;
  logic         reset_n = 1'b0;
  logic         start = 1'b0;
  logic         run = 1'b0;
  logic         tracking = 1'b0;
  logic         hold = 1'b0;
  logic [3:0]   ctle_start = 4'd4;
  logic [4:0]   level_start = 5'd10;
  logic [6:0]   lag = '0;
  logic [135:0] window = '0;
  logic         error_sample = 1'b1;
  logic         sample_valid = 1'b0;
  logic [5:0]   threshold_code;
  logic [5:0]   h1;
  logic [5:0]   h2;
  logic [5:0]   h3;
  logic [5:0]   level_one;
  logic [5:0]   level_zero;
  logic [5:0]   threshold;
  logic [3:0]   ctle;
  logic         settled;
  logic         update;
  logic [5:0]   geared_threshold;
  logic [5:0]   geared_h1;
  logic [5:0]   geared_h2;
  logic [5:0]   geared_h3;
  logic [5:0]   geared_one;
  logic [5:0]   geared_zero;
  logic [3:0]   geared_ctle;
  logic         geared_settled;
  logic         geared_update;

  int           seed = 3;
  int           value;
  bit           half = 1'b0;
  int           updates = 0;
  int           cases = 0;
  int           failures = 0;

  lms #(
    .SETTLE_SAMPLES(1),
    .PHASE_SAMPLES(4),
    .CTLE_PAIRS(1),
    .TRACK_FRACTION_BITS(4),
    .TRACK_GEARS(0)
  ) dut (.*);

  // the same votes with steps of 4/16 and 2/16 lsb for two pairs each before 1/16
  lms #(
    .SETTLE_SAMPLES(1),
    .PHASE_SAMPLES(4),
    .CTLE_PAIRS(1),
    .TRACK_FRACTION_BITS(4),
    .TRACK_GEARS(2),
    .GEAR_PAIRS(2)
  ) geared (
    .clk, .reset_n, .start, .run, .tracking, .hold, .ctle_start, .level_start, .lag, .window, .error_sample,
    .sample_valid, .threshold_code(geared_threshold), .h1(geared_h1), .h2(geared_h2), .h3(geared_h3),
    .level_one(geared_one), .level_zero(geared_zero), .threshold(geared_threshold), .ctle(geared_ctle),
    .settled(geared_settled), .update(geared_update)
  );

  assign threshold_code = threshold;

  always #1.6 clk = !clk;

  // the error is always one over d[n] one, d[n-2] one, d[n-3] zero and d[n-4] one, so every vote
  // raises the levels, h2 and the ctle and lowers h3; d[n-1] is random and picks the phase
  always @(negedge clk) begin
    half = !half;
    sample_valid = half;
    if (half) begin
      value = $random(seed);
      window[4:0] = {1'b1, 1'b0, 1'b1, value[0], 1'b1};
    end
    if (update) updates++;
  end

  task automatic restart(input logic track, input logic [4:0] level);
    @(negedge clk);
    reset_n = 1'b0;
    run = 1'b0;
    @(negedge clk);
    reset_n = 1'b1;
    level_start = level;
    tracking = track;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    run = 1'b1;
    updates = 0;
  endtask

  task automatic pairs(input int count);
    int cycles = 0;
    while (updates < 2 * count && cycles < 100000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic expect_codes(input string name, input int one, input int zero, input int tap2, input int tap3,
                              input int ctle_code);
    bit pass;
    pass = $signed(level_one) == one && $signed(level_zero) == zero && $signed(h2) == tap2 &&
           $signed(h3) == tap3 && ctle == ctle_code;
    cases++;
    if (!pass) failures++;
    $display("%-34s levels %0d %0d (%0d %0d), h2 %0d (%0d), h3 %0d (%0d), ctle %0d (%0d)  %s", name,
             $signed(level_one), $signed(level_zero), one, zero, $signed(h2), tap2, $signed(h3), tap3, ctle,
             ctle_code, pass ? "pass" : "MISS");
  endtask

  task automatic expect_geared(input string name, input int one, input int zero, input int tap2, input int tap3);
    bit pass;
    pass = $signed(geared_one) == one && $signed(geared_zero) == zero && $signed(geared_h2) == tap2 &&
           $signed(geared_h3) == tap3 && geared_ctle == ctle;
    cases++;
    if (!pass) failures++;
    $display("%-34s levels %0d %0d (%0d %0d), h2 %0d (%0d), h3 %0d (%0d), ctle %0d (%0d)  %s", name,
             $signed(geared_one), $signed(geared_zero), one, zero, $signed(geared_h2), tap2, $signed(geared_h3), tap3,
             geared_ctle, ctle, pass ? "pass" : "MISS");
  endtask

  initial begin
    restart(1'b0, 5'd10);
    pairs(3);
    expect_codes("adapt, 3 pairs", 13, 13, 3, -3, 7);

    // in track a code moves after 8 votes up or 9 down from a whole code, because ties round up
    restart(1'b1, 5'd10);
    pairs(7);
    expect_codes("track, 7 pairs", 10, 10, 0, 0, 4);
    pairs(8);
    expect_codes("track, 8 pairs", 11, 11, 1, 0, 4);
    pairs(9);
    expect_codes("track, 9 pairs", 11, 11, 1, -1, 4);
    pairs(40);
    expect_codes("track, 40 pairs", 13, 13, 3, -2, 4);

    // with gears the fine sum runs 8, 12, 16, 18, 20, 21, ... sixteenths up and 8, 4, 0, -2, -4, -5, ... down
    restart(1'b1, 5'd10);
    pairs(2);
    expect_geared("gears, 2 pairs", 11, 11, 1, 0);
    pairs(4);
    expect_geared("gears, 4 pairs", 11, 11, 1, -1);
    pairs(40);
    expect_geared("gears, 40 pairs", 13, 13, 3, -3);

    restart(1'b1, 5'd31);
    pairs(40);
    expect_codes("track, 40 pairs from the top level", 31, 31, 3, -2, 4);
    // a step of 4/16 from 31 and 8/16 saturates at the top instead of wrapping
    expect_geared("gears, 40 pairs from the top level", 31, 31, 3, -3);

    restart(1'b0, 5'd31);
    pairs(3);
    expect_codes("adapt, 3 pairs from the top level", 31, 31, 3, -3, 7);

    $display("lms_cases = %0d", cases);
    $display("lms_failures = %0d", failures);
    if (failures != 0) $fatal(1, "lms test failed");
    $finish;
  end

endmodule
