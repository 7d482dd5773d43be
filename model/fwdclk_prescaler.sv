`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_prescaler (
  input  logic ck,
  input  logic mc,
  output logic fp
);
  import fwdclk_params::*;

  localparam int SAMPLE_EDGE = int'(PSC_MC_SAMPLE_CYCLES);

  int  count = 0;
  int  modulus = 4;
  real accepted = -1e9;

  initial fp = 1'b0;

  // above PSC_FMAX_GHZ the latches miss the edge that comes too soon after the last one they took, so the
  // prescaler divides by more and a band beyond its reach counts as too slow
  always @(posedge ck) begin
    if ($realtime - accepted >= 1e3 / PSC_FMAX_GHZ) begin
      accepted = $realtime;
      count++;
      // the core takes the modulus this many input cycles into each output cycle, so MC must have moved by then
      if (count == SAMPLE_EDGE) begin
        modulus = (mc === 1'b1) ? 5 : 4;
        fp <= #(PSC_FP_DELAY_PS) 1'b0;
      end
      if (count >= modulus) begin
        count = 0;
        fp <= #(PSC_FP_DELAY_PS) 1'b1;
      end
    end
  end

endmodule
