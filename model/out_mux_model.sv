// Output multiplexer
`timescale 1ns / 1ps

module out_mux_model (
    input  logic select_s0,
    input  logic select_s1,
    input  real  s0,
    input  real  s1,
    output real  out
);

  // Join a summer to the output, or let the load hold the last sample
  always @(select_s0 or select_s1 or s0 or s1) begin
    if (select_s0) out = s0;
    else if (select_s1) out = s1;
  end

endmodule
