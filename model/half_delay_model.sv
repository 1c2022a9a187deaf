// Half-delay cell
`timescale 1ns / 1ps

module half_delay_model (
    input  logic rst,
    input  logic sample,
    input  logic transfer,
    input  real  in,
    input  int   ci_units,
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

  real ci, charge, beta, target;

  // Clear the cell under reset
  always @(posedge rst) begin
    charge = 0.0;
    out    = 0.0;
  end

  // Reset the output while the OTA stores its offset in unity gain
  always @(posedge sample) out = 0.0;

  // Sample the input onto Ci at the end of the sampling phase
  always @(negedge sample) charge = ci_units * in;

  // Flip Ci onto the output. Ci is its own feedback capacitor with nothing else on the virtual
  // ground, so beta is Ci / Ci. The output takes at once the value that it reaches at the end of
  // the hold time, since nothing reads it earlier.
  always @(posedge transfer) begin
    ci     = ci_units;
    beta   = ci / ci;
    target = closed_loop_gain(a0, beta, gain_err) * charge / ci;
    out    = settle(target, slew * bias_ratio, time_constant(cload, beta, gm * bias_ratio), hold);
  end

endmodule
