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
  output logic [4:0] status_err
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

  // Ring cycles in each reference period against N. A prescaler that drops edges locks FDIV cleanly with the ring
  // at a multiple of N x REF, which the slip count never sees, so two periods in a row more than one cycle off
  // with LOCK high count as a slip while locked.
  int ring_cycles = 0;
  int off_periods = 0;
  int ratio_now = 24;

  always @(posedge analog.ck) ring_cycles++;

  always @(posedge ref_clk) begin
    if (lock === 1'b1 && (ring_cycles > ratio_now + 1 || ring_cycles < ratio_now - 1)) begin
      off_periods++;
      if (off_periods == 2) begin
        slips.slip_count++;
        slips.locked_slip_count++;
        $display("%t fwdclk_model: %0d ring cycles in a reference period at N = %0d while LOCK is high", $realtime,
                 ring_cycles, ratio_now);
      end
    end else
      off_periods = 0;
    ring_cycles = 0;
    ratio_now = 4 * nb + na;
  end

  function automatic int violations();
    return analog.violations() + slips.locked_slip_count;
  endfunction

  function automatic real shortest_half_ps();
    return analog.outbuf.shortest_half_ps;
  endfunction

endmodule
