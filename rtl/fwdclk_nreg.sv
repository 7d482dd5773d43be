module fwdclk_nreg (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [4:0] ndiv,
  input  logic       fdiv,
  input  logic       fdiv_rst_n,
  output logic [2:0] nb,
  output logic [1:0] na,
  output logic       settled
);
  logic [4:0] held;
  logic req, req_fdiv, ack, ack_ref;

  // request side: held stays put until the FDIV side has acknowledged it
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      held <= 5'd24;
      req <= 1'b0;
    end else if (req == ack_ref && held != ndiv) begin
      held <= ndiv;
      req <= !req;
    end

  assign settled = req == ack_ref && held == ndiv;

  fwdclk_sync sync_req (.clk(fdiv), .rst_n(fdiv_rst_n), .d(req), .q(req_fdiv));
  fwdclk_sync sync_ack (.clk(ref_clk), .rst_n(rst_n), .d(ack), .q(ack_ref));

  // the swallow counters load on the FP edge that ends the FDIV pulse, so a code that
  // changes just after FDIV rises is whole by then
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      nb <= 3'd6;
      na <= 2'd0;
      ack <= 1'b0;
    end else if (req_fdiv != ack) begin
      nb <= held[4:2];
      na <= held[1:0];
      ack <= req_fdiv;
    end
endmodule
