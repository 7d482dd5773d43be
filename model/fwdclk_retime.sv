`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_retime (
  input  logic ck,
  input  logic d,
  input  logic clr,
  output logic q
);
  import fwdclk_params::*;

  initial q = 1'b0;

  always @(negedge ck or posedge clr)
    if (clr === 1'b1) q <= 1'b0;
    else q <= #(RETIME_DELAY_PS) d;

endmodule
