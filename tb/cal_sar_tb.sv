// Calibration search testbench
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD_NS = 15625.0;
  localparam real HALF_NS = PERIOD_NS / 2.0;
  localparam real PERIOD_S = PERIOD_NS * 1.0e-9;
  localparam real C_CAL = 1.5e-12;
  localparam real VREF = 0.5;
  localparam real BASE_UNITS = 11.0;
  localparam real SPAN_UNITS = 32.0;
  localparam int BASE = int'(BASE_UNITS);
  localparam real TIME_TOLERANCE_NS = 0.001;
  localparam int DONE_CYCLES = 19;
  localparam int TIMEOUT_CYCLES = 100;
  localparam int FROZEN_CYCLES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic decision;
  logic cmp_clk;
  logic [4:0] cal_code;
  logic window, ramp_reset, strobe, half_on, cal_done;

  real unit_current = 1.0e-9;
  real base_units = BASE_UNITS;
  real c_cal = C_CAL;
  real vref = VREF;
  real cmp_offset = 0.0;
  real master_current;
  real ramp;

  int failures = 0;
  int x_outputs = 0;
  int checks = 0;
  real target_units;
  string context_name = "start";

  cal_sar search (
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

  reference_model reference (
      .code(cal_code),
      .half_on(half_on),
      .unit_current(unit_current),
      .base_units(base_units),
      .master_current(master_current)
  );

  cal_ramp_model ramp_model (
      .window(window),
      .ramp_reset(ramp_reset),
      .copy_current(master_current),
      .c_cal(c_cal),
      .ramp(ramp)
  );

  strongarm_model comparator (
      .cmp_clk(cmp_clk),
      .ramp(ramp),
      .vref(vref),
      .offset(cmp_offset),
      .decision(decision)
  );

  // comparator clock, strobe and not clk as in the circuit's wrapper
  assign cmp_clk = strobe & ~clk;

  // 64 kHz clock, first rising edge one period after time zero
  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(HALF_NS);
      clk = 1'b0;
      #(HALF_NS);
    end
  end

  // count unknown output bits
  function automatic int unknown_bits();
    logic [9:0] outputs;
    outputs = {cal_code, window, ramp_reset, strobe, half_on, cal_done};
    unknown_bits = 0;
    for (int k = 0; k < 10; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;
  endfunction

  // Count unknown outputs at every check, so that a check on a known field still sees the rest.
  task automatic check(input bit condition, input string message);
    checks++;
    x_outputs += unknown_bits();
    if (!condition) begin
      failures++;
      $display("cal_sar_tb: FAIL %s: %s (target %0.4f units, offset %0.1f mV, code %0d, t %0.3f us)",
               context_name, message, target_units, cmp_offset * 1.0e3, cal_code, $realtime / 1.0e3);
    end
  endtask

  // Expected code, found independently of the search: the code whose current with the half unit
  // lies nearest the target, clamped at both ends. The comparator offset scales the target.
  function automatic int expected_code(input real target, input real offset);
    real effective;
    real best_error;
    effective = target * (VREF + offset) / VREF;
    expected_code = 0;
    best_error = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      if ((BASE_UNITS + code + 0.5 - effective) ** 2 < best_error) begin
        best_error = (BASE_UNITS + code + 0.5 - effective) ** 2;
        expected_code = code;
      end
    end
  endfunction

  function automatic real absolute(input real value);
    absolute = value < 0.0 ? -value : value;
  endfunction

  // window, strobe and ramp sequence, checked on every edge while a calibration runs
  bit monitoring = 1'b0;
  int windows;
  real window_rise;
  real window_fall;
  real strobe_rise;
  real window_charge_current;

  always @(posedge window) begin
    if (monitoring) begin
      windows++;
      window_rise = $realtime;
      #1;
      check(!ramp_reset && !strobe && !half_on, "ramp released, strobe and half unit off in the window");
      check(ramp == 0.0, "window starts from a reset ramp");
      window_charge_current = unit_current * (BASE_UNITS + cal_code);
    end
  end

  always @(negedge window) begin
    if (monitoring) begin
      window_fall = $realtime;
      check(absolute(window_fall - window_rise - PERIOD_NS) < TIME_TOLERANCE_NS,
            "window lasts exactly one period");
    end
  end

  always @(posedge strobe) begin
    if (monitoring) begin
      strobe_rise = $realtime;
      check(absolute(strobe_rise - window_fall) < TIME_TOLERANCE_NS, "strobe right after the window");
    end
  end

  always @(negedge strobe) begin
    if (monitoring) begin
      check(absolute($realtime - strobe_rise - PERIOD_NS) < TIME_TOLERANCE_NS,
            "strobe lasts exactly one period");
    end
  end

  always @(posedge cmp_clk) begin
    if (monitoring) begin
      check(absolute($realtime - strobe_rise - HALF_NS) < TIME_TOLERANCE_NS,
            "comparator clocked in the second half of the strobe cycle");
      check(absolute(ramp - window_charge_current * PERIOD_S / C_CAL) < 1.0e-9,
            "ramp holds one period of the window current at the strobe");
    end
  end

  always @(posedge clk) begin
    if (monitoring) begin
      #1;
      if (!window && !strobe) check(ramp_reset && ramp == 0.0, "ramp held reset outside the windows");
    end
  end

  // Hold reset for two cycles and check the reset state.
  task automatic apply_reset();
    rst_n = 1'b0;
    #1;
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done,
          "reset state at once");
    repeat (2) @(posedge clk);
    #1;
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done,
          "reset state held");
  endtask

  // Run one calibration. The target is set through the unit current, so that C_cal vref / T
  // equals target units. The release is delayed by phase_ns after a rising clock edge.
  task automatic calibrate(input real target, input real offset, input real phase_ns,
                           output int code, output real cycles);
    real release_time;
    real final_error;
    int waited;
    target_units = target;
    unit_current = C_CAL * VREF / PERIOD_S / target;
    cmp_offset = offset;
    apply_reset();

    // release reset at the chosen phase
    @(posedge clk);
    #(phase_ns);
    windows = 0;
    monitoring = 1'b1;
    rst_n = 1'b1;
    release_time = $realtime;

    // wait for cal_done
    waited = 0;
    while (cal_done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) waited++;
    end
    cycles = ($realtime - release_time) / PERIOD_NS;
    code = cal_code;
    #1;
    check(cal_done, "cal_done rises");
    check(cycles <= DONE_CYCLES, "cal_done within 19 cycles of the release");
    check(windows == 5, "one window per bit");
    check(half_on, "half unit on once done");
    check(ramp_reset && !window && !strobe, "ramp held reset once done");

    // check the code and the final current
    check(cal_code == expected_code(target, offset), "code nearest the target with the half unit");
    if (target > BASE_UNITS && target < BASE_UNITS + SPAN_UNITS && offset == 0.0) begin
      final_error = (master_current - C_CAL * VREF / PERIOD_S) / unit_current;
      check(absolute(final_error) <= 0.5, "final current within half a step of the target");
    end

    // keep the code frozen
    repeat (FROZEN_CYCLES) begin
      @(negedge clk);
      check(cal_done && half_on && cal_code == code && ramp_reset && !window && !strobe,
            "outputs frozen after done");
    end
    monitoring = 1'b0;
  endtask

  // Release reset, assert it again after a number of edges and a fraction of a period, and check
  // that a full calibration follows.
  task automatic interrupt(input int edges, input real fraction, input logic [1:0] state,
                           input real target, input string message);
    int code;
    real cycles;
    target_units = target;
    unit_current = C_CAL * VREF / PERIOD_S / target;
    apply_reset();
    @(posedge clk);
    #(0.4 * PERIOD_NS) rst_n = 1'b1;
    repeat (edges) @(posedge clk);
    #(fraction * PERIOD_NS);
    check({window, cmp_clk} === state, {message, ", state before the reset"});
    rst_n = 1'b0;
    #1;
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done, message);
    check(ramp == 0.0, {message, ", ramp cleared"});
    calibrate(target, 0.0, 0.4 * PERIOD_NS, code, cycles);
    check(code == expected_code(target, 0.0), {message, ", then a full calibration"});
  endtask

  int code;
  int code_below;
  int code_above;
  real cycles;
  real cycles_least;
  real cycles_most;
  real phases[$];
  real offsets[$];
  real offset_targets[$];

  initial begin
    // assert reset before the first clock edge
    #2 rst_n = 1'b0;
    #1;
    context_name = "reset before any clock";
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done,
          "asynchronous reset before any clock");
    repeat (2) @(posedge clk);
    #1;
    check(cal_code == 0 && !window && ramp_reset && !strobe && !half_on && !cal_done,
          "reset held over the first edges");

    // sweep the target in quarter units across the span and past both ends
    $display("cal_sar_tb: sweeping the target from %0.3f to %0.3f units in quarter units", BASE - 3.875, BASE + 35.875);
    context_name = "sweep";
    for (int quarter = 4 * (BASE - 4); quarter < 4 * (BASE + 36); quarter++) begin
      calibrate(quarter / 4.0 + 0.125, 0.0, 0.4 * PERIOD_NS, code, cycles);
    end

    // check both ends of the span
    $display("cal_sar_tb: targets far beyond both ends");
    context_name = "ends";
    calibrate(BASE_UNITS - 8.0, 0.0, 0.4 * PERIOD_NS, code, cycles);
    check(code == 0 && cal_done, "target far below the span leaves code 0");
    calibrate(BASE_UNITS - 0.1, 0.0, 0.4 * PERIOD_NS, code, cycles);
    check(code == 0 && cal_done, "target just below the span leaves code 0");
    calibrate(BASE_UNITS + SPAN_UNITS - 0.9, 0.0, 0.4 * PERIOD_NS, code, cycles);
    check(code == 31 && cal_done, "target just above the span leaves code 31");
    calibrate(3.0 * (BASE_UNITS + SPAN_UNITS), 0.0, 0.4 * PERIOD_NS, code, cycles);
    check(code == 31 && cal_done, "target far above the span leaves code 31");

    // round at the half step: just below and just above each boundary
    $display("cal_sar_tb: half-unit rounding at every boundary from %0d to %0d units", BASE + 1, BASE + 31);
    context_name = "rounding";
    for (int boundary = BASE + 1; boundary <= BASE + 31; boundary++) begin
      calibrate(boundary - 0.01, 0.0, 0.4 * PERIOD_NS, code_below, cycles);
      calibrate(boundary + 0.01, 0.0, 0.4 * PERIOD_NS, code_above, cycles);
      check(code_above == code_below + 1, "targets either side of a half step take adjacent codes");
    end

    // move the threshold by a comparator offset
    $display("cal_sar_tb: comparator offsets of 3 and 5 mV either way");
    context_name = "offset";
    offsets = '{3.0e-3, -3.0e-3, 5.0e-3, -5.0e-3};
    offset_targets = '{BASE_UNITS + 16.0, BASE_UNITS + 23.0, BASE_UNITS + 30.0};
    foreach (offsets[i]) begin
      foreach (offset_targets[j]) begin
        real target;
        target = offset_targets[j] - (offsets[i] > 0.0 ? 0.15 : -0.15);
        check(expected_code(target, offsets[i]) != expected_code(target, 0.0),
              "chosen target lies where the offset moves the code");
        calibrate(target, offsets[i], 0.4 * PERIOD_NS, code, cycles);
        check(code == expected_code(target, offsets[i]), "offset moves the code");
      end
    end
    cmp_offset = 0.0;

    // release reset at several clock phases
    $display("cal_sar_tb: reset released at ten phases of the clock");
    context_name = "release phase";
    phases = '{1.0, 0.125 * PERIOD_NS, 0.25 * PERIOD_NS, 0.375 * PERIOD_NS, 0.5 * PERIOD_NS,
               0.625 * PERIOD_NS, 0.75 * PERIOD_NS, 0.875 * PERIOD_NS, PERIOD_NS - 1.0,
               PERIOD_NS - 0.01};
    cycles_least = 1.0e9;
    cycles_most = 0.0;
    foreach (phases[i]) begin
      calibrate(45.3, 0.0, phases[i], code, cycles);
      if (cycles < cycles_least) cycles_least = cycles;
      if (cycles > cycles_most) cycles_most = cycles;
    end
    $display("cal_sar_tb: cal_done after %0.3f to %0.3f cycles from the release", cycles_least,
             cycles_most);

    // assert reset in mid calibration: in a window, in a strobe and between windows
    $display("cal_sar_tb: reset in mid calibration");
    context_name = "reset in mid calibration";
    interrupt(7, 0.3, 2'b10, 45.3, "reset inside the second window");
    interrupt(11, 0.6, 2'b01, 52.7, "reset while the comparator is clocked");
    interrupt(12, 0.6, 2'b00, 38.4, "reset between windows");

    $display("cal_sar_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
