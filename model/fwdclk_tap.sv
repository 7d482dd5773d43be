`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_tap (
  input  logic ck,
  output logic ock
);
  import fwdclk_params::*;

  real last_rise = -1.0;

  initial ock = 1'b0;

  // share of the period high at a frequency, straight between the two measured points and flat beyond them
  function automatic real duty(input real ghz);
    if (ghz <= OUT_DUTY_LOW_GHZ) return OUT_DUTY_LOW;
    if (ghz >= OUT_DUTY_HIGH_GHZ) return OUT_DUTY_HIGH;
    return OUT_DUTY_LOW + (ghz - OUT_DUTY_LOW_GHZ) * (OUT_DUTY_HIGH - OUT_DUTY_LOW) /
           (OUT_DUTY_HIGH_GHZ - OUT_DUTY_LOW_GHZ);
  endfunction

  // CK's own half-periods are equal, so the fall moves by (2 duty - 1) times the high half just ended. Both edges
  // take TAP_DELAY_PS, which leaves room for a fall that comes early; one due further ahead comes with CK's fall,
  // which takes a duty under 45% at 2 GHz.
  always @(posedge ck) begin
    last_rise = $realtime;
    ock <= #(TAP_DELAY_PS) 1'b1;
  end

  always @(negedge ck) begin
    real high, shift;
    high = $realtime - last_rise;
    shift = last_rise < 0.0 ? 0.0 : (2.0 * duty(0.5e3 / high) - 1.0) * high;
    if (shift < -TAP_DELAY_PS) shift = -TAP_DELAY_PS;
    ock <= #(TAP_DELAY_PS + shift) 1'b0;
  end

endmodule
