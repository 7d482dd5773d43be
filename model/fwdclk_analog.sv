`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

module fwdclk_analog (
  input  logic       ref_clk,
  input  logic       en,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [2:0] nb,
  input  logic [1:0] na,
  input  logic       force_vctrl,
  input  logic [1:0] sel,
  input  logic       dump,
  input  logic       wclr,
  input  logic       out_en,
  input  logic       bypass,
  output logic       clk_out,
  output logic       fdiv,
  output logic       fp,
  output logic       wide,
  output logic       holdup,
  output logic       holddn
);
  import fwdclk_params::*;
  import fwdclk_segment::*;

  // supply for the ladder taps, set by testbenches while running
  real vdd = VDD_V;

  logic bias_ready;
  logic up, dn;
  logic ck, ckb, ock;
  logic mc;
  logic env;
  real  current_ua;
  real  vctrl;
  segment_t segment;

  fwdclk_bias bias (.en(en), .ready(bias_ready));

  fwdclk_pfd pfd (.ref_clk(ref_clk), .fb(fdiv), .wclr(wclr), .up(up), .dn(dn), .wide(wide));

  fwdclk_cp cp (.up(up), .dn(dn), .holdup(holdup), .holddn(holddn), .dump(dump), .trim(trim),
                .bias_ready(bias_ready), .current_ua(current_ua));

  fwdclk_lpf lpf (.current_ua(current_ua), .force_vctrl(force_vctrl), .sel(sel), .bias_ready(bias_ready),
                  .vdd(vdd), .holdup(holdup), .holddn(holddn), .vctrl(vctrl), .segment(segment));

  fwdclk_vco vco (.en(en), .bias_ready(bias_ready), .band(band), .segment(segment), .vdd(vdd), .ck(ck), .ckb(ckb));

  fwdclk_prescaler prescaler (.ck(ck), .mc(mc), .fp(fp));

  fwdclk_swallow swallow (.fp(fp), .nb(nb), .na(na), .mc(mc), .fdiv(fdiv));

  fwdclk_tap tap (.ck(ck), .ock(ock));

  fwdclk_retime retime (.ck(ock), .d(out_en), .clr(en !== 1'b1), .q(env));

  fwdclk_outbuf outbuf (.ck(ock), .ref_clk(ref_clk), .env(env), .enr(bypass), .out(clk_out));

  function automatic int violations();
    return lpf.violations + swallow.violations + outbuf.violations;
  endfunction

endmodule
