// Settling of a switched-capacitor stage
`timescale 1ns / 1ps

package atrim_model_pkg;

  // Static closed-loop gain of a stage with feedback factor beta
  function automatic real closed_loop_gain(input real a0, input real beta, input real gain_err);
    return (1.0 - gain_err) / (1.0 + 1.0 / (a0 * beta));
  endfunction

  // Closed-loop time constant on the load of the transfer slot
  function automatic real time_constant(input real cload, input real beta, input real gm);
    return cload / (beta * gm);
  endfunction

  // Output at the end of the hold time after a step from the reset value (0 V differential).
  // The OTA slews until the error left equals slew * tau, where its pair leaves saturation, and
  // then settles exponentially, so the slope is continuous at the join.
  function automatic real settle(input real target, input real slew, input real tau, input real hold);
    real step, sign, linear_error, slew_time;
    step = target < 0.0 ? -target : target;
    sign = target < 0.0 ? -1.0 : 1.0;
    linear_error = slew * tau;

    // Settle linearly from the start for a small step
    if (step <= linear_error) return target * (1.0 - $exp(-hold / tau));

    // Slew first, then settle
    slew_time = (step - linear_error) / slew;
    if (hold <= slew_time) return sign * slew * hold;
    return sign * (step - linear_error * $exp(-(hold - slew_time) / tau));
  endfunction

endpackage
