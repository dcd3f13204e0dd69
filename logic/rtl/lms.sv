module lms
  import welsor_pkg::*;
#(
  parameter int SETTLE_SAMPLES = 3,
  parameter int PHASE_SAMPLES = 16,
  parameter int CTLE_PAIRS = 4,
  parameter int SETTLE_EVENTS = 4,
  parameter int TRACK_FRACTION_BITS = 6,
  // track starts at 2^TRACK_GEARS fine steps a vote and halves the step every GEAR_PAIRS phase pairs
  parameter int TRACK_GEARS = 4,
  parameter int GEAR_PAIRS = 32,
  // h1 threshold lsbs per error threshold lsb of level difference
  parameter int H1_NUMERATOR = 1,
  parameter int H1_DENOMINATOR = 1
) (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic              run,
  input  logic              tracking,
  input  logic              hold,
  input  logic [3:0]        ctle_start,
  input  logic [4:0]        level_start,
  input  logic [6:0]        lag,
  input  logic [135:0]      window,
  input  logic              error_sample,
  input  logic              sample_valid,
  input  logic [5:0]        threshold_code,
  output logic [5:0]        h1,
  output logic [5:0]        h2,
  output logic [5:0]        h3,
  output logic [5:0]        level_one,
  output logic [5:0]        level_zero,
  output logic [5:0]        threshold,
  output logic [3:0]        ctle,
  output logic              settled,
  output logic              update
);

  localparam int LOOPS = 5;
  localparam int LEVEL_ONE = 0;
  localparam int LEVEL_ZERO = 1;
  localparam int TAP2 = 2;
  localparam int TAP3 = 3;
  localparam int CTLE = 4;
  localparam int VOTE_WIDTH = $clog2(2 * PHASE_SAMPLES * CTLE_PAIRS + 1) + 1;
  localparam int COUNT_WIDTH = $clog2(PHASE_SAMPLES + SETTLE_SAMPLES + 1);
  localparam int PAIR_WIDTH = $clog2(CTLE_PAIRS + 1);
  localparam int EVENT_WIDTH = $clog2(SETTLE_EVENTS + 1);
  localparam int FINE_WIDTH = 6 + TRACK_FRACTION_BITS;
  localparam int GEAR_WIDTH = $clog2(TRACK_GEARS + 1) + 1;
  localparam int GEAR_COUNT_WIDTH = $clog2(GEAR_PAIRS + 1);
  localparam logic [TRACK_FRACTION_BITS-1:0] HALF = TRACK_FRACTION_BITS'(1) << (TRACK_FRACTION_BITS - 1);

  logic [LOOPS-1:0][5:0]             code;
  logic [LOOPS-1:0][TRACK_FRACTION_BITS-1:0] fraction;
  logic [LOOPS-1:0][VOTE_WIDTH-1:0]  vote;
  logic [LOOPS-1:0][VOTE_WIDTH-1:0]  tally;
  logic [LOOPS-1:0]                  agree;
  logic [LOOPS-1:0][FINE_WIDTH-1:0]  stepped;
  logic [LOOPS-1:0]                  moves;
  logic [LOOPS-1:0]                  rising;
  logic [LOOPS-1:0]                  turning;
  logic [LOOPS-1:0]                  moved;
  logic [LOOPS-1:0]                  last_up;
  logic [LOOPS-1:0][EVENT_WIDTH-1:0] events;
  logic [LOOPS-1:0]                  due;
  logic [GEAR_WIDTH-1:0]             gear;
  logic [GEAR_COUNT_WIDTH-1:0]       gear_pairs;

  logic                              phase_bit;
  logic [COUNT_WIDTH-1:0]            ready_count;
  logic                              ready;
  logic [COUNT_WIDTH-1:0]            accepted;
  logic [PAIR_WIDTH-1:0]             pairs;
  logic [4:0]                        bits;
  logic                              error_bit;
  logic                              sampled;
  logic                              accept;
  logic                              phase_end;
  logic                              ctle_end;
  logic signed [6:0]                 level_difference;
  logic signed [31:0]                h1_wanted;
  logic signed [5:0]                 h1_target;
  logic [TRACK_FRACTION_BITS-1:0]    h1_fraction;
  logic signed [FINE_WIDTH-1:0]      h1_fine;
  logic signed [FINE_WIDTH-1:0]      h1_fine_target;

  // the error threshold sits at the level of the previous bit under test
  assign threshold = phase_bit ? code[LEVEL_ONE] : code[LEVEL_ZERO];
  assign level_one = code[LEVEL_ONE];
  assign level_zero = code[LEVEL_ZERO];
  assign h2 = code[TAP2];
  assign h3 = code[TAP3];
  assign ctle = code[CTLE][3:0];

  // d[n] to d[n-4] of the sampled bit, registered with the error sample
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bits <= '0;
      error_bit <= 1'b0;
      sampled <= 1'b0;
    end else begin
      sampled <= sample_valid;
      if (sample_valid) begin
        error_bit <= error_sample;
        for (int k = 0; k < 5; k++) bits[k] <= window[8'(lag) + 8'(k)];
      end
    end
  end

  // only d[n] one with d[n-1] equal to the phase's bit passes the pattern filter
  assign ready = threshold_code == threshold && ready_count == COUNT_WIDTH'(SETTLE_SAMPLES);
  assign accept = run && !hold && ready && sampled && bits[0] && bits[1] == phase_bit;
  assign phase_end = accept && accepted == COUNT_WIDTH'(PHASE_SAMPLES - 1);
  assign ctle_end = phase_end && !phase_bit && pairs == PAIR_WIDTH'(CTLE_PAIRS - 1);

  // votes with the sample of this cycle
  assign agree[LEVEL_ONE] = error_bit;
  assign agree[LEVEL_ZERO] = error_bit;
  assign agree[TAP2] = error_bit == bits[2];
  assign agree[TAP3] = error_bit == bits[3];
  assign agree[CTLE] = error_bit == bits[4];

  for (genvar k = 0; k < LOOPS; k++) begin : count
    logic counts;
    assign counts = accept && (k != LEVEL_ONE || phase_bit) && (k != LEVEL_ZERO || !phase_bit);
    assign tally[k] = !counts ? vote[k] : agree[k] ? vote[k] + VOTE_WIDTH'(1) : vote[k] - VOTE_WIDTH'(1);
  end

  // h1 follows half the level difference, scaled to the threshold dacs
  assign level_difference = $signed(code[LEVEL_ONE]) - $signed(code[LEVEL_ZERO]);
  assign h1_wanted = 32'(level_difference) * H1_NUMERATOR / H1_DENOMINATOR;
  assign h1_target = h1_wanted > 31 ? CODE_MAX : h1_wanted < -31 ? CODE_MIN : 6'(h1_wanted);

  // in track h1 moves a fraction of an lsb toward the target, because the target carries the dither of both levels
  assign h1_fine = {h1, h1_fraction};
  assign h1_fine_target = {h1_target, HALF};

  // a loop settles by turning, by a tied vote or by pressing on a rail
  for (genvar k = 0; k < LOOPS; k++) begin : loop
    // the error threshold runs from 0 to 300 mV
    localparam logic signed [5:0] LOWEST = k == TAP2 || k == TAP3 ? CODE_MIN : 6'sd0;
    localparam logic signed [5:0] HIGHEST = k == CTLE ? 6'sd15 : CODE_MAX;
    localparam logic signed [FINE_WIDTH-1:0] FINE_LOWEST = {LOWEST, {TRACK_FRACTION_BITS{1'b0}}};
    localparam logic signed [FINE_WIDTH-1:0] FINE_HIGHEST = {HIGHEST, {TRACK_FRACTION_BITS{1'b1}}};
    localparam logic [FINE_WIDTH-1:0] COARSE_STEP = FINE_WIDTH'(1) << TRACK_FRACTION_BITS;
    logic signed [5:0] current;
    logic signed [FINE_WIDTH-1:0] fine;
    logic [FINE_WIDTH-1:0] step;
    logic signed [FINE_WIDTH:0] raised;
    logic signed [FINE_WIDTH:0] lowered;
    logic room;
    assign current = code[k];
    assign fine = {code[k], fraction[k]};
    assign rising[k] = !tally[k][VOTE_WIDTH-1];

    // in track a vote moves a fraction of an lsb, and the code is the rounded sum
    assign step = tracking ? FINE_WIDTH'(1) << gear : COARSE_STEP;
    assign room = tracking ? (rising[k] ? fine < FINE_HIGHEST : fine > FINE_LOWEST)
                           : (rising[k] ? current < HIGHEST : current > LOWEST);
    assign moves[k] = tally[k] != '0 && room;
    assign raised = $signed({fine[FINE_WIDTH-1], fine}) + $signed({1'b0, step});
    assign lowered = $signed({fine[FINE_WIDTH-1], fine}) - $signed({1'b0, step});
    assign stepped[k] = !moves[k] ? fine
                      : rising[k] ? (raised > (FINE_WIDTH + 1)'(FINE_HIGHEST) ? FINE_HIGHEST : raised[FINE_WIDTH-1:0])
                      : (lowered < (FINE_WIDTH + 1)'(FINE_LOWEST) ? FINE_LOWEST : lowered[FINE_WIDTH-1:0]);
    assign turning[k] = !moves[k] || moved[k] && rising[k] != last_up[k];
  end

  always_comb begin
    due = '0;
    if (phase_end) begin
      due[LEVEL_ONE] = phase_bit;
      due[LEVEL_ZERO] = !phase_bit;
      due[TAP2] = !phase_bit;
      due[TAP3] = !phase_bit;
      due[CTLE] = ctle_end && !tracking;
    end
  end

  always_comb begin
    settled = 1'b1;
    for (int k = 0; k < LOOPS; k++)
      if (events[k] < EVENT_WIDTH'(SETTLE_EVENTS)) settled = 1'b0;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code <= '0;
      fraction <= {LOOPS{HALF}};
      vote <= '0;
      moved <= '0;
      last_up <= '0;
      events <= '0;
      h1 <= '0;
      h1_fraction <= HALF;
      phase_bit <= 1'b1;
      ready_count <= '0;
      accepted <= '0;
      pairs <= '0;
      gear <= GEAR_WIDTH'(TRACK_GEARS);
      gear_pairs <= '0;
      update <= 1'b0;
    end else if (start) begin
      code[LEVEL_ONE] <= {1'b0, level_start};
      code[LEVEL_ZERO] <= {1'b0, level_start};
      code[TAP2] <= '0;
      code[TAP3] <= '0;
      code[CTLE] <= {2'b00, ctle_start};
      fraction <= {LOOPS{HALF}};
      vote <= '0;
      moved <= '0;
      last_up <= '0;
      events <= '0;
      h1 <= '0;
      h1_fraction <= HALF;
      phase_bit <= 1'b1;
      ready_count <= '0;
      accepted <= '0;
      pairs <= '0;
      gear <= GEAR_WIDTH'(TRACK_GEARS);
      gear_pairs <= '0;
      update <= 1'b0;
    end else begin
      update <= phase_end;

      // samples fired before a threshold or code change are skipped
      if (threshold_code != threshold || phase_end) ready_count <= '0;
      else if (sampled && ready_count != COUNT_WIDTH'(SETTLE_SAMPLES)) ready_count <= ready_count + 1'b1;

      if (accept) accepted <= phase_end ? '0 : accepted + 1'b1;
      vote <= tally;
      if (ctle_end) vote[CTLE] <= '0;

      if (phase_end) begin
        phase_bit <= !phase_bit;
        if (!phase_bit) begin
          pairs <= pairs == PAIR_WIDTH'(CTLE_PAIRS - 1) ? '0 : pairs + 1'b1;
          if (tracking && gear != '0) begin
            gear_pairs <= gear_pairs == GEAR_COUNT_WIDTH'(GEAR_PAIRS - 1) ? '0 : gear_pairs + 1'b1;
            if (gear_pairs == GEAR_COUNT_WIDTH'(GEAR_PAIRS - 1)) gear <= gear - 1'b1;
          end
          if (!tracking) h1 <= step_toward(h1, h1_target);
          else if (h1_fine < h1_fine_target) {h1, h1_fraction} <= h1_fine + FINE_WIDTH'(1);
          else if (h1_fine > h1_fine_target) {h1, h1_fraction} <= h1_fine - FINE_WIDTH'(1);
        end
      end

      for (int k = 0; k < LOOPS; k++) begin
        if (due[k]) begin
          {code[k], fraction[k]} <= stepped[k];
          vote[k] <= '0;
          if (moves[k]) begin
            moved[k] <= 1'b1;
            last_up[k] <= rising[k];
          end
          if (turning[k] && events[k] != EVENT_WIDTH'(SETTLE_EVENTS)) events[k] <= events[k] + 1'b1;
        end
      end
    end
  end

endmodule
