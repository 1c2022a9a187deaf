// Calibration search testbench
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam int UNITS_BASE = 30;
  localparam int DONE_CYCLES = 20;
  localparam int TIMEOUT_CYCLES = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic decision = 1'b0;
  logic [4:0] cal_code;
  logic window, ramp_reset, strobe, half_on, cal_done;

  int failures = 0;
  int x_outputs = 0;
  int checks = 0;
  real target_units;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .decision(decision),
      .cal_code(cal_code),
      .window(window),
      .ramp_reset(ramp_reset),
      .strobe(strobe),
      .half_on(half_on),
      .cal_done(cal_done)
  );

  always #5 clk = ~clk;

  // comparator model: the ramp reaches vref when the window current is at or above the target
  logic [4:0] window_code;
  always @(posedge clk) begin
    if (window) window_code <= cal_code;
  end
  always @(negedge clk) begin
    if (strobe) decision <= (UNITS_BASE + window_code + (half_on ? 0.5 : 0.0)) >= target_units;
  end

  // count unknown output bits
  function automatic int unknown_bits();
    logic [9:0] outputs;
    outputs = {cal_code, window, ramp_reset, strobe, half_on, cal_done};
    unknown_bits = 0;
    for (int k = 0; k < 10; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("cal_sar_tb: FAIL %s (target %0.2f units, code %0d)", message, target_units, cal_code);
    end
  endtask

  // expected code: the largest one whose current stays below the target
  function automatic int expected_code(input real target);
    expected_code = 0;
    for (int code = 0; code < 32; code++) if (UNITS_BASE + code < target) expected_code = code;
  endfunction

  // run one calibration from reset release and check the sequence
  task automatic calibrate(input real target);
    int cycles;
    int windows;
    int window_length;
    target_units = target;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    x_outputs += unknown_bits();
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done, "reset state");
    @(negedge clk) rst_n = 1'b1;

    cycles = 0;
    windows = 0;
    window_length = 0;
    while (!cal_done && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
      x_outputs += unknown_bits();
      if (window) begin
        window_length++;
        check(!ramp_reset, "ramp released during the window");
        check(!half_on, "half unit off during the window");
      end else if (window_length > 0) begin
        windows++;
        check(window_length == 1, "window lasts exactly one cycle");
        check(strobe, "strobe right after the window");
        window_length = 0;
      end
    end

    check(cal_done, "cal_done rises");
    check(cycles <= DONE_CYCLES, "cal_done within 20 cycles");
    check(windows == 5, "one window per bit");
    check(cal_code == expected_code(target), "code keeps the largest current below the target");
    check(half_on, "half unit on once done");
    check(ramp_reset && !window && !strobe, "ramp held reset once done");

    // the code stays frozen
    repeat (20) begin
      @(negedge clk);
      x_outputs += unknown_bits();
      check(cal_done && cal_code == expected_code(target), "code frozen after done");
    end
  endtask

  initial begin
    // asserting reset before the first clock edge gives known outputs at once
    #2 rst_n = 1'b0;
    #1 x_outputs += unknown_bits();
    check(cal_code == 0 && !cal_done && ramp_reset, "asynchronous reset before any clock");
    repeat (3) @(posedge clk);
    x_outputs += unknown_bits();

    // every target across the DAC span and beyond both ends, in quarter units
    for (int quarter = 4 * 28; quarter <= 4 * 64; quarter++) calibrate(quarter / 4.0 + 0.01);

    // reset in the middle of a calibration
    target_units = 45.3;
    @(negedge clk) rst_n = 1'b1;
    repeat (17) @(negedge clk);
    rst_n = 1'b0;
    #1;
    x_outputs += unknown_bits();
    check(cal_code == 0 && !cal_done && ramp_reset && !window, "reset in mid calibration");
    calibrate(45.3);

    $display("cal_sar_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
