module sequencer
  import welsor_pkg::*;
#(
  parameter int START_TIMEOUT = 62500,
  parameter int CALIBRATE_TIMEOUT = 7813,
  parameter int ALIGN_TIMEOUT = 1563,
  parameter int ADAPT_TIMEOUT = 46875,
  parameter int TRACK_TIMEOUT = 4096
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       data_present,
  input  logic       calibrate_done,
  input  logic       trim_failed,
  input  logic       align_done,
  input  logic       align_found,
  input  logic       adapt_settled,
  input  logic       lms_update,
  output logic [2:0] state,
  output logic [2:0] failure_code,
  output logic       failure,
  output logic       calibrate_start,
  output logic       align_start,
  output logic       adapt_start,
  output logic       adapted
);

  localparam int FIRST = START_TIMEOUT > CALIBRATE_TIMEOUT ? START_TIMEOUT : CALIBRATE_TIMEOUT;
  localparam int LATER = ALIGN_TIMEOUT > ADAPT_TIMEOUT ? ALIGN_TIMEOUT : ADAPT_TIMEOUT;
  localparam int LAST = LATER > TRACK_TIMEOUT ? LATER : TRACK_TIMEOUT;
  localparam int LONGEST = FIRST > LAST ? FIRST : LAST;
  localparam int WIDTH = $clog2(LONGEST + 1);

  logic [WIDTH-1:0] elapsed;
  logic [WIDTH-1:0] limit;
  logic             expired;
  logic [2:0]       next_state;
  logic [2:0]       next_code;

  always_comb begin
    case (state)
      STATE_RESET: limit = WIDTH'(START_TIMEOUT);
      STATE_CALIBRATE: limit = WIDTH'(CALIBRATE_TIMEOUT);
      STATE_ALIGN: limit = WIDTH'(ALIGN_TIMEOUT);
      STATE_ADAPT: limit = WIDTH'(ADAPT_TIMEOUT);
      default: limit = WIDTH'(TRACK_TIMEOUT);
    endcase
  end

  assign expired = elapsed >= limit;

  always_comb begin
    next_state = state;
    next_code = failure_code;

    case (state)
      STATE_RESET:
        if (expired) next_code = FAIL_START;

      STATE_CALIBRATE:
        if (calibrate_done) begin
          if (trim_failed) next_code = FAIL_TRIM_RANGE;
          else next_state = STATE_WAIT;
        end else if (expired) next_code = FAIL_CALIBRATE_TIMEOUT;

      STATE_WAIT:
        if (data_present) next_state = STATE_ALIGN;

      STATE_ALIGN:
        if (align_done) begin
          if (align_found) next_state = STATE_ADAPT;
          else next_code = FAIL_NO_POSITION;
        end else if (expired) next_code = FAIL_ALIGN_TIMEOUT;

      STATE_ADAPT:
        if (adapt_settled) next_state = STATE_TRACK;
        else if (expired) next_code = FAIL_ADAPT_TIMEOUT;

      STATE_TRACK:
        if (expired && !lms_update) next_code = FAIL_TRACK_TIMEOUT;

      default: ;
    endcase

    if (next_code != failure_code) next_state = STATE_FAIL;

    if (start) begin
      next_state = STATE_CALIBRATE;
      next_code = FAIL_NONE;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= STATE_RESET;
      failure_code <= FAIL_NONE;
      elapsed <= '0;
      calibrate_start <= 1'b0;
      align_start <= 1'b0;
      adapt_start <= 1'b0;
      adapted <= 1'b0;
    end else begin
      state <= next_state;
      failure_code <= next_code;

      // the track time-out counts from the last lms update
      if (next_state != state || start || (state == STATE_TRACK && lms_update)) elapsed <= '0;
      else if (!expired) elapsed <= elapsed + 1'b1;

      calibrate_start <= start;
      align_start <= state == STATE_WAIT && next_state == STATE_ALIGN;
      adapt_start <= state == STATE_ALIGN && next_state == STATE_ADAPT;
      // adapted codes are used from the cycle after the lms has loaded its start values
      if (start) adapted <= 1'b0;
      else if (adapt_start) adapted <= 1'b1;
    end
  end

  assign failure = failure_code != FAIL_NONE;

endmodule
