module fwdclk_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       found_valid,
  input  logic [3:0] found_band,
  input  logic [4:0] found_n,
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
  output logic       restart_bottom,
  output logic       n_written
);
  localparam logic [1:0] CTRL = 2'd0, NDIV = 2'd1, BAND = 2'd2, TRIM = 2'd3;

  logic fits, refuse, known, ctrl_high, band_high;

  // BAND_OVR more than one band above the band the last search chose for this N
  assign known = found_valid && found_n == ndiv;
  assign ctrl_high = known && wdata[2] && {1'b0, band} > {1'b0, found_band} + 5'd1;
  assign band_high = known && band_ovr && {1'b0, wdata[3:0]} > {1'b0, found_band} + 5'd1;

  // a write with a bit set outside its field, an N outside 16 to 24, or one that would take the ring too far
  // above the searched band, changes nothing
  assign fits = addr == CTRL ? wdata[6:4] == 3'd0 && !ctrl_high
              : addr == NDIV ? wdata[7:5] == 3'd0 && wdata[4:0] >= 5'd16 && wdata[4:0] <= 5'd24
              : addr == BAND ? wdata[7:4] == 4'd0 && !band_high
              : wdata[7:5] == 3'd0;

  assign refuse = we && !fits;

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
      n_written <= 1'b0;
    end else begin
      wrote <= we && fits;
      restart <= 1'b0;
      restart_bottom <= 1'b0;
      n_written <= 1'b0;
      if (we && fits)
        case (addr)
          CTRL: begin
            enable <= wdata[0];
            bypass <= wdata[1];
            band_ovr <= wdata[2];
            trim_ovr <= wdata[3];
            restart <= wdata[2] != band_ovr || wdata[3] != trim_ovr;
            restart_bottom <= band_ovr && !wdata[2];
          end
          NDIV: begin
            ndiv <= wdata[4:0];
            restart <= 1'b1;
            n_written <= 1'b1;
          end
          BAND: begin
            band <= wdata[3:0];
            restart <= band_ovr && wdata[3:0] != band;
          end
          default: begin
            trim <= wdata[4:0];
            restart <= trim_ovr && wdata[4:0] != trim;
          end
        endcase

      // ERR[3]: a refusal wins over a clear, and a refused CTRL write clears nothing
      if (refuse) refused <= 1'b1;
      else if (we && addr == CTRL && wdata[7]) refused <= 1'b0;
    end
endmodule
