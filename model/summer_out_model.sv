// Output summer
`timescale 1ns / 1ps

module summer_out_model (
    input  logic rst,
    input  logic sample,
    input  logic transfer,
    input  real  tap0,
    input  real  tap1,
    input  real  tap2,
    input  int   count_e0,
    input  int   count_e1,
    input  int   count_e2,
    input  int   count_cf,
    input  real  a0,
    input  real  gm,
    input  real  slew,
    input  real  cload,
    input  real  gain_err,
    input  real  bias_ratio,
    input  real  hold,
    output real  out
);

  import atrim_model_pkg::*;

  real charge, input_units, beta, target;

  // Clear the cell under reset
  always @(posedge rst) begin
    charge = 0.0;
    out    = 0.0;
  end

  // Reset the output while the OTA stores its offset and Cf is parked at vcm
  always @(posedge sample) out = 0.0;

  // Sample the three taps
  always @(negedge sample) charge = count_e0 * tap0 + count_e1 * tap1 + count_e2 * tap2;

  // Return the bottom plates to vcm and move the charge onto Cf
  always @(posedge transfer) begin
    input_units = count_e0 + count_e1 + count_e2;
    beta        = count_cf / (count_cf + input_units);
    target      = closed_loop_gain(a0, beta, gain_err) * charge / count_cf;
    out         = settle(target, slew * bias_ratio, time_constant(cload, beta, gm * bias_ratio), hold);
  end

endmodule
