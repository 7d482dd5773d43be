`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

// Ring frequency of the vco model at a fixed band and VCTRL (+band= +vctrl=), with +drift= applied once it runs.
module ring_tb;
  import fwdclk_segment::*;

  localparam int SKIPPED = 10;
  localparam int COUNTED = 200;

  logic     ck, ckb;
  segment_t segment;
  real      vdd = fwdclk_params::VDD_V;
  int       band_code;
  real      vctrl, first, last;
  real      drift = 1.0;

  fwdclk_vco vco (.en(1'b1), .bias_ready(1'b1), .band(band_code[3:0]), .segment(segment), .vdd(vdd), .ck(ck),
                  .ckb(ckb));

  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("vctrl=%f", vctrl))
      $fatal(1, "ring_tb needs +band= +vctrl=");
    if (band_code < 0 || band_code > 15) $fatal(1, "ring_tb: band %0d out of range", band_code);
    void'($value$plusargs("drift=%f", drift));
    segment = pack(0.0, vctrl, 0.0, 0.0, 0.0);
    repeat (SKIPPED) @(posedge ck);
    vco.drift = drift;
    @(posedge ck);
    first = $realtime;
    repeat (COUNTED) @(posedge ck);
    last = $realtime;
    $display("frequency_ghz %.6f", COUNTED / (last - first) * 1e3);
    $finish;
  end

endmodule
