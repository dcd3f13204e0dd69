`timescale 1ns / 1ps

module offset_cal_test;

  localparam real TRIM_STEP = 1.3;
  localparam int BUDGET = 7813;

  logic            clk = 1'b0;
  logic            reset_n = 1'b0;
  logic            start = 1'b0;
  logic [63:0]     word = '0;
  logic            word_valid = 1'b0;
  logic            error_sample = 1'b0;
  logic            sample_valid = 1'b0;
  logic            settled;
  logic [4:0][5:0] trim;
  logic            busy;
  logic            done;
  logic [4:0]      failed;
  logic [2:0]      slicer;

  logic [4:0][5:0] applied = '0;
  real             offset [5];
  int              expected [5];
  bit              previous = 1'b0;
  bit              half = 1'b0;
  int              cycles;
  int              forcing_errors;
  int              cases = 0;
  int              failures = 0;

  offset_cal dut (.*);

  always #1.6 clk = !clk;

  // a slicer decides one when its trip point (offset plus trim) lies below the shorted input
  function automatic bit decide(input int index);
    return offset[index] + TRIM_STEP * $signed(applied[index]) < 0.0;
  endfunction

  // the code bank moves every code one step a clock
  assign settled = applied == trim;

  always @(posedge clk) begin
    for (int k = 0; k < 5; k++)
      if ($signed(applied[k]) < $signed(trim[k])) applied[k] <= applied[k] + 6'd1;
      else if ($signed(applied[k]) > $signed(trim[k])) applied[k] <= applied[k] - 6'd1;
  end

  // unrolled quad: each mux takes the other phase's last decision as its select
  always @(negedge clk) begin
    half = !half;
    word_valid = half;
    sample_valid = !half;
    if (half) begin
      for (int k = 0; k < 64; k++) begin
        if (k % 2 == 0) word[k] = previous ? decide(0) : decide(1);
        else word[k] = previous ? decide(2) : decide(3);
        previous = word[k];
      end
    end else error_sample = decide(4);
  end

  // the other phase is forced to one decision by full-scale trim
  always @(posedge clk) begin
    if (busy && settled) begin
      case (slicer)
        3'd0: if (trim[2] != 6'h21 || trim[3] != 6'h21) forcing_errors++;
        3'd1: if (trim[2] != 6'h1f || trim[3] != 6'h1f) forcing_errors++;
        3'd2: if (trim[0] != 6'h21 || trim[1] != 6'h21) forcing_errors++;
        3'd3: if (trim[0] != 6'h1f || trim[1] != 6'h1f) forcing_errors++;
        default: ;
      endcase
    end
  end

  task automatic calibrate(input string name, input real e1, input real e0, input real o1, input real o0,
                           input real er, input logic [4:0] expected_failed, input logic [4:0] known);
    bit pass;
    offset = '{e1, e0, o1, o0, er};
    forcing_errors = 0;
    @(negedge clk);
    reset_n = 1'b0;
    applied = '0;
    @(negedge clk);
    reset_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles <= BUDGET) begin
      @(posedge clk);
      cycles++;
    end
    pass = done && cycles <= BUDGET && failed == expected_failed && forcing_errors == 0;
    for (int k = 0; k < 5; k++)
      if (known[k] && $signed(trim[k]) != expected[k]) pass = 0;
    cases++;
    if (!pass) failures++;
    $display("%-24s codes %0d %0d %0d %0d %0d, failed %b (%b), %0d cycles, forcing errors %0d  %s", name,
             $signed(trim[0]), $signed(trim[1]), $signed(trim[2]), $signed(trim[3]), $signed(trim[4]),
             failed, expected_failed, cycles, forcing_errors, pass ? "pass" : "MISS");
  endtask

  initial begin
    // the search stops at the first code past the trip point
    expected = '{-10, 6, -16, 24, -4};
    calibrate("offsets within range", 12.0, -7.0, 20.0, -30.0, 5.0, 5'b00000, 5'b11111);
    expected = '{3, -26, 9, -1, 30};
    calibrate("offsets of other signs", -3.0, 33.0, -11.0, 1.0, -38.0, 5'b00000, 5'b11111);

    // a trip point beyond the trim range ends at the rail with its flag
    expected = '{-10, -31, 0, 0, -4};
    calibrate("e0 beyond the range", 12.0, 60.0, 20.0, -30.0, 5.0, 5'b00010, 5'b10011);
    expected = '{-10, 6, -16, 24, 31};
    calibrate("er beyond the range", 12.0, -7.0, 20.0, -30.0, -45.0, 5'b10000, 5'b11111);
    // forcing fails too when every trip point is out of range, so only the error slicer's code is known
    expected = '{0, 0, 0, 0, -31};
    calibrate("every slicer beyond", 70.0, -70.0, 70.0, -70.0, 70.0, 5'b11111, 5'b10000);

    $display("offset_cases = %0d", cases);
    $display("offset_failures = %0d", failures);
    if (failures != 0) $fatal(1, "offset calibration test failed");
    $finish;
  end

endmodule
