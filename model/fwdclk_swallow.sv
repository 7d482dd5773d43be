`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_swallow (
  input  logic       fp,
  input  logic [2:0] nb,
  input  logic [1:0] na,
  output logic       mc,
  output logic       fdiv
);
  import fwdclk_params::*;

  int program_count = 0;
  int swallow_count = 0;
  int index = 0;
  int violations = 0;

  initial begin
    mc = 1'b0;
    fdiv = 1'b0;
  end

  // B and A load on the FP edge that ends the FDIV pulse; MC selects divide by 5 for the first A prescaler cycles
  always @(posedge fp) begin
    if (index >= program_count - 1) begin
      index = 0;
      if ($isunknown(nb) || $isunknown(na)) begin
        report($sformatf("NB = %b, NA = %b loaded", nb, na));
        program_count = 6;
        swallow_count = 0;
      end else begin
        program_count = nb;
        swallow_count = na;
        if (program_count < swallow_count || 4 * program_count + swallow_count < 16
            || 4 * program_count + swallow_count > 24)
          report($sformatf("B = %0d, A = %0d loaded (N = %0d)", program_count, swallow_count,
                           4 * program_count + swallow_count));
      end
    end else
      index++;
    fdiv <= #(SWC_FDIV_DELAY_PS) (index == program_count - 1);
    mc <= #(SWC_MC_DELAY_PS) (index < swallow_count);
  end

  task report(input string message);
    violations++;
    if (violations <= 10) $display("%t fwdclk_swallow: %s", $realtime, message);
  endtask

endmodule
