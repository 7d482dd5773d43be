// FP runs at up to 2 GHz, too fast for an 11-bit increment in one cycle at the slow corner, so the low
// four bits count every edge and the upper bits take their registered carry one edge later. A carry
// still pending when the window closes lands on the next edge, long before the count is read. The
// count stops at all ones through a registered flag, set on the edge that reaches it; the upper bits'
// all-ones flag is registered too, since they change only on the edge after the low bits wrap.
module fwdclk_fcount_edges #(
  parameter int BITS = 11
) (
  input  logic            fp,
  input  logic            rst_n,
  input  logic            gate,
  output logic            counting,
  output logic [BITS-1:0] count
);
  localparam int LOW = 4;

  logic meta, last, carry, top, full;
  logic [LOW-1:0] low;
  logic [BITS-LOW-1:0] high;

  assign count = {high, low};

  always_ff @(posedge fp or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      counting <= 1'b0;
      last <= 1'b0;
      low <= '0;
      high <= '0;
      carry <= 1'b0;
      top <= 1'b0;
      full <= 1'b0;
    end else begin
      meta <= gate;
      counting <= meta;
      last <= counting;
      if (counting && !last) begin
        low <= LOW'(1);
        high <= '0;
        carry <= 1'b0;
        top <= 1'b0;
        full <= 1'b0;
      end else begin
        top <= &high;
        full <= full || counting && top && low == LOW'(2 ** LOW - 2);
        carry <= counting && !full && &low;
        if (counting && !full) low <= low + 1'b1;
        if (carry) high <= high + 1'b1;
      end
    end
endmodule
