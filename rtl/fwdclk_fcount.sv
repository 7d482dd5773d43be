module fwdclk_fcount #(
  parameter int BITS = 11,
  parameter int DRAIN_LIMIT = 16
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [6:0]    periods,
  input  logic          fp,
  input  logic          fp_rst_n,
  output logic          busy,
  output logic          done,
  output logic [BITS:0] count
);
  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} phase_t;

  phase_t phase;
  logic gate, seen, echo, echo_ref;
  logic [6:0] timer, length;
  logic rise_gate, fall_gate;
  logic [BITS-1:0] rises, falls;

  // window on REF_CLK
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      gate <= 1'b0;
      seen <= 1'b0;
      timer <= '0;
      length <= '0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase <= OPEN;
            gate <= 1'b1;
            seen <= 1'b0;
            timer <= '0;
            length <= periods;
          end
        OPEN: begin
          if (echo_ref) seen <= 1'b1;
          timer <= timer + 7'd1;
          if (timer == length - 7'd1) begin
            phase <= DRAIN;
            gate <= 1'b0;
            timer <= '0;
          end
        end
        default: begin
          timer <= timer + 7'd1;
          // FP counts are read once the closed window has come back through the synchroniser.
          // An FP that never answered, or that stopped inside the window, reads zero.
          if (!echo_ref || timer == 7'(DRAIN_LIMIT - 1)) begin
            phase <= IDLE;
            done <= 1'b1;
            count <= seen && !echo_ref ? rises + falls : '0;
          end
        end
      endcase
    end

  assign busy = phase != IDLE;

  fwdclk_sync sync_echo (.clk(ref_clk), .rst_n(rst_n), .d(echo), .q(echo_ref));

  // rising and falling edges of FP, each synchronised on its own so that each count has its own quantisation
  fwdclk_fcount_edges #(.BITS(BITS)) rising (
    .fp(fp), .rst_n(fp_rst_n), .gate(gate), .counting(rise_gate), .count(rises));

  fwdclk_fcount_edges #(.BITS(BITS)) falling (
    .fp(!fp), .rst_n(fp_rst_n), .gate(gate), .counting(fall_gate), .count(falls));

  always_ff @(posedge fp or negedge fp_rst_n)
    if (!fp_rst_n) echo <= 1'b0;
    else echo <= rise_gate || fall_gate;
endmodule
