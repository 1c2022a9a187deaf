// Recursion summer R
`timescale 1ns / 1ps

module summer_rec_model (
    input  logic rst,
    input  logic sample,
    input  logic transfer,
    input  real  x,
    input  real  h1,
    input  real  h3,
    input  int   count_b,
    input  int   count_c1,
    input  int   count_c2,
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

  // Sample the branches. c1 and c2 sample the other side of the differential input, so their
  // charge enters with a minus sign.
  always @(negedge sample) charge = count_b * x - count_c1 * h1 - count_c2 * h3;

  // Return the bottom plates to vcm and move the charge onto Cf
  always @(posedge transfer) begin
    input_units = count_b + count_c1 + count_c2;
    beta        = count_cf / (count_cf + input_units);
    target      = closed_loop_gain(a0, beta, gain_err) * charge / count_cf;
    out         = settle(target, slew * bias_ratio, time_constant(cload, beta, gm * bias_ratio), hold);
  end

endmodule
