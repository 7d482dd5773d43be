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

  // Cycle slips between the reference and FDIV, judged from the model's own edges and not from LOCK. The edge
  // counts are compared on the falling edge of REF, half a period away from the aligned rising edges, so an
  // edge pair that swaps order in lock is not a slip.
  int  ref_edges = 0;
  int  fdiv_edges = 0;
  int  lead = 0;
  bit  lead_known = 1'b0;
  int  slip_count = 0;
  int  locked_slip_count = 0;
  real phase_error_ps = 0.0;
  real last_ref = -1e9;
  real last_fdiv = -1e9;
  real fdiv_before = -1e9;

  always @(posedge ref_clk) begin
    ref_edges++;
    last_ref = $realtime;
  end

  always @(posedge fdiv) begin
    fdiv_edges++;
    fdiv_before = last_fdiv;
    last_fdiv = $realtime;
  end

  // reference edge minus the nearest FDIV edge
  always @(negedge ref_clk) begin
    if (last_fdiv > last_ref && last_ref - fdiv_before > last_fdiv - last_ref) phase_error_ps = last_ref - last_fdiv;
    else if (last_fdiv > last_ref) phase_error_ps = last_ref - fdiv_before;
    else phase_error_ps = last_ref - last_fdiv;
  end

  always @(negedge ref_clk) begin
    if (lead_known && ref_edges - fdiv_edges != lead) begin
      slip_count++;
      if (lock === 1'b1) begin
        locked_slip_count++;
        if (locked_slip_count <= 10) $display("%t fwdclk_model: cycle slip while LOCK is high", $realtime);
      end
    end
    lead = ref_edges - fdiv_edges;
    lead_known = 1'b1;
  end

  function automatic int violations();
    return analog.violations() + locked_slip_count;
  endfunction

  function automatic real shortest_half_ps();
    return analog.outbuf.shortest_half_ps;
  endfunction

endmodule
