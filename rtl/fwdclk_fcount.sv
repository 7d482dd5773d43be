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
  localparam logic [BITS-1:0] FULL = '1;

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} phase_t;

  phase_t phase;
  logic gate, seen, echo, echo_ref;
  logic [6:0] timer, length;
  logic rise_meta, rise_gate, rise_last;
  logic fall_meta, fall_gate, fall_last;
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

  // rising edges of FP
  always_ff @(posedge fp or negedge fp_rst_n)
    if (!fp_rst_n) begin
      rise_meta <= 1'b0;
      rise_gate <= 1'b0;
      rise_last <= 1'b0;
      rises <= '0;
      echo <= 1'b0;
    end else begin
      rise_meta <= gate;
      rise_gate <= rise_meta;
      rise_last <= rise_gate;
      echo <= rise_gate || fall_gate;
      if (rise_gate && !rise_last) rises <= BITS'(1);
      else if (rise_gate && rises != FULL) rises <= rises + BITS'(1);
    end

  // falling edges of FP, synchronised on their own so that each count has its own quantisation
  always_ff @(negedge fp or negedge fp_rst_n)
    if (!fp_rst_n) begin
      fall_meta <= 1'b0;
      fall_gate <= 1'b0;
      fall_last <= 1'b0;
      falls <= '0;
    end else begin
      fall_meta <= gate;
      fall_gate <= fall_meta;
      fall_last <= fall_gate;
      if (fall_gate && !fall_last) falls <= BITS'(1);
      else if (fall_gate && falls != FULL) falls <= falls + BITS'(1);
    end
endmodule
