`timescale 1ns / 1ps

module lockdet_tb;
  logic ref_clk = 1'b0, fdiv = 1'b0, rst_n = 1'b0;
  logic armed = 1'b0, wide = 1'b0, holdup = 1'b0, holddn = 1'b0;
  logic ref_run = 1'b1, fdiv_run = 1'b1;
  real fdiv_period = 4.0, offset = 0.0;
  logic lock, wclr;
  int failures = 0, checks = 0;

  fwdclk_lockdet dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fdiv(fdiv), .armed(armed),
    .wide(wide), .holdup(holdup), .holddn(holddn), .lock(lock), .wclr(wclr));

  always #2 if (ref_run) ref_clk = !ref_clk;

  // FDIV one FP period wide, its rising edge offset from the rising edge of REF
  initial begin
    #(20 + offset);
    forever begin
      fdiv = fdiv_run;
      #0.6 fdiv = 1'b0;
      #(fdiv_period - 0.6);
    end
  end

  // the detector's WIDE flag, held until WCLR
  always @(posedge wclr) wide = 1'b0;

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // FDIV cycles until LOCK rises, at most limit
  task automatic cycles_to_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge fdiv);
      cycles++;
    end
  endtask

  task automatic cycles_to_loss(input int limit, output int cycles);
    cycles = 0;
    while (lock && cycles < limit) begin
      @(posedge fdiv);
      cycles++;
    end
  endtask

  initial begin
    int cycles;
    #10 rst_n = 1'b1;
    #40;

    // 32 clean cycles after arming, plus the synchroniser
    @(posedge fdiv) armed = 1'b1;
    cycles_to_lock(100, cycles);
    check($sformatf("lock after %0d FDIV cycles, expected 33 to 37", cycles), cycles >= 33 && cycles <= 37);

    // WIDE drops LOCK and is cleared
    @(posedge fdiv) #1 wide = 1'b1;
    cycles_to_loss(10, cycles);
    check($sformatf("loss %0d cycles after WIDE, expected at most 4", cycles), !lock && cycles <= 4);
    repeat (4) @(posedge fdiv);
    check("WIDE cleared by WCLR", !wide);
    cycles_to_lock(100, cycles);
    check($sformatf("relock after %0d cycles, expected 29 to 36", cycles), cycles >= 29 && cycles <= 36);

    // a hold of 3 cycles in lock is kept, one of 6 is not
    @(posedge fdiv) #1 holdup = 1'b1;
    repeat (3) @(posedge fdiv);
    #1 holdup = 1'b0;
    repeat (4) @(posedge fdiv);
    check("LOCK kept through a 3-cycle hold", lock);
    #1 holddn = 1'b1;
    cycles_to_loss(10, cycles);
    check($sformatf("loss %0d cycles into a hold, expected 5 to 7", cycles), !lock && cycles >= 5 && cycles <= 7);
    #1 holddn = 1'b0;

    // a short hold restarts the count before lock
    repeat (20) @(posedge fdiv);
    #1 holdup = 1'b1;
    repeat (2) @(posedge fdiv);
    #1 holdup = 1'b0;
    cycles_to_lock(100, cycles);
    check($sformatf("lock %0d cycles after a hold while counting, expected 32 to 36", cycles),
          cycles >= 32 && cycles <= 36);

    // reference stopped
    @(posedge ref_clk) ref_run = 1'b0;
    cycles_to_loss(16, cycles);
    check($sformatf("loss %0d FDIV cycles after the reference stopped, expected at most 8", cycles),
          !lock && cycles <= 8);
    ref_run = 1'b1;
    cycles_to_lock(100, cycles);
    check("relock after the reference returned", lock);

    // FDIV stopped in lock: disarming clears LOCK without an FDIV edge, and it stays low until FDIV runs again
    fdiv_run = 1'b0;
    #20 armed = 1'b0;
    #1 check("LOCK cleared by disarming with FDIV stopped", !lock);
    armed = 1'b1;
    #200 check("LOCK low when rearmed with FDIV stopped", !lock);
    fdiv_run = 1'b1;
    cycles_to_lock(100, cycles);
    check($sformatf("lock %0d cycles after FDIV returned, expected 33 to 37", cycles), cycles >= 33 && cycles <= 37);

    // disarmed
    @(posedge fdiv) #1 armed = 1'b0;
    repeat (3) @(posedge fdiv);
    #1 check("LOCK low once disarmed", !lock);

    // a 10% frequency error, either way, never locks
    fdiv_period = 4.4;
    armed = 1'b1;
    cycles_to_lock(200, cycles);
    check("no lock with FDIV 10% slow", !lock);
    fdiv_period = 3.6;
    cycles_to_lock(200, cycles);
    check("no lock with FDIV 10% fast", !lock);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
