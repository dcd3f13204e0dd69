package welsor_pkg;

  // slicers in calibration order
  localparam int SLICERS = 5;
  localparam int E1 = 0;
  localparam int E0 = 1;
  localparam int O1 = 2;
  localparam int O0 = 3;
  localparam int ER = 4;

  // current dacs in the code bank
  localparam int DACS = 12;
  localparam int H2 = 0;
  localparam int H3 = 1;
  localparam int THR_E1 = 2;
  localparam int THR_E0 = 3;
  localparam int THR_O1 = 4;
  localparam int THR_O0 = 5;
  localparam int THR_ER = 6;
  localparam int TRIM_E1 = 7;
  localparam int TRIM_E0 = 8;
  localparam int TRIM_O1 = 9;
  localparam int TRIM_O0 = 10;
  localparam int TRIM_ER = 11;

  localparam logic signed [5:0] CODE_MAX = 6'sd31;
  localparam logic signed [5:0] CODE_MIN = -6'sd31;

  // sequencer states
  localparam logic [2:0] STATE_RESET = 3'd0;
  localparam logic [2:0] STATE_CALIBRATE = 3'd1;
  localparam logic [2:0] STATE_WAIT = 3'd2;
  localparam logic [2:0] STATE_ALIGN = 3'd3;
  localparam logic [2:0] STATE_ADAPT = 3'd4;
  localparam logic [2:0] STATE_TRACK = 3'd5;
  localparam logic [2:0] STATE_FAIL = 3'd6;

  // failure codes
  localparam logic [2:0] FAIL_NONE = 3'd0;
  localparam logic [2:0] FAIL_START = 3'd1;
  localparam logic [2:0] FAIL_CALIBRATE_TIMEOUT = 3'd2;
  localparam logic [2:0] FAIL_TRIM_RANGE = 3'd3;
  localparam logic [2:0] FAIL_ALIGN_TIMEOUT = 3'd4;
  localparam logic [2:0] FAIL_NO_POSITION = 3'd5;
  localparam logic [2:0] FAIL_ADAPT_TIMEOUT = 3'd6;
  localparam logic [2:0] FAIL_TRACK_TIMEOUT = 3'd7;

  // segmented lines: s, m0, then t1 to t15 (tk high when magnitude >> 1 is k or more)
  function automatic logic [16:0] dac_lines(input logic signed [5:0] code);
    logic [4:0] magnitude;
    magnitude = code[5] ? 5'(-code) : code[4:0];
    dac_lines[0] = code[5];
    dac_lines[1] = magnitude[0];
    for (int k = 1; k < 16; k++) dac_lines[k + 1] = (magnitude[4:1] >= 4'(k));
  endfunction

  function automatic logic signed [5:0] step_toward(input logic signed [5:0] code,
                                                   input logic signed [5:0] target);
    if (code < target) step_toward = code + 6'sd1;
    else if (code > target) step_toward = code - 6'sd1;
    else step_toward = code;
  endfunction

endpackage
