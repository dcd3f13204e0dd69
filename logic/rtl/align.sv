module align #(
  parameter int SETTLE_SAMPLES = 6,
  parameter int ALIGN_WORDS = 32,
  parameter int ALIGN_MISMATCHES = 3
) (
  input  logic            clk,
  input  logic            reset_n,
  input  logic            start,
  input  logic [127:0]    window,
  input  logic            error_sample,
  input  logic            sample_valid,
  output logic [1:0]      position,
  output logic            done,
  output logic            found,
  output logic [6:0]      lag,
  output logic [3:0]      code_found,
  output logic [3:0][6:0] code_lag
);

  localparam int SAMPLE_WIDTH = $clog2(ALIGN_WORDS + SETTLE_SAMPLES + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} step_t;

  step_t                   step;
  logic [SAMPLE_WIDTH-1:0] samples;
  logic [127:0][2:0]       mismatches;
  logic [127:0]            good;
  logic                    unique_lag;
  logic [6:0]              first_good;
  logic                    any_found;
  logic [1:0]              chosen;

  // a lag matches when the error slicer, at zero threshold, agreed with that bit nearly every word
  always_comb begin
    first_good = '0;
    for (int l = 127; l >= 0; l--) begin
      good[l] = mismatches[l] <= 3'(ALIGN_MISMATCHES);
      if (good[l]) first_good = 7'(l);
    end
  end

  assign unique_lag = $countones(good) == 1;

  // the first position code that found its bit is used
  always_comb begin
    any_found = 1'b0;
    chosen = 2'd0;
    for (int p = 3; p >= 0; p--) begin
      if (p == 3 ? unique_lag : code_found[p]) begin
        any_found = 1'b1;
        chosen = 2'(p);
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step <= IDLE;
      samples <= '0;
      mismatches <= '0;
      position <= 2'd0;
      done <= 1'b0;
      found <= 1'b0;
      lag <= '0;
      code_found <= '0;
      code_lag <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        step <= SETTLE;
        samples <= '0;
        position <= 2'd0;
        found <= 1'b0;
        code_found <= '0;
        code_lag <= '0;
      end else begin
        case (step)
          // samples still in flight were fired at the previous position
          SETTLE:
            if (sample_valid) begin
              if (samples == SAMPLE_WIDTH'(SETTLE_SAMPLES - 1)) begin
                step <= MEASURE;
                samples <= '0;
                mismatches <= '0;
              end else samples <= samples + 1'b1;
            end

          MEASURE:
            if (sample_valid) begin
              for (int l = 0; l < 128; l++)
                if (window[l] != error_sample && mismatches[l] != 3'd7)
                  mismatches[l] <= mismatches[l] + 3'd1;
              if (samples == SAMPLE_WIDTH'(ALIGN_WORDS - 1)) step <= DECIDE;
              else samples <= samples + 1'b1;
            end

          DECIDE: begin
            samples <= '0;
            code_found[position] <= unique_lag;
            code_lag[position] <= first_good;
            if (position == 2'd3) begin
              step <= IDLE;
              done <= 1'b1;
              found <= any_found;
              position <= chosen;
              lag <= chosen == 2'd3 ? first_good : code_lag[chosen];
            end else begin
              step <= SETTLE;
              position <= position + 2'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
