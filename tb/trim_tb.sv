`timescale 1ns / 1ps

module trim_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [11:0] count_low = '0, count_high = '0;
  logic [2:0] b = 3'd4;
  logic done;
  logic [4:0] code;
  int failures = 0, checks = 0;

  fwdclk_trim dut (
    .clk(clk), .rst_n(rst_n), .start(start), .count_low(count_low), .count_high(count_high), .b(b),
    .done(done), .code(code));

  always #2 clk = !clk;

  initial begin
    int table_file, fields, low, high, ratio, expected, waited;
    string line;

    table_file = $fopen(`TRIM_TABLE, "r");
    if (table_file == 0) $fatal(1, "cannot open %s", `TRIM_TABLE);
    if ($fgets(line, table_file) == 0) $fatal(1, "empty trim table");
    #10 rst_n = 1'b1;

    while ($fgets(line, table_file) != 0) begin
      fields = $sscanf(line, "%d,%d,%d,%d,", low, high, ratio, expected);
      if (fields != 4) $fatal(1, "unreadable trim table row: %s", line);
      @(negedge clk);
      count_low = 12'(low);
      count_high = 12'(high);
      b = 3'(ratio / 4);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      waited = 0;
      while (!done && waited < 40) begin
        @(negedge clk);
        waited++;
      end
      checks++;
      if (!done || code != 5'(expected)) begin
        failures++;
        $display("FAIL counts %0d and %0d at N = %0d: code %0d, expected %0d%s", low, high, ratio, code,
                 expected, done ? "" : ", no answer");
      end
    end
    $fclose(table_file);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
