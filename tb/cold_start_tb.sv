`timescale 1ps/1fs

// Cold start of the model with the logic: reset, then N from +n= (24 when absent) until LOCK or +stop_us=, and
// +after_us= (1 when absent) in lock.
module cold_start_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       clk_out, lock;
  logic [2:0] status_state;
  logic [3:0] status_band, status_err;
  logic [4:0] status_trim;

  int  ratio = 24;
  real stop_us = 6.0;
  real after_us = 1.0;
  real locked_at = -1.0;

  fwdclk_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .clk_out(clk_out), .lock(lock), .status_state(status_state), .status_band(status_band),
    .status_trim(status_trim), .status_err(status_err));

  always #2000 ref_clk = !ref_clk;

  always @(posedge lock) if (locked_at < 0.0) locked_at = $realtime;

  task write_ndiv(input int value);
    @(negedge ref_clk) begin
      reg_we = 1'b1;
      reg_addr = 2'd1;
      reg_wdata = value;
    end
    @(negedge ref_clk) reg_we = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("n=%d", ratio));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("after_us=%f", after_us));
    #1 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    // the register port leaves reset a few reference cycles after RST_N
    repeat (4) @(negedge ref_clk);
    if (ratio != 24) write_ndiv(ratio);
    fork
      wait (lock === 1'b1);
      #(stop_us * 1e6);
    join_any
    disable fork;
    if (lock === 1'b1) #(after_us * 1e6);
    $display("lock_us %.4f state %0d band %0d trim %0d err %b", locked_at * 1e-6, status_state, status_band,
             status_trim, status_err);
    $display("vctrl %.4f phase_error_ps %.2f slips %0d locked_slips %0d shortest_half_ps %.1f violations %0d",
             dut.analog.lpf.vctrl_now(), dut.slips.phase_error_ps, dut.slips.slip_count, dut.slips.locked_slip_count,
             dut.shortest_half_ps(), dut.violations());
    $finish;
  end

endmodule
