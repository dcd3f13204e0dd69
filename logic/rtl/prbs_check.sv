module prbs_check #(
  parameter int LOCK_WORDS = 2,
  parameter int UNLOCK_ERRORS = 16
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [63:0] word,
  input  logic        word_valid,
  input  logic        prbs31,
  input  logic        enable,
  input  logic        clear,
  output logic        lock,
  output logic [47:0] bits,
  output logic [31:0] errors
);

  localparam int CLEAN_WIDTH = $clog2(LOCK_WORDS + 1);

  logic [94:0]            stream;
  logic [30:0]            previous;
  logic [63:0]            predicted;
  logic [63:0]            mismatch;
  logic                   checked;
  logic                   empty;
  logic [6:0]             count;
  logic                   counted;
  logic                   counted_empty;
  logic [CLEAN_WIDTH-1:0] clean;
  logic [32:0]            error_sum;

  // each bit against the recurrence of the 31 bits before it, across the word boundary
  assign stream = {word, previous};

  always_comb begin
    for (int k = 0; k < 64; k++)
      predicted[k] = prbs31 ? stream[k + 31 - 28] ^ stream[k]
                            : stream[k + 31 - 6] ^ stream[k + 31 - 7];
  end

  assign error_sum = {1'b0, errors} + 33'(count);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      previous <= '0;
      mismatch <= '0;
      checked <= 1'b0;
      empty <= 1'b0;
      count <= '0;
      counted <= 1'b0;
      counted_empty <= 1'b0;
      clean <= '0;
      lock <= 1'b0;
      bits <= '0;
      errors <= '0;
    end else begin
      // compare
      checked <= word_valid;
      if (word_valid) begin
        previous <= word[63:33];
        mismatch <= word ^ predicted;
        empty <= word == '0;
      end

      // count
      counted <= checked;
      if (checked) begin
        count <= 7'($countones(mismatch));
        counted_empty <= empty;
      end

      // an all-zero word satisfies the recurrence, so it never counts as clean
      if (counted) begin
        if (lock) begin
          if (count >= 7'(UNLOCK_ERRORS) || counted_empty) begin
            lock <= 1'b0;
            clean <= '0;
          end
        end else if (count == '0 && !counted_empty) begin
          if (clean == CLEAN_WIDTH'(LOCK_WORDS - 1)) lock <= 1'b1;
          else clean <= clean + 1'b1;
        end else clean <= '0;
      end

      if (clear) begin
        bits <= '0;
        errors <= '0;
      end else if (counted && lock && enable) begin
        if (bits <= ~48'd64) bits <= bits + 48'd64;
        else bits <= '1;
        errors <= error_sum[32] ? '1 : error_sum[31:0];
      end
    end
  end

endmodule
