// Calibration ramp on C_cal
`timescale 1ns / 1ps

module cal_ramp_model (
    input  logic window,
    input  logic ramp_reset,
    input  real  copy_current,
    input  real  c_cal,
    output real  ramp
);

  localparam real SECONDS_PER_NS = 1.0e-9;

  real charge = 0.0;
  real segment_start = 0.0;
  real segment_current = 0.0;

  // Close the running segment at every change of the switches or the copy current. The ramp is
  // then exact at each such change, and holds the whole window's charge from the end of the window
  // until the next reset.
  always @(window, ramp_reset, copy_current) begin
    charge = charge + segment_current * ($realtime - segment_start) * SECONDS_PER_NS;
    segment_start = $realtime;
    segment_current = (window === 1'b1 && ramp_reset === 1'b0) ? copy_current : 0.0;
    if (ramp_reset !== 1'b0) charge = 0.0;
  end

  // voltage on C_cal
  assign ramp = charge / c_cal;

endmodule
