// Calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [4:0] cal_code,
    output logic       window,
    output logic       ramp_reset,
    output logic       strobe,
    output logic       half_on,
    output logic       cal_done
);

  localparam logic [2:0] WAIT_LAST = 3'd2;
  localparam logic [2:0] HOLD_LAST = 3'd0;

  localparam logic [2:0] PH_WAIT    = 3'd0;
  localparam logic [2:0] PH_HOLD    = 3'd1;
  localparam logic [2:0] PH_WINDOW  = 3'd2;
  localparam logic [2:0] PH_COMPARE = 3'd3;
  localparam logic [2:0] PH_DONE    = 3'd4;

  logic [2:0] phase;
  logic [2:0] count;
  logic [2:0] bit_index;
  logic [4:0] trial_bit;

  // one-hot mask of the bit under test
  always_comb begin
    trial_bit = 5'd1 << bit_index;
  end

  // sequencer with registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= PH_WAIT;
      count      <= 3'd0;
      bit_index  <= 3'd4;
      cal_code   <= 5'd0;
      window     <= 1'b0;
      ramp_reset <= 1'b1;
      strobe     <= 1'b0;
      half_on    <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      case (phase)
        PH_WAIT: begin
          // Apply the MSB trial at once, because its step from the reset code is the one that the
          // lines take longest to follow.
          count    <= count + 3'd1;
          cal_code <= trial_bit;
          if (count == WAIT_LAST) begin
            phase <= PH_HOLD;
            count <= 3'd0;
          end
        end

        PH_HOLD: begin
          count <= count + 3'd1;
          if (count == HOLD_LAST) begin
            phase      <= PH_WINDOW;
            count      <= 3'd0;
            ramp_reset <= 1'b0;
            window     <= 1'b1;
          end
        end

        PH_WINDOW: begin
          phase  <= PH_COMPARE;
          window <= 1'b0;
          strobe <= 1'b1;
        end

        PH_COMPARE: begin
          strobe     <= 1'b0;
          ramp_reset <= 1'b1;
          // drop the trial bit when the ramp crossed vref
          if (bit_index == 3'd0) begin
            phase    <= PH_DONE;
            cal_code <= decision ? (cal_code & ~trial_bit) : cal_code;
            half_on  <= 1'b1;
            cal_done <= 1'b1;
          end else begin
            phase     <= PH_HOLD;
            bit_index <= bit_index - 3'd1;
            cal_code  <= (decision ? (cal_code & ~trial_bit) : cal_code) | (trial_bit >> 1);
          end
        end

        default: begin
          phase <= PH_DONE;
        end
      endcase
    end
  end

endmodule

// Co-simulation shell with one input and one output vector
module cal_sar_cosim (
    input  logic [2:0] digital_in,
    output logic [9:0] digital_out
);

  cal_sar search (
      .clk       (digital_in[2]),
      .rst_n     (digital_in[1]),
      .decision  (digital_in[0]),
      .cal_code  (digital_out[9:5]),
      .window    (digital_out[4]),
      .ramp_reset(digital_out[3]),
      .strobe    (digital_out[2]),
      .half_on   (digital_out[1]),
      .cal_done  (digital_out[0])
  );

endmodule
