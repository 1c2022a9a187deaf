// StrongARM comparator with SR latch
`timescale 1ns / 1ps

module strongarm_model (
    input  logic cmp_clk,
    input  real  ramp,
    input  real  vref,
    input  real  offset,
    output logic decision
);

  // decide at the rising edge, hold until the next
  always @(posedge cmp_clk) begin
    decision <= ramp >= vref + offset;
  end

endmodule
