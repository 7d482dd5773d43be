`timescale 1ps/1fs
`include "fwdclk_params.svh"

module fwdclk_bias (
  input  logic en,
  output logic ready
);
  import fwdclk_params::*;

  always begin
    ready = 1'b0;
    wait (en === 1'b1);
    fork
      #(BIAS_START_NS * 1e3) ready = 1'b1;
      wait (en !== 1'b1);
    join_any
    disable fork;
    wait (en !== 1'b1);
  end

endmodule
