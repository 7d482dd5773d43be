module fwdclk_lockdet #(
  parameter int LOCK_CYCLES = 32,
  parameter int STALE_CYCLES = 4,
  parameter int HOLD_CYCLES = 4
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fdiv,
  input  logic armed,
  input  logic wide,
  input  logic holdup,
  input  logic holddn,
  output logic lock,
  output logic wclr,
  output logic [1:0] beat
);
  localparam int GOOD_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int STALE_BITS = $clog2(STALE_CYCLES + 1);
  localparam int HELD_BITS = $clog2(HOLD_CYCLES + 1);

  logic [1:0] marker, marker_fdiv, marker_last, step;
  logic arm_n, armed_fdiv, wide_fdiv, holdup_fdiv, holddn_fdiv;
  logic clean, hold;
  logic [GOOD_BITS-1:0] good, good_next;
  logic [STALE_BITS-1:0] stale, stale_next;
  logic [HELD_BITS-1:0] held, held_next;

  // reference marker, a two-bit Gray count on the falling edge of REF_CLK away from the aligned
  // rising edges. Two bits also tell one reference edge in an FDIV period from two.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) marker <= 2'b00;
    else marker <= {marker[0], !marker[1]};

  fwdclk_sync #(.WIDTH(5)) sync_in (
    .clk(fdiv), .rst_n(rst_n),
    .d({marker, wide, holdup, holddn}),
    .q({marker_fdiv, wide_fdiv, holdup_fdiv, holddn_fdiv}));

  // the loop opening clears the lock count and flag at once, since a stopped divider gives no edge to clear
  // them, and the release waits two FDIV edges
  assign arm_n = rst_n && armed;

  fwdclk_reset_sync release_arm (.clk(fdiv), .rst_n(arm_n), .rst_sync_n(armed_fdiv));

  // reference edges in the last FDIV period, from Gray to binary
  assign step = {marker_fdiv[1], ^marker_fdiv} - {marker_last[1], ^marker_last};
  assign hold = holdup_fdiv || holddn_fdiv;
  assign clean = step == 2'd1 && !wide_fdiv && !hold;

  always_comb begin
    good_next = !clean ? '0 : good == GOOD_BITS'(LOCK_CYCLES) ? good : good + 1'b1;
    stale_next = step != 2'd0 ? '0 : stale == STALE_BITS'(STALE_CYCLES) ? stale : stale + 1'b1;
    held_next = !hold ? '0 : held == HELD_BITS'(HOLD_CYCLES) ? held : held + 1'b1;
  end

  // FDIV activity, a two-bit Gray count read on REF_CLK
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) beat <= 2'b00;
    else beat <= {beat[0], !beat[1]};

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) begin
      marker_last <= 2'b00;
      wclr <= 1'b0;
    end else begin
      marker_last <= marker_fdiv;
      wclr <= wide_fdiv;
    end

  // lock count and loss of lock
  always_ff @(posedge fdiv or negedge armed_fdiv)
    if (!armed_fdiv) begin
      good <= '0;
      stale <= '0;
      held <= '0;
      lock <= 1'b0;
    end else begin
      good <= good_next;
      stale <= stale_next;
      held <= held_next;
      if (lock)
        lock <= !(wide_fdiv || stale_next == STALE_BITS'(STALE_CYCLES) || held_next == HELD_BITS'(HOLD_CYCLES));
      else
        lock <= good_next == GOOD_BITS'(LOCK_CYCLES);
    end
endmodule
