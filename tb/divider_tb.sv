`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

// Ring cycles in each FDIV period of the vco, prescaler and swallow models (+band= +vctrl= +n= +periods=).
module divider_tb;
  import fwdclk_segment::*;

  logic     ck, ckb, mc, fp, fdiv;
  logic [2:0] nb;
  logic [1:0] na;
  segment_t segment;
  real      vdd = fwdclk_params::VDD_V;
  int       band_code, ratio, periods;
  real      vctrl;
  int       edges = 0;

  fwdclk_vco vco (.en(1'b1), .bias_ready(1'b1), .band(band_code[3:0]), .segment(segment), .vdd(vdd), .ck(ck),
                  .ckb(ckb));
  fwdclk_prescaler prescaler (.ck(ck), .mc(mc), .fp(fp));
  fwdclk_swallow swallow (.fp(fp), .nb(nb), .na(na), .mc(mc), .fdiv(fdiv));

  always @(posedge ck) edges++;

  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("vctrl=%f", vctrl)
        || !$value$plusargs("n=%d", ratio) || !$value$plusargs("periods=%d", periods))
      $fatal(1, "divider_tb needs +band= +vctrl= +n= +periods=");
    if (band_code < 0 || band_code > 15 || ratio < 16 || ratio > 24 || periods < 1)
      $fatal(1, "divider_tb: band %0d, N = %0d or %0d periods out of range", band_code, ratio, periods);
    nb = ratio / 4;
    na = ratio % 4;
    segment = pack(0.0, vctrl, 0.0, 0.0, 0.0);
    repeat (2) @(posedge fdiv);
    for (int period = 0; period < periods; period++) begin
      edges = 0;
      @(posedge fdiv);
      $display("period %0d cycles %0d", period, edges);
    end
    $display("violations %0d", swallow.violations);
    $finish;
  end

endmodule
