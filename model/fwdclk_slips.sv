`timescale 1ps/1fs

// Cycle slips between the reference and FDIV, judged from the model's own edges and not from LOCK. The edge
// counts are compared on the falling edge of REF, half a period away from the aligned rising edges, so an edge
// pair that swaps order in lock is not a slip.
module fwdclk_slips (
  input logic ref_clk,
  input logic fdiv,
  input logic lock
);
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

  always @(negedge ref_clk) begin
    // reference edge minus the nearest FDIV edge
    if (last_fdiv > last_ref && last_ref - fdiv_before > last_fdiv - last_ref) phase_error_ps = last_ref - last_fdiv;
    else if (last_fdiv > last_ref) phase_error_ps = last_ref - fdiv_before;
    else phase_error_ps = last_ref - last_fdiv;

    if (lead_known && ref_edges - fdiv_edges != lead) begin
      slip_count++;
      if (lock === 1'b1) begin
        locked_slip_count++;
        if (locked_slip_count <= 10) $display("%t fwdclk_slips: cycle slip while LOCK is high", $realtime);
      end
    end
    lead = ref_edges - fdiv_edges;
    lead_known = 1'b1;
  end

endmodule
