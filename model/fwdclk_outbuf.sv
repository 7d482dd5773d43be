`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_outbuf (
  input  logic ck,
  input  logic ref_clk,
  input  logic env,
  input  logic enr,
  output logic out
);
  import fwdclk_params::*;

  localparam real SHORTEST_ALLOWED_PS = 70.0;

  logic enr_retimed;
  logic gated;
  real  last_edge = -1e9;
  real  shortest_half_ps = 1e9;
  int   violations = 0;

  initial begin
    enr_retimed = 1'b0;
    out = 1'b0;
  end

  always @(negedge ref_clk) enr_retimed <= enr;

  assign gated = (ck && env) || (ref_clk && enr_retimed);

  always @(gated) out <= #(OUTBUF_DELAY_PS) gated;

  always @(out) begin
    if ($realtime - last_edge < shortest_half_ps) shortest_half_ps = $realtime - last_edge;
    if ($realtime - last_edge < SHORTEST_ALLOWED_PS)
      report($sformatf("CLK_OUT half-period %.1f ps", $realtime - last_edge));
    last_edge = $realtime;
  end

  task report(input string message);
    violations++;
    if (violations <= 10) $display("%t fwdclk_outbuf: %s", $realtime, message);
  endtask

endmodule
