module offset_cal
  import welsor_pkg::*;
#(
  parameter int SETTLE_WORDS = 3,
  parameter int MAJORITY_WORDS = 16
) (
  input  logic                    clk,
  input  logic                    reset_n,
  input  logic                    start,
  input  logic [63:0]             word,
  input  logic                    word_valid,
  input  logic                    error_sample,
  input  logic                    sample_valid,
  input  logic                    settled,
  output logic [SLICERS-1:0][5:0] trim,
  output logic                    busy,
  output logic                    done,
  output logic [SLICERS-1:0]      failed,
  output logic [2:0]              slicer
);

  localparam int COUNT_WIDTH = $clog2(MAJORITY_WORDS * 32 + 1);
  localparam int WORD_WIDTH = $clog2(MAJORITY_WORDS + SETTLE_WORDS + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} step_t;

  step_t                   step;
  logic [SLICERS-1:0][5:0] result;
  logic [WORD_WIDTH-1:0]   words;
  logic [COUNT_WIDTH-1:0]  ones;
  logic                    first;
  logic                    first_one;
  logic                    one;
  logic                    up;
  logic                    flipped;
  logic                    at_end;
  logic                    tick;
  logic                    error_slicer;
  logic [5:0]              sample_ones;
  logic [31:0]             even_bits;
  logic [31:0]             odd_bits;
  logic signed [5:0]       code;

  // the error slicer gives one sample a word, the data slicers 32 each
  assign error_slicer = slicer == 3'(ER);
  assign tick = error_slicer ? sample_valid : word_valid;

  always_comb begin
    for (int k = 0; k < 32; k++) begin
      even_bits[k] = word[2 * k];
      odd_bits[k] = word[2 * k + 1];
    end
    case (slicer)
      3'(E1), 3'(E0): sample_ones = 6'($countones(even_bits));
      3'(O1), 3'(O0): sample_ones = 6'($countones(odd_bits));
      default: sample_ones = {5'd0, error_sample};
    endcase
  end

  // majority, a tie counts as zero
  assign one = error_slicer ? ones > COUNT_WIDTH'(MAJORITY_WORDS / 2)
                            : ones > COUNT_WIDTH'(MAJORITY_WORDS * 16);

  // a slicer that decides one has its trip point below zero, so the search raises its threshold
  assign code = $signed(result[slicer]);
  assign up = first ? one : first_one;
  assign flipped = !first && one != first_one;
  assign at_end = up ? code == CODE_MAX : code == CODE_MIN;

  // the other phase's slicers are held at one decision so that its mux select is fixed
  always_comb begin
    trim = result;
    if (busy) begin
      case (slicer)
        3'(E1): begin trim[O1] = CODE_MIN; trim[O0] = CODE_MIN; end
        3'(E0): begin trim[O1] = CODE_MAX; trim[O0] = CODE_MAX; end
        3'(O1): begin trim[E1] = CODE_MIN; trim[E0] = CODE_MIN; end
        3'(O0): begin trim[E1] = CODE_MAX; trim[E0] = CODE_MAX; end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step <= IDLE;
      slicer <= 3'd0;
      result <= '0;
      words <= '0;
      ones <= '0;
      first <= 1'b0;
      first_one <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        step <= SETTLE;
        slicer <= 3'd0;
        result <= '0;
        words <= '0;
        first <= 1'b1;
        busy <= 1'b1;
        failed <= '0;
      end else begin
        case (step)
          SETTLE:
            if (!settled) words <= '0;
            else if (tick) begin
              if (words == WORD_WIDTH'(SETTLE_WORDS - 1)) begin
                step <= MEASURE;
                words <= '0;
                ones <= '0;
              end else words <= words + 1'b1;
            end

          MEASURE:
            if (tick) begin
              ones <= ones + COUNT_WIDTH'(sample_ones);
              if (words == WORD_WIDTH'(MAJORITY_WORDS - 1)) step <= DECIDE;
              else words <= words + 1'b1;
            end

          DECIDE: begin
            words <= '0;
            first <= 1'b0;
            if (first) first_one <= one;

            if (flipped || at_end) begin
              if (!flipped) failed[slicer] <= 1'b1;
              if (error_slicer) begin
                step <= IDLE;
                busy <= 1'b0;
                done <= 1'b1;
              end else begin
                step <= SETTLE;
                slicer <= slicer + 1'b1;
                first <= 1'b1;
              end
            end else begin
              result[slicer] <= up ? code + 6'sd1 : code - 6'sd1;
              step <= SETTLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
