`timescale 1ns / 1ps

module sequencer_test;

  // unequal time-outs, so that a swapped limit shows
  localparam int START = 50;
  localparam int CALIBRATE = 60;
  localparam int ALIGN = 70;
  localparam int ADAPT = 80;
  localparam int TRACK = 90;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       start = 1'b0;
  logic       data_present = 1'b0;
  logic       calibrate_done = 1'b0;
  logic       trim_failed = 1'b0;
  logic       align_done = 1'b0;
  logic       align_found = 1'b0;
  logic       adapt_settled = 1'b0;
  logic       lms_update = 1'b0;
  logic [2:0] state;
  logic [2:0] failure_code;
  logic       failure;
  logic       calibrate_start;
  logic       align_start;
  logic       adapt_start;
  logic       adapted;

  int         cases = 0;
  int         failures = 0;

  sequencer #(
    .START_TIMEOUT(START),
    .CALIBRATE_TIMEOUT(CALIBRATE),
    .ALIGN_TIMEOUT(ALIGN),
    .ADAPT_TIMEOUT(ADAPT),
    .TRACK_TIMEOUT(TRACK)
  ) dut (.*);

  always #1.6 clk = !clk;

  task automatic restart();
    @(negedge clk);
    reset_n = 1'b0;
    {start, data_present, calibrate_done, trim_failed, align_done, align_found, adapt_settled, lms_update} = '0;
    @(negedge clk);
    reset_n = 1'b1;
  endtask

  // one-cycle input pulses
  typedef enum {START_PULSE, PRESENT, CALIBRATED, ALIGNED, SETTLED, UPDATE} pulse_t;

  task automatic pulse(input pulse_t which);
    case (which)
      START_PULSE: start = 1'b1;
      PRESENT: data_present = 1'b1;
      CALIBRATED: calibrate_done = 1'b1;
      ALIGNED: align_done = 1'b1;
      SETTLED: adapt_settled = 1'b1;
      UPDATE: lms_update = 1'b1;
    endcase
    @(negedge clk);
    {start, data_present, calibrate_done, align_done, adapt_settled, lms_update} = '0;
  endtask

  // cycles until the state leaves its value, at most a bound
  task automatic stay(output int cycles, input int bound);
    logic [2:0] entered;
    entered = state;
    cycles = 0;
    while (state == entered && cycles < bound) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic expect_state(input string name, input logic [2:0] expected_state, input logic [2:0] expected_code,
                              input int cycles, input int expected_cycles);
    bit pass;
    pass = state == expected_state && failure_code == expected_code && failure == (expected_code != 3'd0)
           && cycles == expected_cycles;
    cases++;
    if (!pass) failures++;
    $display("%-30s state %0d (%0d), code %0d (%0d), after %0d cycles (%0d)  %s", name, state, expected_state,
             failure_code, expected_code, cycles, expected_cycles, pass ? "pass" : "MISS");
  endtask

  initial begin
    int cycles;

    // every state but the wait ends in its own failure code after its own count
    restart();
    stay(cycles, 1000);
    expect_state("no start", 3'd6, 3'd1, cycles, START + 1);

    restart();
    pulse(START_PULSE);
    stay(cycles, 1000);
    expect_state("calibration never done", 3'd6, 3'd2, cycles, CALIBRATE + 1);

    restart();
    pulse(START_PULSE);
    repeat (10) @(negedge clk);
    trim_failed = 1'b1;
    pulse(CALIBRATED);
    expect_state("trim at the end of range", 3'd6, 3'd3, 0, 0);

    restart();
    pulse(START_PULSE);
    pulse(CALIBRATED);
    stay(cycles, 1000);
    expect_state("wait never times out", 3'd2, 3'd0, cycles, 1000);
    pulse(PRESENT);
    stay(cycles, 1000);
    expect_state("align never done", 3'd6, 3'd4, cycles, ALIGN + 1);

    restart();
    pulse(START_PULSE);
    pulse(CALIBRATED);
    pulse(PRESENT);
    pulse(ALIGNED);
    expect_state("no position found", 3'd6, 3'd5, 0, 0);

    restart();
    pulse(START_PULSE);
    pulse(CALIBRATED);
    pulse(PRESENT);
    align_found = 1'b1;
    pulse(ALIGNED);
    stay(cycles, 1000);
    expect_state("adaptation never settles", 3'd6, 3'd6, cycles, ADAPT + 1);

    // tracking fails only after a whole time-out without an update
    restart();
    pulse(START_PULSE);
    pulse(CALIBRATED);
    pulse(PRESENT);
    align_found = 1'b1;
    pulse(ALIGNED);
    pulse(SETTLED);
    repeat (TRACK - 10) @(negedge clk);
    pulse(UPDATE);
    stay(cycles, 1000);
    expect_state("tracking without updates", 3'd6, 3'd7, cycles, TRACK + 1);

    // a new start leaves the failed state
    pulse(START_PULSE);
    expect_state("start after a failure", 3'd1, 3'd0, 0, 0);

    $display("sequencer_cases = %0d", cases);
    $display("sequencer_failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer test failed");
    $finish;
  end

endmodule
