`timescale 1ps/1fs
`include "fwdclk_params.svh"

module model_tb;
  import fwdclk_params::*;

  localparam real REF_HALF_PS = 2000.0;
  localparam real LOCK_TIMEOUT_US = 8.0;
  localparam real DROP_TIMEOUT_US = 0.2;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       clk_out, lock;
  logic [2:0] status_state;
  logic [3:0] status_band;
  logic [4:0] status_err;
  logic [4:0] status_trim;

  fwdclk_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .clk_out(clk_out), .lock(lock), .status_state(status_state), .status_band(status_band),
    .status_trim(status_trim), .status_err(status_err));

  bit  ref_running = 1'b1;
  real last_ref_rise = 0.0;

  always #(REF_HALF_PS) if (ref_running) ref_clk = !ref_clk;

  always @(posedge ref_clk) last_ref_rise = $realtime;

  string name;
  int    ratio = 24;
  real   written_at;

  task write_register(input int address, input int value);
    @(negedge ref_clk) begin
      reg_we = 1'b1;
      reg_addr = address;
      reg_wdata = value;
    end
    @(posedge ref_clk) written_at = $realtime;
    @(negedge ref_clk) reg_we = 1'b0;
  endtask

  // LOCK at the given level within timeout_us: 1 if it came, 0 if not
  task automatic await_lock(input logic level, input real timeout_us, output bit came);
    came = 1'b0;
    fork
      begin
        wait (lock === level);
        came = 1'b1;
      end
      #(timeout_us * 1e6);
    join_any
    disable fork;
  endtask

  task reset_release(output real released);
    #1 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    released = $realtime;
    // the register port leaves reset a few reference cycles after RST_N
    repeat (4) @(negedge ref_clk);
  endtask

  task summary();
    $display("summary slips %0d locked_slips %0d shortest_half_ps %.1f violations %0d lock %0d", dut.slips.slip_count,
             dut.slips.locked_slip_count, dut.shortest_half_ps(), dut.violations(), lock === 1'b1);
  endtask

  task cold();
    real released;
    bit came;
    reset_release(released);
    if (ratio != 24) write_register(1, ratio);
    await_lock(1'b1, LOCK_TIMEOUT_US, came);
    $display("cold n %0d locked %0d us %.4f band %0d trim %0d err %0d", ratio, came, ($realtime - released) * 1e-6,
             status_band, status_trim, status_err);
    #1000000;
  endtask

  task relock();
    string path;
    int file, value, index, previous;
    bit came, dropped;
    real started;
    if (!$value$plusargs("sequence=%s", path)) $fatal(1, "model_tb: relock needs +sequence=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    if ($fscanf(file, "%d", previous) != 1) $fatal(1, "model_tb: %s is empty", path);
    ratio = previous;
    cold();
    index = 0;
    while ($fscanf(file, "%d", value) == 1) begin
      // a few reference cycles more each time, so that writes meet the loop at different phases
      repeat (index % 7) @(negedge ref_clk);
      write_register(1, value);
      started = written_at;
      await_lock(1'b0, DROP_TIMEOUT_US, dropped);
      await_lock(1'b1, LOCK_TIMEOUT_US, came);
      $display("relock from %0d to %0d dropped %0d locked %0d us %.4f band %0d trim %0d err %0d", previous, value,
               dropped, came, ($realtime - started) * 1e-6, status_band, status_trim, status_err);
      previous = value;
      index++;
      #300000;
    end
    $fclose(file);
  endtask

  task lol();
    int level;
    bit came;
    if (!$value$plusargs("level=%d", level)) $fatal(1, "model_tb: lol needs +level=");
    cold();
    if (level) @(posedge ref_clk) ref_running = 1'b0;
    else @(negedge ref_clk) ref_running = 1'b0;
    await_lock(1'b0, 40 * 2 * REF_HALF_PS * 1e-6, came);
    $display("lol level %0d dropped %0d periods %.3f", level, came, ($realtime - last_ref_rise) / (2 * REF_HALF_PS));
  endtask

  task override();
    int band;
    real drift, run_us, high_ps, rose, released;
    if (!$value$plusargs("band=%d", band) || !$value$plusargs("drift=%f", drift) ||
        !$value$plusargs("run_us=%f", run_us))
      $fatal(1, "model_tb: override needs +band=, +drift= and +run_us=");
    dut.analog.vco.drift = drift;
    reset_release(released);
    if (ratio != 24) write_register(1, ratio);
    write_register(2, band);
    write_register(0, 8'h05);
    high_ps = 0.0;
    rose = $realtime;
    fork
      #(run_us * 1e6);
      forever begin
        @(posedge lock) rose = $realtime;
        @(negedge lock) high_ps += $realtime - rose;
      end
    join_any
    disable fork;
    if (lock === 1'b1) high_ps += $realtime - rose;
    $display("override band %0d drift %.6f lock_high_us %.4f state %0d err %0d", band, drift, high_ps * 1e-6,
             status_state, status_err);
  endtask

  task drift();
    string side;
    real target, final_drift, ramp_us, run_us;
    int steps;
    bit dropped, came;
    if (!$value$plusargs("side=%s", side) || !$value$plusargs("ramp_us=%f", ramp_us) ||
        !$value$plusargs("run_us=%f", run_us))
      $fatal(1, "model_tb: drift needs +side=, +ramp_us= and +run_us=");
    cold();
    target = ratio * 0.25;

    // far enough that the band cannot hold the target inside its window
    if (side == "high") final_drift = 0.97 * target / ring_vhi_ghz(status_band);
    else if (side == "low") final_drift = 1.03 * target / ring_vlo_ghz(status_band);
    else $fatal(1, "model_tb: side is high or low, not %s", side);
    steps = 200;
    for (int step = 1; step <= steps; step++)
      #(ramp_us * 1e6 / steps) dut.analog.vco.drift = 1.0 + (final_drift - 1.0) * step / steps;
    await_lock(1'b0, run_us, dropped);
    await_lock(1'b1, run_us, came);
    $display("drift side %s to %.4f dropped %0d relocked %0d band %0d trim %0d err %0d", side, final_drift, dropped,
             came, status_band, status_trim, status_err);
    #(run_us * 1e6);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_tb needs +case=");
    void'($value$plusargs("n=%d", ratio));
    if (name == "cold") cold();
    else if (name == "relock") relock();
    else if (name == "lol") lol();
    else if (name == "override") override();
    else if (name == "drift") drift();
    else $fatal(1, "model_tb: unknown case %s", name);
    summary();
    $finish;
  end

endmodule
