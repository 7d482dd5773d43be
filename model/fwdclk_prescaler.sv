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
  real last_edge = -1e9;
  real credit = 0.0;

  initial fp = 1'b0;

  // Above PSC_REACH_GHZ each input edge counts for the share of an edge that the transistor prescaler counted at
  // that frequency, so a band beyond the reach divides by as much more as the circuit did, or not at all.
  always @(posedge ck) begin
    real ghz;
    ghz = 1e3 / ($realtime - last_edge);
    last_edge = $realtime;
    credit += (ghz > PSC_REACH_GHZ) ? psc_share(ghz) : 1.0;
    while (credit >= 1.0) begin
      credit -= 1.0;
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
