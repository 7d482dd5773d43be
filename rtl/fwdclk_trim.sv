module fwdclk_trim #(
  parameter int TRIM_GAIN = 684,
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [COUNT_BITS-1:0] count_low,
  input  logic [COUNT_BITS-1:0] count_high,
  input  logic [2:0]            b,
  output logic                  done,
  output logic [4:0]            code
);
  localparam int WIDE = COUNT_BITS + 10;

  logic busy;
  logic signed [WIDE-1:0] slope, product, goal;

  assign goal = WIDE'(TRIM_GAIN) * $signed({1'b0, b});

  // lowest code whose (24 + code + 1/2) times the slope reaches TRIM_GAIN times B, one code a cycle, so a tie
  // between two codes goes to the lower one and a slope of zero or less ends at code 31
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      code <= '0;
      slope <= '0;
      product <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        code <= '0;
        slope <= WIDE'(count_high) - WIDE'(count_low);
        product <= 24 * (WIDE'(count_high) - WIDE'(count_low));
      end else if (busy) begin
        if (code == 5'd31 || 2 * product + slope >= 2 * goal) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          code <= code + 5'd1;
          product <= product + slope;
        end
      end
    end
endmodule
