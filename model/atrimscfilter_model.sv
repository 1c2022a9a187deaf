// Interpolator real-number model
`timescale 1ns / 1ps

module atrimscfilter_model;

  localparam real GAP_NS = 10.0;
  localparam real SAMPLE_LEAD_NS = 20.0;

  // parameter file
  string parameter_names[$];
  real   parameter_values[$];
  string params_path, input_path, output_path, cal_path;

  // corner and calibration
  real vdd, temp_c, period, vref, c_cal, unit_current, base_units, cmp_offset;
  real period_ns, hold, unit_target;

  // OTA classes: r (R), h (H1 to H3), hs (H4, H5), s (S0, S1)
  real a0_r, gm_r, slew_r, cload_r, gain_err_r;
  real a0_h, gm_h, slew_h, cload_h, gain_err_h;
  real a0_hs, gm_hs, slew_hs, cload_hs, gain_err_hs;
  real a0_s, gm_s, slew_s, cload_s, gain_err_s;

  // capacitor counts
  int count_b, count_c1, count_c2, count_cf;
  int count_e00, count_e01, count_e02, count_e10, count_e11, count_e12;

  // run control
  real  inputs[$];
  int   reset_release_ns = 10000;
  logic fixed_bias = 1'b0;
  logic configured = 1'b0;
  int   output_fd, cal_fd;
  int   last_slot;

  // clock, reset and slots
  logic clk = 1'b0;
  logic rst_n;
  logic rst;
  logic phase_a = 1'b0;
  logic phase_b = 1'b0;
  logic select_s0, select_s1;
  int   slot_index = 0;
  int   cycle_index = 0;
  real  slot_start;
  real  x = 0.0;

  // calibration
  logic [4:0] cal_code;
  logic window, ramp_reset, strobe, half_on, cal_done, decision, cmp_clk;
  real  master_current, ramp, bias_current, bias_ratio;

  // signal path
  real r_out, h1_out, h2_out, h3_out, h4_out, h5_out, s0_out, s1_out, vout;

  // Read a line of name and value, with # starting a comment
  task automatic read_parameter_file(input string path);
    int fd, count, cut;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "atrimscfilter_model: cannot open parameter file %s", path);
    while ($fgets(line, fd)) begin
      cut = line.len();
      for (int k = 0; k < line.len(); k++) begin
        if (line[k] == "#" && cut == line.len()) cut = k;
      end
      if (cut == 0) line = "";
      else line = line.substr(0, cut - 1);
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "atrimscfilter_model: %s: garbled line '%s'", path, line);
      foreach (parameter_names[k]) begin
        if (parameter_names[k] == name) $fatal(1, "atrimscfilter_model: %s: %s given twice", path, name);
      end
      parameter_names.push_back(name);
      parameter_values.push_back(value);
    end
    $fclose(fd);
  endtask

  task automatic lookup(input string name, output real value);
    foreach (parameter_names[k]) begin
      if (parameter_names[k] == name) begin
        value = parameter_values[k];
        return;
      end
    end
    $fatal(1, "atrimscfilter_model: parameter %s missing from %s", name, params_path);
  endtask

  task automatic lookup_positive(input string name, output real value);
    lookup(name, value);
    if (!(value > 0.0)) $fatal(1, "atrimscfilter_model: %s must be positive, got %g", name, value);
  endtask

  task automatic lookup_count(input string name, output int count);
    real value;
    lookup(name, value);
    count = $rtoi(value);
    if (count != value || count < 0) $fatal(1, "atrimscfilter_model: %s must be a whole count, got %g", name, value);
  endtask

  task automatic read_input_file(input string path);
    int fd, count, line_number;
    string line, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "atrimscfilter_model: cannot open input file %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%f %s", value, extra);
      if (count != 1 || value != value || value > 1e30 || value < -1e30) begin
        $fatal(1, "atrimscfilter_model: %s:%0d: garbled sample '%s'", path, line_number, line);
      end
      inputs.push_back(value);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "atrimscfilter_model: %s holds no sample", path);
  endtask

  // Configure the run at time 0
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "atrimscfilter_model: +params=FILE missing");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "atrimscfilter_model: +input=FILE missing");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "atrimscfilter_model: +output=FILE missing");
    if (!$value$plusargs("cal=%s", cal_path)) $fatal(1, "atrimscfilter_model: +cal=FILE missing");
    void'($value$plusargs("reset_release_ns=%d", reset_release_ns));
    fixed_bias = $test$plusargs("fixed_bias");

    read_parameter_file(params_path);
    lookup("vdd", vdd);
    lookup("temp_c", temp_c);
    lookup_positive("period", period);
    lookup_positive("vref", vref);
    lookup_positive("c_cal", c_cal);
    lookup_positive("unit_current", unit_current);
    lookup_positive("base_units", base_units);
    lookup("cmp_offset", cmp_offset);

    lookup_positive("a0_r", a0_r);
    lookup_positive("gm_r", gm_r);
    lookup_positive("slew_r", slew_r);
    lookup_positive("cload_r", cload_r);
    lookup("gain_err_r", gain_err_r);
    lookup_positive("a0_h", a0_h);
    lookup_positive("gm_h", gm_h);
    lookup_positive("slew_h", slew_h);
    lookup_positive("cload_h", cload_h);
    lookup("gain_err_h", gain_err_h);
    lookup_positive("a0_hs", a0_hs);
    lookup_positive("gm_hs", gm_hs);
    lookup_positive("slew_hs", slew_hs);
    lookup_positive("cload_hs", cload_hs);
    lookup("gain_err_hs", gain_err_hs);
    lookup_positive("a0_s", a0_s);
    lookup_positive("gm_s", gm_s);
    lookup_positive("slew_s", slew_s);
    lookup_positive("cload_s", cload_s);
    lookup("gain_err_s", gain_err_s);

    lookup_count("count_b", count_b);
    lookup_count("count_c1", count_c1);
    lookup_count("count_c2", count_c2);
    lookup_count("count_cf", count_cf);
    lookup_count("count_e00", count_e00);
    lookup_count("count_e01", count_e01);
    lookup_count("count_e02", count_e02);
    lookup_count("count_e10", count_e10);
    lookup_count("count_e11", count_e11);
    lookup_count("count_e12", count_e12);
    if (count_cf == 0) $fatal(1, "atrimscfilter_model: count_cf must be positive");

    // Take the hold time as the slot less its two non-overlap gaps
    period_ns = period * 1e9;
    if (period_ns <= 4 * GAP_NS) $fatal(1, "atrimscfilter_model: period %g s is too short", period);
    hold = period - 2 * GAP_NS * 1e-9;
    unit_target = c_cal * vref / period;

    read_input_file(input_path);
    last_slot = 2 * inputs.size() + 1;
    output_fd = $fopen(output_path, "w");
    if (output_fd == 0) $fatal(1, "atrimscfilter_model: cannot write %s", output_path);
    cal_fd = $fopen(cal_path, "w");
    if (cal_fd == 0) $fatal(1, "atrimscfilter_model: cannot write %s", cal_path);
    configured = 1'b1;
  end

  // Clock with its first rising edge one period after t = 0
  initial begin
    wait (configured);
    #(period_ns);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // Assert reset at time 0 with an edge, since the search resets on the falling edge of rst_n
  initial begin
    rst_n = 1'b0;
    wait (configured);
    #(reset_release_ns);
    rst_n = 1'b1;
  end

  assign rst = !rst_n;

  // Start slot A at the first rising edge after reset release, and alternate
  always @(posedge clk) begin
    if (rst_n) begin
      slot_start = $realtime;
      if (slot_index % 2 == 0) x = slot_index / 2 < inputs.size() ? inputs[slot_index / 2] : 0.0;

      // Open the slot's phase after the non-overlap gap, and close it one gap before the slot ends
      #(GAP_NS);
      phase_a = slot_index % 2 == 0;
      phase_b = slot_index % 2 == 1;
      #(period_ns - GAP_NS - SAMPLE_LEAD_NS);
      $fdisplay(output_fd, "%.12e %0d %.12e", $realtime * 1e-9, slot_index, vout);
      #(SAMPLE_LEAD_NS - GAP_NS);
      phase_a = 1'b0;
      phase_b = 1'b0;

      if (slot_index == last_slot) begin
        $fclose(output_fd);
        $fclose(cal_fd);
        $display("atrimscfilter_model: done, %0d slots and %0d calibration cycles", slot_index + 1, cycle_index);
        $finish;
      end
      slot_index++;
    end
  end

  // Join S0 to the output in the second half of slot A and S1 in that of slot B
  assign select_s0 = phase_a && !clk;
  assign select_s1 = phase_b && !clk;

  // Log the search once a cycle, after the comparator's decision at the falling edge
  always @(posedge clk) begin
    if (rst_n) begin
      #(0.75 * period_ns);
      $fdisplay(cal_fd, "%0d %0d %0d %0d %0d %0d %.9e", cycle_index, cal_code, window, strobe, decision,
                cal_done, bias_current);
      cycle_index++;
    end
  end

  // Calibration search, reference, ramp and comparator
  assign cmp_clk = strobe && !clk;

  cal_sar search (
      .clk       (clk),
      .rst_n     (rst_n),
      .decision  (decision),
      .cal_code  (cal_code),
      .window    (window),
      .ramp_reset(ramp_reset),
      .strobe    (strobe),
      .half_on   (half_on),
      .cal_done  (cal_done)
  );

  reference_model reference (
      .code          (cal_code),
      .half_on       (half_on),
      .unit_current  (unit_current),
      .base_units    (base_units),
      .master_current(master_current)
  );

  cal_ramp_model ramp_charge (
      .window      (window),
      .ramp_reset  (ramp_reset),
      .copy_current(master_current),
      .c_cal       (c_cal),
      .ramp        (ramp)
  );

  strongarm_model comparator (
      .cmp_clk (cmp_clk),
      .ramp    (ramp),
      .vref    (vref),
      .offset  (cmp_offset),
      .decision(decision)
  );

  // Scale every OTA's gm and slew with the master current against C_cal * vref / T
  assign bias_current = fixed_bias ? unit_target : master_current;
  assign bias_ratio = configured ? bias_current / unit_target : 0.0;

  // recursion, samples x, H1 and H3 in slot A
  summer_rec_model r (
      .rst(rst), .sample(phase_a), .transfer(phase_b), .x(x), .h1(h1_out), .h3(h3_out),
      .count_b(count_b), .count_c1(count_c1), .count_c2(count_c2), .count_cf(count_cf),
      .a0(a0_r), .gm(gm_r), .slew(slew_r), .cload(cload_r), .gain_err(gain_err_r),
      .bias_ratio(bias_ratio), .hold(hold), .out(r_out)
  );

  // delay line, alternating slots
  half_delay_model h1 (
      .rst(rst), .sample(phase_b), .transfer(phase_a), .in(r_out), .ci_units(12),
      .a0(a0_h), .gm(gm_h), .slew(slew_h), .cload(cload_h), .gain_err(gain_err_h),
      .bias_ratio(bias_ratio), .hold(hold), .out(h1_out)
  );

  half_delay_model h2 (
      .rst(rst), .sample(phase_a), .transfer(phase_b), .in(h1_out), .ci_units(12),
      .a0(a0_h), .gm(gm_h), .slew(slew_h), .cload(cload_h), .gain_err(gain_err_h),
      .bias_ratio(bias_ratio), .hold(hold), .out(h2_out)
  );

  half_delay_model h3 (
      .rst(rst), .sample(phase_b), .transfer(phase_a), .in(h2_out), .ci_units(12),
      .a0(a0_h), .gm(gm_h), .slew(slew_h), .cload(cload_h), .gain_err(gain_err_h),
      .bias_ratio(bias_ratio), .hold(hold), .out(h3_out)
  );

  half_delay_model h4 (
      .rst(rst), .sample(phase_a), .transfer(phase_b), .in(h3_out), .ci_units(6),
      .a0(a0_hs), .gm(gm_hs), .slew(slew_hs), .cload(cload_hs), .gain_err(gain_err_hs),
      .bias_ratio(bias_ratio), .hold(hold), .out(h4_out)
  );

  half_delay_model h5 (
      .rst(rst), .sample(phase_b), .transfer(phase_a), .in(h4_out), .ci_units(6),
      .a0(a0_hs), .gm(gm_hs), .slew(slew_hs), .cload(cload_hs), .gain_err(gain_err_hs),
      .bias_ratio(bias_ratio), .hold(hold), .out(h5_out)
  );

  // output phases: S0 samples R, H2, H4 in slot B; S1 samples H1, H3, H5 in slot A
  summer_out_model s0 (
      .rst(rst), .sample(phase_b), .transfer(phase_a), .tap0(r_out), .tap1(h2_out), .tap2(h4_out),
      .count_e0(count_e00), .count_e1(count_e01), .count_e2(count_e02), .count_cf(count_cf),
      .a0(a0_s), .gm(gm_s), .slew(slew_s), .cload(cload_s), .gain_err(gain_err_s),
      .bias_ratio(bias_ratio), .hold(hold), .out(s0_out)
  );

  summer_out_model s1 (
      .rst(rst), .sample(phase_a), .transfer(phase_b), .tap0(h1_out), .tap1(h3_out), .tap2(h5_out),
      .count_e0(count_e10), .count_e1(count_e11), .count_e2(count_e12), .count_cf(count_cf),
      .a0(a0_s), .gm(gm_s), .slew(slew_s), .cload(cload_s), .gain_err(gain_err_s),
      .bias_ratio(bias_ratio), .hold(hold), .out(s1_out)
  );

  // output multiplexer
  out_mux_model mux (
      .select_s0(select_s0), .select_s1(select_s1), .s0(s0_out), .s1(s1_out), .out(vout)
  );

endmodule
