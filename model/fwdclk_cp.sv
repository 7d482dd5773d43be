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

  // Near alignment the transistor pump gives cp_gain times its DC current for each ps of phase error, and its DC
  // current once the lead passes CP_SPAN_PS. The model gives the lone part of a pulse the higher current for its
  // first CP_SPAN_PS, which leaves the same charge per period at every lead.
  logic lone, boost;
  real lone_since;

  initial boost = 1'b0;

  assign lone = (up === 1'b1) != (dn === 1'b1);

  always @(lone) begin
    lone_since = $realtime;
    boost = lone && CP_SPAN_PS > 0.0;
    if (boost) fork end_boost(lone_since); join_none
  end

  task automatic end_boost(input real since);
    #(CP_SPAN_PS);
    if (lone_since == since) boost = 1'b0;
  endtask

  // an unknown control steers the current away, as an undriven gate would leave the switch
  always @* begin
    current_ua = 0.0;
    if (bias_ready === 1'b1 && dump === 1'b0 && !$isunknown(trim)) begin
      if (up === 1'b1 && holdup === 1'b0) current_ua += cp_up_ua(int'(trim));
      if (dn === 1'b1 && holddn === 1'b0) current_ua -= cp_dn_ua(int'(trim));
      if (boost) current_ua *= cp_gain(int'(trim));
    end
  end

endmodule
