`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       holdup,
  input  logic       holddn,
  input  logic       dump,
  input  logic [4:0] trim,
  input  logic       bias_ready,
  output real        current_ua
);
  import fwdclk_params::*;

  // an unknown control steers the current away, as an undriven gate would leave the switch
  always @* begin
    current_ua = 0.0;
    if (bias_ready === 1'b1 && dump === 1'b0 && !$isunknown(trim)) begin
      if (up === 1'b1 && holdup === 1'b0) current_ua += cp_up_ua(int'(trim));
      if (dn === 1'b1 && holddn === 1'b0) current_ua -= cp_dn_ua(int'(trim));
    end
  end

endmodule
