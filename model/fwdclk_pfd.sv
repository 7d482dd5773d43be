`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic wclr,
  output logic up,
  output logic dn,
  output logic wide
);
  import fwdclk_params::*;

  real up_since, dn_since;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
  end

  always @(posedge ref_clk) up <= #(PFD_CLK_Q_PS) 1'b1;
  always @(posedge fb) dn <= #(PFD_CLK_Q_PS) 1'b1;

  // both flops set: the delayed AND clears them together, which sets the reset on-time
  always @(up or dn)
    if (up && dn) begin
      up <= #(PFD_RESET_PS) 1'b0;
      dn <= #(PFD_RESET_PS) 1'b0;
    end

  // width flag
  always @(posedge up) begin
    up_since = $realtime;
    fork check_up(up_since); join_none
  end

  always @(posedge dn) begin
    dn_since = $realtime;
    fork check_dn(dn_since); join_none
  end

  task automatic check_up(input real since);
    #(PFD_WIDE_PS);
    if (up === 1'b1 && up_since == since && wclr !== 1'b1) wide = 1'b1;
  endtask

  task automatic check_dn(input real since);
    #(PFD_WIDE_PS);
    if (dn === 1'b1 && dn_since == since && wclr !== 1'b1) wide = 1'b1;
  endtask

  always @(wclr) if (wclr === 1'b1) wide = 1'b0;

endmodule
