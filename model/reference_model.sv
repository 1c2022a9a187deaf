// Bias reference and trim DAC
`timescale 1ns / 1ps

module reference_model (
    input  logic [4:0] code,
    input  logic       half_on,
    input  real        unit_current,
    input  real        base_units,
    output real        master_current
);

  // master current from the base, the code and the half unit
  assign master_current = unit_current * (base_units + code + 0.5 * half_on);

endmodule
