module fwdclk_stall #(
  parameter int STALL_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] beat,
  output logic       stalled
);
  localparam int QUIET_BITS = $clog2(STALL_CYCLES + 1);

  logic [1:0] beat_ref, beat_last;
  logic [QUIET_BITS-1:0] quiet;

  fwdclk_sync #(.WIDTH(2)) sync_beat (.clk(clk), .rst_n(rst_n), .d(beat), .q(beat_ref));

  // an FDIV edge moves the Gray count by one, so every change is a whole one even when the two
  // clocks are aligned
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 2'b00;
      quiet <= '0;
      stalled <= 1'b0;
    end else begin
      beat_last <= beat_ref;
      if (beat_ref != beat_last) quiet <= '0;
      else if (quiet != QUIET_BITS'(STALL_CYCLES)) quiet <= quiet + 1'b1;
      stalled <= quiet == QUIET_BITS'(STALL_CYCLES);
    end
endmodule
