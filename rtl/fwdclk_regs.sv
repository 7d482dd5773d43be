module fwdclk_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic       enable,
  output logic       bypass,
  output logic       band_ovr,
  output logic       trim_ovr,
  output logic [4:0] ndiv,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       refused,
  output logic       wrote,
  output logic       restart,
  output logic       restart_bottom
);
  localparam logic [1:0] CTRL = 2'd0, NDIV = 2'd1, BAND = 2'd2, TRIM = 2'd3;

  logic ndiv_ok;
  assign ndiv_ok = wdata[4:0] >= 5'd16 && wdata[4:0] <= 5'd24;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      bypass <= 1'b0;
      band_ovr <= 1'b0;
      trim_ovr <= 1'b0;
      ndiv <= 5'd24;
      band <= 4'd8;
      trim <= 5'd16;
      refused <= 1'b0;
      wrote <= 1'b0;
      restart <= 1'b0;
      restart_bottom <= 1'b0;
    end else begin
      wrote <= 1'b0;
      restart <= 1'b0;
      restart_bottom <= 1'b0;
      if (we)
        case (addr)
          CTRL: begin
            enable <= wdata[0];
            bypass <= wdata[1];
            band_ovr <= wdata[2];
            trim_ovr <= wdata[3];
            if (wdata[7]) refused <= 1'b0;
            wrote <= 1'b1;
            restart <= wdata[2] != band_ovr || wdata[3] != trim_ovr;
            restart_bottom <= band_ovr && !wdata[2];
          end
          NDIV:
            if (ndiv_ok) begin
              ndiv <= wdata[4:0];
              wrote <= 1'b1;
              restart <= 1'b1;
            end else
              refused <= 1'b1;
          BAND: begin
            band <= wdata[3:0];
            wrote <= 1'b1;
            restart <= band_ovr && wdata[3:0] != band;
          end
          TRIM: begin
            trim <= wdata[4:0];
            wrote <= 1'b1;
            restart <= trim_ovr && wdata[4:0] != trim;
          end
        endcase
    end
endmodule
