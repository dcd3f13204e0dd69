module welsor_logic
  import welsor_pkg::*;
#(
  parameter int ERROR_LATENCY = 4,
  parameter int SETTLE_WORDS = 3,
  parameter int MAJORITY_WORDS = 16,
  parameter int ALIGN_WORDS = 32,
  parameter int ALIGN_MISMATCHES = 3,
  parameter int PHASE_SAMPLES = 16,
  parameter int CTLE_PAIRS = 4,
  parameter int SETTLE_EVENTS = 4,
  parameter int TRACK_FRACTION_BITS = 6,
  parameter int TRACK_GEARS = 4,
  parameter int GEAR_PAIRS = 32,
  parameter int H1_NUMERATOR = 1,
  parameter int H1_DENOMINATOR = 1,
  parameter int START_TIMEOUT = 62500,
  parameter int CALIBRATE_TIMEOUT = 7813,
  parameter int ALIGN_TIMEOUT = 1563,
  parameter int ADAPT_TIMEOUT = 46875,
  parameter int TRACK_TIMEOUT = 4096,
  parameter int LOCK_WORDS = 2,
  parameter int UNLOCK_ERRORS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic        error,
  output logic        strobe,
  output logic [1:0]  position,
  output logic        short_input,
  output logic [3:0]  ctle_code,
  output logic [16:0] h2_lines,
  output logic [16:0] h3_lines,
  output logic [16:0] thr_e1_lines,
  output logic [16:0] thr_e0_lines,
  output logic [16:0] thr_o1_lines,
  output logic [16:0] thr_o0_lines,
  output logic [16:0] thr_er_lines,
  output logic [16:0] trim_e1_lines,
  output logic [16:0] trim_e0_lines,
  output logic [16:0] trim_o1_lines,
  output logic [16:0] trim_o0_lines,
  output logic [16:0] trim_er_lines,
  input  logic [7:0]  address,
  // the upper bits of the write bus are reserved in every register
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        write_enable,
  output logic [15:0] read_data,
  output logic [63:0] word,
  output logic        word_valid,
  output logic        failure
);

  // samples fired before a change of position or threshold are still in flight
  localparam int FLIGHT_SAMPLES = SETTLE_WORDS + (ERROR_LATENCY + 2) / 2;

  // registers
  localparam logic [7:0] ADDRESS_COMMAND = 8'h00;
  localparam logic [7:0] ADDRESS_CONTROL = 8'h01;
  localparam logic [7:0] ADDRESS_CTLE_START = 8'h02;
  localparam logic [7:0] ADDRESS_LEVEL_START = 8'h03;
  localparam logic [7:0] ADDRESS_STATE = 8'h10;
  localparam logic [7:0] ADDRESS_FAILURE = 8'h11;
  localparam logic [7:0] ADDRESS_CALIBRATION = 8'h12;
  localparam logic [7:0] ADDRESS_ALIGN = 8'h13;
  localparam logic [7:0] ADDRESS_ALIGN_CODE0 = 8'h14;
  localparam logic [7:0] ADDRESS_ALIGN_CODE1 = 8'h15;
  localparam logic [7:0] ADDRESS_ALIGN_CODE2 = 8'h16;
  localparam logic [7:0] ADDRESS_ALIGN_CODE3 = 8'h17;
  localparam logic [7:0] ADDRESS_PRBS = 8'h18;
  localparam logic [7:0] ADDRESS_BITS0 = 8'h19;
  localparam logic [7:0] ADDRESS_BITS1 = 8'h1a;
  localparam logic [7:0] ADDRESS_BITS2 = 8'h1b;
  localparam logic [7:0] ADDRESS_ERRORS0 = 8'h1c;
  localparam logic [7:0] ADDRESS_ERRORS1 = 8'h1d;
  localparam logic [7:0] ADDRESS_CTLE = 8'h20;
  localparam logic [7:0] ADDRESS_H1 = 8'h21;
  localparam logic [7:0] ADDRESS_LEVEL_ONE = 8'h22;
  localparam logic [7:0] ADDRESS_LEVEL_ZERO = 8'h23;
  localparam logic [7:0] ADDRESS_DACS = 8'h24;

  logic [1:0]              reset_sync;
  logic                    reset_n;

  logic                    freeze;
  logic                    prbs31;
  logic                    count_enable;
  logic [3:0]              ctle_start;
  logic [4:0]              level_start;
  logic                    start_command;
  logic                    present_command;
  logic                    clear_command;

  logic                    half;
  logic [31:0]             first_half;
  logic [135:0]            recent;
  logic [31:0]             newest;
  logic [ERROR_LATENCY-1:0] strobe_delay;
  logic                    error_sample;
  logic                    sample_valid;

  logic [2:0]              state;
  logic [2:0]              failure_code;
  logic                    calibrate_start;
  logic                    align_start;
  logic                    adapt_start;
  logic                    adapted;
  logic                    adapting;
  logic                    tracking;

  logic [SLICERS-1:0][5:0] cal_trim;
  logic                    cal_busy;
  logic                    cal_done;
  logic [SLICERS-1:0]      trim_failed;
  logic [2:0]              cal_slicer;

  logic                    align_done;
  logic                    align_found;
  logic [6:0]              lag;
  logic [3:0]              code_found;
  logic [3:0][6:0]         code_lag;

  logic [5:0]              h1;
  logic [5:0]              h2;
  logic [5:0]              h3;
  logic [5:0]              level_one;
  logic [5:0]              level_zero;
  logic [5:0]              threshold;
  logic [3:0]              ctle;
  logic                    adapt_settled;
  logic                    lms_update;
  logic                    lms_alive;

  logic                    lock;
  logic [47:0]             bits;
  logic [31:0]             errors;

  logic [DACS-1:0][5:0]    target;
  logic [DACS-1:0][5:0]    code;
  logic [DACS-1:0][16:0]   lines;
  logic [3:0]              ctle_target;
  logic                    settled;
  logic [7:0]              dac_index;

  // reset, released on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // register writes
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      freeze <= 1'b0;
      prbs31 <= 1'b1;
      count_enable <= 1'b1;
      ctle_start <= 4'd8;
      level_start <= 5'd16;
      start_command <= 1'b0;
      present_command <= 1'b0;
      clear_command <= 1'b0;
    end else begin
      start_command <= write_enable && address == ADDRESS_COMMAND && write_data[0];
      present_command <= write_enable && address == ADDRESS_COMMAND && write_data[1];
      clear_command <= write_enable && address == ADDRESS_COMMAND && write_data[2];
      if (write_enable) begin
        case (address)
          ADDRESS_CONTROL: begin
            freeze <= write_data[0];
            prbs31 <= write_data[1];
            count_enable <= write_data[2];
          end
          ADDRESS_CTLE_START: ctle_start <= write_data[3:0];
          ADDRESS_LEVEL_START: level_start <= write_data[4:0];
          default: ;
        endcase
      end
    end
  end

  // word assembly, data[0] earliest
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      half <= 1'b0;
      first_half <= '0;
      word <= '0;
      word_valid <= 1'b0;
    end else begin
      half <= !half;
      word_valid <= half;
      if (half) word <= {data, first_half};
      else first_half <= data;
    end
  end

  // bit history by age, recent[0] is the latest bit received
  always_comb begin
    for (int k = 0; k < 32; k++) newest[k] = data[31 - k];
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) recent <= '0;
    else recent <= {recent[103:0], newest};
  end

  // one error sample a word
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      strobe <= 1'b0;
      strobe_delay <= '0;
      error_sample <= 1'b0;
      sample_valid <= 1'b0;
    end else begin
      strobe <= !half;
      strobe_delay <= (strobe_delay << 1) | ERROR_LATENCY'(strobe);
      sample_valid <= strobe_delay[ERROR_LATENCY-1];
      if (strobe_delay[ERROR_LATENCY-1]) error_sample <= error;
    end
  end

  assign adapting = state == STATE_ADAPT;
  assign tracking = state == STATE_TRACK;

  // a host freeze stops the updates on purpose, so it holds off the tracking time-out
  assign lms_alive = lms_update || freeze;

  // adaptation ends only with the checker locked, because a silent far end still aligns on noise, and its taps
  // then run to the rail that feeds decisions back and make a data level of their own

  sequencer #(
    .START_TIMEOUT(START_TIMEOUT),
    .CALIBRATE_TIMEOUT(CALIBRATE_TIMEOUT),
    .ALIGN_TIMEOUT(ALIGN_TIMEOUT),
    .ADAPT_TIMEOUT(ADAPT_TIMEOUT),
    .TRACK_TIMEOUT(TRACK_TIMEOUT)
  ) sequencer (
    .clk(clk),
    .reset_n(reset_n),
    .start(start_command),
    .data_present(present_command),
    .calibrate_done(cal_done),
    .trim_failed(|trim_failed),
    .align_done(align_done),
    .align_found(align_found),
    .adapt_settled(adapt_settled && lock),
    .lms_update(lms_alive),
    .state(state),
    .failure_code(failure_code),
    .failure(failure),
    .calibrate_start(calibrate_start),
    .align_start(align_start),
    .adapt_start(adapt_start),
    .adapted(adapted)
  );

  offset_cal #(
    .SETTLE_WORDS(SETTLE_WORDS),
    .MAJORITY_WORDS(MAJORITY_WORDS)
  ) offset_cal (
    .clk(clk),
    .reset_n(reset_n),
    .start(calibrate_start),
    .word(word),
    .word_valid(word_valid),
    .error_sample(error_sample),
    .sample_valid(sample_valid),
    .settled(settled),
    .trim(cal_trim),
    .busy(cal_busy),
    .done(cal_done),
    .failed(trim_failed),
    .slicer(cal_slicer)
  );

  align #(
    .SETTLE_SAMPLES(FLIGHT_SAMPLES),
    .ALIGN_WORDS(ALIGN_WORDS),
    .ALIGN_MISMATCHES(ALIGN_MISMATCHES)
  ) align (
    .clk(clk),
    .reset_n(reset_n),
    .start(align_start),
    .window(recent[127:0]),
    .error_sample(error_sample),
    .sample_valid(sample_valid),
    .position(position),
    .done(align_done),
    .found(align_found),
    .lag(lag),
    .code_found(code_found),
    .code_lag(code_lag)
  );

  lms #(
    .SETTLE_SAMPLES(FLIGHT_SAMPLES),
    .PHASE_SAMPLES(PHASE_SAMPLES),
    .CTLE_PAIRS(CTLE_PAIRS),
    .SETTLE_EVENTS(SETTLE_EVENTS),
    .TRACK_FRACTION_BITS(TRACK_FRACTION_BITS),
    .TRACK_GEARS(TRACK_GEARS),
    .GEAR_PAIRS(GEAR_PAIRS),
    .H1_NUMERATOR(H1_NUMERATOR),
    .H1_DENOMINATOR(H1_DENOMINATOR)
  ) lms (
    .clk(clk),
    .reset_n(reset_n),
    .start(adapt_start),
    .run(adapting || tracking),
    .tracking(tracking),
    .hold(freeze),
    .ctle_start(ctle_start),
    .level_start(level_start),
    .lag(lag),
    .window(recent),
    .error_sample(error_sample),
    .sample_valid(sample_valid),
    .threshold_code(code[THR_ER]),
    .h1(h1),
    .h2(h2),
    .h3(h3),
    .level_one(level_one),
    .level_zero(level_zero),
    .threshold(threshold),
    .ctle(ctle),
    .settled(adapt_settled),
    .update(lms_update)
  );

  prbs_check #(
    .LOCK_WORDS(LOCK_WORDS),
    .UNLOCK_ERRORS(UNLOCK_ERRORS)
  ) prbs_check (
    .clk(clk),
    .reset_n(reset_n),
    .word(word),
    .word_valid(word_valid),
    .prbs31(prbs31),
    .enable(count_enable),
    .clear(clear_command),
    .lock(lock),
    .bits(bits),
    .errors(errors)
  );

  // code targets, zero thresholds and taps until adaptation starts
  assign target[H2] = adapted ? h2 : '0;
  assign target[H3] = adapted ? h3 : '0;
  assign target[THR_E1] = adapted ? h1 : '0;
  assign target[THR_E0] = adapted ? 6'd0 - h1 : '0;
  assign target[THR_O1] = adapted ? h1 : '0;
  assign target[THR_O0] = adapted ? 6'd0 - h1 : '0;
  assign target[THR_ER] = adapted ? threshold : '0;
  assign target[TRIM_E1] = cal_trim[E1];
  assign target[TRIM_E0] = cal_trim[E0];
  assign target[TRIM_O1] = cal_trim[O1];
  assign target[TRIM_O0] = cal_trim[O0];
  assign target[TRIM_ER] = cal_trim[ER];
  assign ctle_target = adapted ? ctle : ctle_start;

  // code bank, one lsb a clock, every line of a dac on the same edge
  always_comb begin
    settled = ctle_code == ctle_target;
    for (int k = 0; k < DACS; k++)
      if (code[k] != target[k]) settled = 1'b0;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code <= '0;
      lines <= '0;
      ctle_code <= 4'd8;
    end else begin
      for (int k = 0; k < DACS; k++) begin
        code[k] <= step_toward(code[k], target[k]);
        lines[k] <= dac_lines(step_toward(code[k], target[k]));
      end
      if (ctle_code < ctle_target) ctle_code <= ctle_code + 4'd1;
      else if (ctle_code > ctle_target) ctle_code <= ctle_code - 4'd1;
    end
  end

  assign h2_lines = lines[H2];
  assign h3_lines = lines[H3];
  assign thr_e1_lines = lines[THR_E1];
  assign thr_e0_lines = lines[THR_E0];
  assign thr_o1_lines = lines[THR_O1];
  assign thr_o0_lines = lines[THR_O0];
  assign thr_er_lines = lines[THR_ER];
  assign trim_e1_lines = lines[TRIM_E1];
  assign trim_e0_lines = lines[TRIM_E0];
  assign trim_o1_lines = lines[TRIM_O1];
  assign trim_o0_lines = lines[TRIM_O0];
  assign trim_er_lines = lines[TRIM_ER];

  assign short_input = state == STATE_CALIBRATE;

  // register reads
  assign dac_index = address - ADDRESS_DACS;

  assign read_data =
      address == ADDRESS_CONTROL ? {13'd0, count_enable, prbs31, freeze} :
      address == ADDRESS_CTLE_START ? {12'd0, ctle_start} :
      address == ADDRESS_LEVEL_START ? {11'd0, level_start} :
      address == ADDRESS_STATE ? {13'd0, state} :
      address == ADDRESS_FAILURE ? {13'd0, failure_code} :
      address == ADDRESS_CALIBRATION ? {cal_busy, 4'd0, cal_slicer, 3'd0, trim_failed} :
      address == ADDRESS_ALIGN ? {6'd0, position, align_found, lag} :
      address == ADDRESS_ALIGN_CODE0 ? {8'd0, code_found[0], code_lag[0]} :
      address == ADDRESS_ALIGN_CODE1 ? {8'd0, code_found[1], code_lag[1]} :
      address == ADDRESS_ALIGN_CODE2 ? {8'd0, code_found[2], code_lag[2]} :
      address == ADDRESS_ALIGN_CODE3 ? {8'd0, code_found[3], code_lag[3]} :
      address == ADDRESS_PRBS ? {15'd0, lock} :
      address == ADDRESS_BITS0 ? bits[15:0] :
      address == ADDRESS_BITS1 ? bits[31:16] :
      address == ADDRESS_BITS2 ? bits[47:32] :
      address == ADDRESS_ERRORS0 ? errors[15:0] :
      address == ADDRESS_ERRORS1 ? errors[31:16] :
      address == ADDRESS_CTLE ? {12'd0, ctle_code} :
      address == ADDRESS_H1 ? 16'($signed(h1)) :
      address == ADDRESS_LEVEL_ONE ? 16'($signed(level_one)) :
      address == ADDRESS_LEVEL_ZERO ? 16'($signed(level_zero)) :
      dac_index < 8'(DACS) ? 16'($signed(code[dac_index[3:0]])) :
      '0;

endmodule
