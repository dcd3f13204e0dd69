`timescale 1ns / 1ps

module reset_test;

  localparam int CYCLES = 1000;
  localparam int RESET_CYCLES = 5;
  localparam int OUTPUT_BITS = 1 + 2 + 1 + 4 + 12 * 17 + 16 + 64 + 1 + 1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] data = '0;
  logic        error = 1'b0;
  logic [7:0]  address = '0;
  logic [15:0] write_data = '0;
  logic        write_enable = 1'b0;

  logic        strobe;
  logic [1:0]  position;
  logic        short_input;
  logic [3:0]  ctle_code;
  logic [16:0] h2_lines, h3_lines;
  logic [16:0] thr_e1_lines, thr_e0_lines, thr_o1_lines, thr_o0_lines, thr_er_lines;
  logic [16:0] trim_e1_lines, trim_e0_lines, trim_o1_lines, trim_o0_lines, trim_er_lines;
  logic [15:0] read_data;
  logic [63:0] word;
  logic        word_valid;
  logic        failure;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     seed = 7;
  int                     checks = 0;
  int                     count;

  welsor_logic dut (.*);

  assign outputs = {strobe, position, short_input, ctle_code, h2_lines, h3_lines,
                    thr_e1_lines, thr_e0_lines, thr_o1_lines, thr_o0_lines, thr_er_lines,
                    trim_e1_lines, trim_e0_lines, trim_o1_lines, trim_o0_lines, trim_er_lines,
                    read_data, word, word_valid, failure};

  always #1.6 clk = !clk;

  // random inputs, every register read in turn, calibration started and data declared present
  task automatic drive(input int cycle);
    data = $random(seed);
    error = $random(seed);
    address = 8'(cycle);
    write_enable = 1'b0;
    write_data = 16'($random(seed));
    if (cycle == 20 || cycle == 600) begin
      address = 8'h00;
      write_data = 16'h0001;
      write_enable = 1'b1;
    end else if (cycle == 300) begin
      address = 8'h00;
      write_data = 16'h0002;
      write_enable = 1'b1;
    end else if (cycle % 97 == 50) begin
      address = 8'h01;
      write_enable = 1'b1;
    end
  endtask

  task automatic check();
    for (int k = 0; k < OUTPUT_BITS; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    checks++;
  endtask

  initial begin
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(negedge clk);
      drive(cycle + 1000);
    end
    @(negedge clk);
    rst_n = 1'b1;
    check();

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #0.4;
      drive(cycle);
      @(negedge clk);
      check();
    end

    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) count += unknown[k];
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", count);
    if (checks != CYCLES + 1 || count != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
