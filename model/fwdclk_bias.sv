`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_bias (
  input  logic en,
  output logic ready
);
  import fwdclk_params::*;

  int number = 0;
  int timer = 0;

  initial ready = 1'b0;

  // a delayed write of its own number, so a later EN change retires the timer
  always @(en) begin
    number++;
    ready = 1'b0;
    if (en === 1'b1) timer <= #(BIAS_START_NS * 1e3) number;
  end

  always @(timer) if (timer == number && en === 1'b1) ready = 1'b1;

endmodule
