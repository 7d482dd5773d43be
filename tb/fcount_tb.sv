`timescale 1ns / 1ps

module fcount_tb;
  logic ref_clk = 1'b0, fp = 1'b0, rst_n = 1'b0;
  logic start = 1'b0;
  logic [6:0] periods = 7'd16;
  logic busy, done;
  logic [11:0] count;
  real fp_half = 0.5, fp_high = 0.5;
  logic fp_run = 1'b1;
  int failures = 0, checks = 0;

  fwdclk_fcount dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .periods(periods),
    .fp(fp), .fp_rst_n(rst_n), .busy(busy), .done(done), .count(count));

  always #2 ref_clk = !ref_clk;

  // FP with its own high time, so that a duty cycle away from half shows
  initial forever begin
    if (fp_run) begin
      fp = 1'b1;
      #(fp_high);
      fp = 1'b0;
      #(2 * fp_half - fp_high);
    end else
      #0.25;
  end

  task automatic measure(input int window, output int result);
    @(negedge ref_clk);
    periods = 7'(window);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    for (int cycle = 0; cycle < window + 40 && !done; cycle++) @(negedge ref_clk);
    result = done ? int'(count) : -1;
  endtask

  task automatic expect_count(input string what, input int window, input real low, input real high);
    int result;
    measure(window, result);
    checks++;
    if (result < low || result > high) begin
      failures++;
      $display("FAIL %s: count %0d, expected %0.1f to %0.1f", what, result, low, high);
    end
  endtask

  initial begin
    #10 rst_n = 1'b1;
    #20;

    // both edges over 16 and 64 reference periods
    expect_count("1 GHz, 16 periods", 16, 127, 129);
    expect_count("1 GHz, 64 periods", 64, 511, 513);
    fp_half = 0.4; fp_high = 0.4;
    expect_count("1.25 GHz, 16 periods", 16, 159, 161);
    fp_half = 0.26; fp_high = 0.26;
    expect_count("1.92 GHz, 64 periods", 64, 984, 986);
    fp_half = 0.04; fp_high = 0.04;
    expect_count("12.5 GHz, 64 periods, both counts saturated", 64, 4094, 4094);
    fp_half = 0.12; fp_high = 0.12;
    expect_count("4.17 GHz, 64 periods, through every carry", 64, 2132, 2135);
    fp_half = 1.1; fp_high = 0.7;
    expect_count("455 MHz with a 32% low time", 16, 57, 60);

    // an FP that stops reads zero, never the last window's count
    fp_half = 0.5; fp_high = 0.5;
    expect_count("1 GHz before stopping", 16, 127, 129);
    fp_run = 1'b0;
    expect_count("FP stopped", 16, 0, 0);
    fp_run = 1'b1;
    expect_count("1 GHz again", 16, 127, 129);
    fork
      expect_count("FP stopping inside the window", 64, 0, 0);
      #100 fp_run = 1'b0;
    join
    fp_run = 1'b1;
    expect_count("1 GHz after the stop", 16, 127, 129);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
