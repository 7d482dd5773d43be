`timescale 1ps/1fs
`include "fwdclk_params.svh"

// Phase step response of the analog model with fixed codes, N = 24. Prints one line per reference cycle:
// cycle, reference edge (ns) and phase error (reference edge minus FDIV edge, ps).
module step_tb;
  import fwdclk_params::*;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam int  SETTLE_EDGES = 4;

  logic       ref_clk = 1'b0;
  logic [3:0] band;
  logic [4:0] trim;
  logic       dump = 1'b1;
  logic       clk_out, fdiv, fp, wide, holdup, holddn;

  int  band_code, trim_code, cycle_count;
  real vctrl_start, step_ps;
  real fdiv_edge = -1e9, fdiv_before = -1e9;
  int  fdiv_edges = 0;

  fwdclk_analog analog (
    .ref_clk(ref_clk), .en(1'b1), .band(band), .trim(trim), .nb(3'd6), .na(2'd0), .force_vctrl(1'b0), .sel(2'd0),
    .dump(dump), .wclr(1'b0), .out_en(1'b0), .bypass(1'b0), .clk_out(clk_out), .fdiv(fdiv), .fp(fp), .wide(wide),
    .holdup(holdup), .holddn(holddn));

  always @(posedge fdiv) begin
    fdiv_before = fdiv_edge;
    fdiv_edge = $realtime;
    fdiv_edges++;
  end

  task pulse(input real at_ps, input real width_ps);
    #(at_ps - $realtime) ref_clk = 1'b1;
    #(width_ps) ref_clk = 1'b0;
  endtask

  // nearest FDIV edge to a reference edge, looked up half a period later
  task automatic report(input int cycle, input real reference);
    real nearest;
    #(reference + REF_PERIOD_PS / 2.0 - 1.0 - $realtime);
    nearest = fdiv_edge;
    if (fdiv_edge > reference && reference - fdiv_before < fdiv_edge - reference) nearest = fdiv_before;
    $display("cycle %0d ref_ns %.4f error_ps %.3f", cycle, reference * 1e-3, reference - nearest);
  endtask

  initial begin
    real next_fdiv, first_edge;
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("vctrl=%f", vctrl_start) || !$value$plusargs("step_ps=%f", step_ps)
        || !$value$plusargs("cycles=%d", cycle_count))
      $fatal(1, "step_tb needs +band= +trim= +vctrl= +step_ps= +cycles=");
    if (band_code < 0 || band_code > 15 || trim_code < 0 || trim_code > 31 || cycle_count < 1
        || step_ps <= -REF_PERIOD_PS / 4.0 || step_ps >= REF_PERIOD_PS / 4.0)
      $fatal(1, "step_tb: band %0d, trim %0d, step %.1f ps or %0d cycles out of range", band_code, trim_code,
             step_ps, cycle_count);
    band = band_code;
    trim = trim_code;
    $display("corner %s band %0d trim %0d vctrl %.4f step_ps %.1f", CORNER, band_code, trim_code, vctrl_start,
             step_ps);
    analog.lpf.preset(vctrl_start);

    // open loop until the ring and divider run steadily, then predict the next FDIV edge
    wait (fdiv_edges == SETTLE_EDGES);
    next_fdiv = fdiv_edge + (fdiv_edge - fdiv_before);
    first_edge = next_fdiv + step_ps;

    // a narrow reference pulse clears the DN state left by the open-loop FDIV edges, then the pump is released
    pulse(first_edge - REF_PERIOD_PS / 2.0, REF_PERIOD_PS / 8.0);
    #(REF_PERIOD_PS / 8.0) dump = 1'b0;

    for (int cycle = 0; cycle < cycle_count; cycle++) begin
      fork report(cycle, first_edge + cycle * REF_PERIOD_PS); join_none
      pulse(first_edge + cycle * REF_PERIOD_PS, REF_PERIOD_PS / 2.0);
    end
    #(REF_PERIOD_PS);
    $display("done cycles %0d violations %0d", cycle_count, analog.violations());
    $finish;
  end

endmodule
