`timescale 1ns / 1ps

module reset_tb;
  logic ref_clk = 1'b0, fp = 1'b0, fdiv = 1'b0;
  logic rst_n = 1'b1;
  logic ref_run = 1'b0, fp_run = 1'b0;
  logic checking = 1'b0;

  logic en, force_vctrl, dump, wclr, out_en, bypass, lock;
  logic [3:0] band, status_band;
  logic [4:0] status_err;
  logic [4:0] trim, status_trim;
  logic [2:0] nb, status_state;
  logic [1:0] na, sel;

  fwdclk_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .reg_we(1'b0), .reg_addr(2'd0), .reg_wdata(8'd0),
    .fdiv(fdiv), .fp(fp), .wide(1'b0), .holdup(1'b0), .holddn(1'b0),
    .en(en), .band(band), .trim(trim), .nb(nb), .na(na),
    .force_vctrl(force_vctrl), .sel(sel), .dump(dump), .wclr(wclr),
    .out_en(out_en), .bypass(bypass), .lock(lock),
    .status_state(status_state), .status_band(status_band),
    .status_trim(status_trim), .status_err(status_err));

  localparam int WIDTH = 41;

  logic [WIDTH-1:0] outputs, unknown;
  int checks = 0;

  // every output bit, in port order
  assign outputs = {en, band, trim, nb, na, force_vctrl, sel, dump, wclr, out_en, bypass, lock,
                    status_state, status_band, status_trim, status_err};

  // REF at 250 MHz, FP at 1 GHz, FDIV one FP period in six
  always #2 if (ref_run) ref_clk = !ref_clk; else ref_clk = 1'b0;

  initial begin : prescaler
    int phase;
    phase = 0;
    forever begin
      #0.5;
      if (fp_run) begin
        fp = !fp;
        if (fp) begin
          fdiv = phase == 0;
          phase = phase == 5 ? 0 : phase + 1;
        end
      end
    end
  end

  initial unknown = '0;

  task automatic sample;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    checks++;
  endtask

  always #0.1 if (checking) sample();
  always @(outputs) if (checking) #0 sample();

  initial begin
    // power-up with every clock stopped
    #5 rst_n = 1'b0;
    #1 checking = 1'b1;
    #44 rst_n = 1'b1;
    #50 {ref_run, fp_run} = 2'b11;
    #3000 {ref_run, fp_run} = 2'b00;
    #200 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #100 {ref_run, fp_run} = 2'b11;
    #2000 rst_n = 1'b0;

    // reset with the clocks running
    #20 rst_n = 1'b1;
    #1000 ref_run = 1'b0;
    #500 ref_run = 1'b1;
    #500 fp_run = 1'b0;
    #500 fp_run = 1'b1;
    #500;

    if (unknown != '0) $display("outputs ever unknown: %b (en first, status_err last)", unknown);
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end
endmodule
