`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       clk_out,
  output logic       lock,
  output logic [2:0] status_state,
  output logic [3:0] status_band,
  output logic [4:0] status_trim,
  output logic [3:0] status_err
);
  import fwdclk_params::*;

  logic       en, force_vctrl, dump, wclr, out_en, bypass;
  logic [3:0] band;
  logic [4:0] trim;
  logic [2:0] nb;
  logic [1:0] na, sel;
  logic       fdiv, fp, wide, holdup, holddn;

  fwdclk_logic core (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .fdiv(fdiv), .fp(fp), .wide(wide), .holdup(holdup), .holddn(holddn),
    .en(en), .band(band), .trim(trim), .nb(nb), .na(na), .force_vctrl(force_vctrl), .sel(sel), .dump(dump),
    .wclr(wclr), .out_en(out_en), .bypass(bypass), .lock(lock),
    .status_state(status_state), .status_band(status_band), .status_trim(status_trim), .status_err(status_err));

  fwdclk_analog analog (
    .ref_clk(ref_clk), .en(en), .band(band), .trim(trim), .nb(nb), .na(na), .force_vctrl(force_vctrl), .sel(sel),
    .dump(dump), .wclr(wclr), .out_en(out_en), .bypass(bypass), .clk_out(clk_out), .fdiv(fdiv), .fp(fp),
    .wide(wide), .holdup(holdup), .holddn(holddn));

  fwdclk_slips slips (.ref_clk(ref_clk), .fdiv(fdiv), .lock(lock));

  function automatic int violations();
    return analog.violations() + slips.locked_slip_count;
  endfunction

  function automatic real shortest_half_ps();
    return analog.outbuf.shortest_half_ps;
  endfunction

endmodule
