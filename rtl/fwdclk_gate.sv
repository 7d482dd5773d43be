module fwdclk_gate #(
  parameter int GAP_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bypass_req,
  input  logic out_req,
  output logic out_ok,
  output logic bypass
);
  localparam int GAP_BITS = $clog2(GAP_CYCLES + 1);

  logic [GAP_BITS-1:0] quiet;

  // both gates stay shut for GAP_CYCLES before either opens (break before make)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_ok <= 1'b0;
      bypass <= 1'b0;
      quiet <= '0;
    end else begin
      if (out_ok || bypass) quiet <= '0;
      else if (quiet != GAP_BITS'(GAP_CYCLES)) quiet <= quiet + 1'b1;

      if (!out_req || bypass_req) out_ok <= 1'b0;
      else if (!bypass && quiet == GAP_BITS'(GAP_CYCLES)) out_ok <= 1'b1;

      if (!bypass_req) bypass <= 1'b0;
      else if (!out_ok && quiet == GAP_BITS'(GAP_CYCLES)) bypass <= 1'b1;
    end
endmodule
