`timescale 1ps / 1fs

module logic_tb;
  logic ref_clk = 1'b0, rst_n = 1'b1;
  logic ref_run = 1'b1;
  real ref_ps = 4000.0;
  logic reg_we = 1'b0;
  logic [1:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;

  logic fdiv, fp, wide, holdup, holddn;
  logic en, force_vctrl, dump, wclr, out_en, bypass, lock;
  logic [3:0] band, status_band, status_err;
  logic [4:0] trim, status_trim;
  logic [2:0] nb, status_state;
  logic [1:0] na, sel;

  int failures = 0, checks = 0;
  string scenario = "start";

  localparam logic [1:0] CTRL = 2'd0, NDIV = 2'd1, BAND = 2'd2, TRIM = 2'd3;
  localparam int TRIM_GAIN = 684;
  localparam real GAIN = 0.62;
  localparam real STEP = 1.074;

  // plant
`ifdef IDEAL_RING
  fwdclk_logic core (.*);

  ideal_ring ring (
    .ref_clk(ref_clk), .en(en), .band(band), .nb(nb), .na(na), .force_vctrl(force_vctrl), .sel(sel),
    .wclr(wclr), .fp(fp), .fdiv(fdiv), .wide(wide), .holdup(holdup), .holddn(holddn));

  task automatic set_slowest(input real ghz);
    ring.slowest_ghz = ghz;
  endtask

  task automatic set_offset(input real ps);
    ring.offset_ps = ps;
  endtask
`endif

  always begin
    #(ref_ps / 2);
    if (ref_run) ref_clk = !ref_clk;
  end

  always @(ref_ps) ring.ref_ps = ref_ps;

  // checks and their record
  task automatic check(input string what, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0t ns [%s] %s", $realtime / 1000, scenario, what);
    end
  endtask

  task automatic write(input logic [1:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
    // the sequence answers within three cycles
    repeat (3) @(negedge ref_clk);
  endtask

  // polled at 1 ns, so that a stopped reference cannot hang the bench
  task automatic wait_state(input logic [2:0] code, input int limit_ns, output logic reached);
    int waited;
    waited = 0;
    while (status_state != code && waited < limit_ns) begin
      #1000;
      waited++;
    end
    reached = status_state == code;
  endtask

  task automatic wait_lock(input int limit_ns, output int took_ns);
    took_ns = 0;
    while (!(status_state == 3'd6 && lock && out_en === (bypass ? 1'b0 : 1'b1)) && took_ns < limit_ns) begin
      #1000;
      took_ns++;
    end
  endtask

  task automatic expect_lock(input string what, input int limit_ns);
    int took;
    wait_lock(limit_ns, took);
    check($sformatf("%s: locked after %0d ns, limit %0d ns", what, took, limit_ns), took < limit_ns);
  endtask

  // monitors

  // bands counted by the search, in order
  int searched[64];
  int searches = 0;
  logic [7:0] states_bypassed = '0;
  real out_fell = 0.0, bypass_fell = 0.0;
  int both_on = 0, short_gap = 0, out_unlocked = 0, error_lock = 0;

  always @(posedge core.count_start)
    if (status_state == 3'd3 && sel == 2'd0 && searches < 64) begin
      searched[searches] = band;
      searches++;
    end

  always @(status_state or bypass) if (bypass) states_bypassed[status_state] = 1'b1;

  always @(negedge out_en) out_fell = $realtime;
  always @(negedge bypass) bypass_fell = $realtime;
  always @(posedge bypass) if ($realtime - out_fell < 2 * ref_ps) short_gap++;
  always @(posedge out_en) if ($realtime - bypass_fell < 2 * ref_ps && bypass_fell > 0) short_gap++;

  always @(out_en or bypass or lock or status_state or status_err) begin
    #1;
    if (out_en && bypass) both_on++;
    if (out_en && !lock) out_unlocked++;
    if (status_err[2:0] != 0 && (lock || out_en || status_state != 3'd7)) error_lock++;
  end

  task automatic clear_search;
    searches = 0;
  endtask

  function automatic string searched_list();
    string text;
    text = "";
    for (int i = 0; i < searches; i++) text = {text, $sformatf(" %0d", searched[i])};
    return text;
  endfunction

  function automatic logic monotone();
    for (int i = 2; i < searches; i++)
      if ((searched[i] - searched[i - 1]) != (searched[1] - searched[0])) return 1'b0;
    return searches < 2 || searched[1] - searched[0] == 1 || searched[1] - searched[0] == -1;
  endfunction

  // the code nearest the trim rule for count slopes within two counts of the ideal one
  function automatic logic trim_fits(input int code, input real slowest, input int chosen, input int n);
    real slope, error, least;
    int b, best;
    b = n / 4;
    slope = 2.0 * 64 * b * slowest * STEP ** chosen * GAIN * (0.644 - 0.356) / (n * 1e3 / ref_ps);
    for (int offset = -2; offset <= 2; offset++) begin
      best = 0;
      least = 1e9;
      for (int candidate = 0; candidate < 32; candidate++) begin
        error = (24.0 + candidate) * (slope + offset) - TRIM_GAIN * b;
        if (error < 0) error = -error;
        if (error < least) begin
          least = error;
          best = candidate;
        end
      end
      if (code == best) return 1'b1;
    end
    return 1'b0;
  endfunction

  task automatic expect_locked_at(input string what, input int chosen, input int n);
    check($sformatf("%s: band %0d, expected %0d", what, band, chosen), band == chosen);
    check($sformatf("%s: trim %0d off the rule", what, trim), trim_fits(trim, ring.slowest_ghz, chosen, n));
    check($sformatf("%s: NB %0d, NA %0d for N = %0d", what, nb, na, n), nb == n / 4 && na == n % 4);
    check($sformatf("%s: status_err %b", what, status_err), status_err == 4'b0000);
  endtask

  // cases
  initial begin
    logic reached;
    int took;
    logic steady;

    // cold start at N = 24, then at 16 and 20 written during the bias step
    scenario = "cold start N = 24";
    set_slowest(2.15);
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    clear_search();
    expect_lock("cold start", 6000);
    expect_locked_at("cold start", 14, 24);
    check("cold search from band 0, upward", searches > 0 && searched[0] == 0 && monotone());

    for (int pass = 0; pass < 2; pass++) begin
      int n;
      n = pass == 0 ? 16 : 20;
      scenario = $sformatf("cold start N = %0d", n);
      rst_n = 1'b0;
      #20000 rst_n = 1'b1;
      wait_state(3'd1, 100, reached);
      write(NDIV, 8'(n));
      clear_search();
      expect_lock("cold start", 6000);
      expect_locked_at("cold start", n == 16 ? 9 : 12, n);
      check("cold search from band 0", searches > 0 && searched[0] == 0 && monotone());
    end

    // relock after an N write, downward from the current band
    scenario = "N write 24 to 16";
    write(NDIV, 8'd24);
    expect_lock("relock to 24", 3000);
    clear_search();
    write(NDIV, 8'd16);
    #(3 * ref_ps);
    check("LOCK low within 3 reference cycles of the write", !lock && !out_en);
    expect_lock("relock", 3000);
    expect_locked_at("relock", 9, 16);
    check($sformatf("relock search from band 14 down in 7 steps, bands%s", searched_list()),
          searches == 7 && searched[0] == 14 && monotone());

    // the closer of the last two bands, in both orders
    scenario = "closer band upward";
    set_slowest(2.10);
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    expect_lock("cold start", 6000);
    expect_locked_at("upper band closer", 15, 24);
    scenario = "closer band downward";
    clear_search();
    write(NDIV, 8'd16);
    expect_lock("relock", 3000);
    expect_locked_at("lower band closer", 9, 16);

    // N = 23 uses the swallow counter
    scenario = "N = 23";
    set_slowest(2.15);
    write(NDIV, 8'd23);
    expect_lock("relock", 3000);
    check($sformatf("NB %0d, NA %0d", nb, na), nb == 3'd5 && na == 2'd3);

    // refused writes change nothing but ERR[3]
    scenario = "refused writes";
    write(NDIV, 8'd24);
    expect_lock("relock", 3000);
    steady = 1'b1;
    fork
      begin
        write(NDIV, 8'd25);
        write(NDIV, 8'd15);
        write(NDIV, 8'd0);
        write(NDIV, 8'd31);
        #500000;
      end
      repeat (600) begin
        #1000;
        if (!(lock && out_en && status_state == 3'd6 && nb == 3'd6 && na == 2'd0)) steady = 1'b0;
      end
    join
    check("LOCK, output and N undisturbed by refused writes", steady);
    check("ERR[3] set", status_err == 4'b1000);
    write(CTRL, 8'h81);
    #(3 * ref_ps);
    check("ERR[3] cleared by CTRL[7]", status_err == 4'b0000);
    check("still locked after the clear", lock && out_en && status_state == 3'd6);

    // a hold in lock drops LOCK, and the search starts from the current band
    scenario = "hold while locked";
    clear_search();
    force core.holdup = 1'b1;
    #(10 * ref_ps);
    check("LOCK low during a 10-cycle hold", !lock && !out_en);
    release core.holdup;
    expect_lock("relock after the hold", 3000);
    expect_locked_at("relock after the hold", 14, 24);
    check("search from the current band", searches > 0 && searched[0] == 14);

    // REF-to-FDIV offset through +-50 ps
    scenario = "phase offset";
    for (int offset = -50; offset <= 50; offset += 25) begin
      set_offset(offset);
      steady = 1'b1;
      repeat (500) begin
        #1000;
        if (!(lock && out_en)) steady = 1'b0;
      end
      check($sformatf("LOCK held at %0d ps", offset), steady);
    end
    clear_search();
    write(NDIV, 8'd20);
    expect_lock("relock at +50 ps", 3000);
    set_offset(-50);
    write(NDIV, 8'd24);
    expect_lock("relock at -50 ps", 3000);
    set_offset(0);

    // the reference stops
    scenario = "reference stops";
    @(posedge ref_clk) ref_run = 1'b0;
    took = 0;
    while (lock && took < 200) begin
      #1000;
      took++;
    end
    check($sformatf("LOCK low %0d ns after the last reference edge, limit 64", took), !lock && !out_en && took <= 64);
    #1000000 ref_run = 1'b1;
    expect_lock("relock once the reference returns", 3000);

    // reference beyond the fastest band, then a search from band 0 again
    scenario = "reference above every band";
    set_slowest(1.5);
    write(NDIV, 8'd24);
    wait_state(3'd7, 3000, reached);
    check("error state", reached && status_err == 4'b0001 && !lock && !out_en);
    check("band 15 counted at V2 before the error", band == 4'd15);
    set_slowest(2.15);
    clear_search();
    write(NDIV, 8'd24);
    expect_lock("lock after the error", 6000);
    check("search after an error from band 0", searches > 0 && searched[0] == 0 && monotone());

    scenario = "reference below every band";
    set_slowest(5.0);
    write(NDIV, 8'd16);
    wait_state(3'd7, 3000, reached);
    check("error state", reached && status_err == 4'b0010 && !lock && !out_en && band == 4'd0);

    // targets in the outer half of the end bands
    scenario = "target above VMID of band 0";
    set_slowest(4.35);
    write(NDIV, 8'd16);
    expect_lock("lock", 6000);
    expect_locked_at("outer half of band 0", 0, 16);

    scenario = "target above VMID of band 15";
    set_slowest(1.9193);
    write(NDIV, 8'd24);
    expect_lock("lock", 6000);
    expect_locked_at("outer half of band 15", 15, 24);

    // overrides
    scenario = "BAND_OVR";
    set_slowest(2.15);
    write(BAND, 8'd10);
    write(NDIV, 8'd16);
    expect_lock("lock", 3000);
    clear_search();
    write(CTRL, 8'h05);
    expect_lock("lock on BAND", 3000);
    check("no search", searches == 0 && band == 4'd10);
    clear_search();
    write(CTRL, 8'h01);
    expect_lock("lock after BAND_OVR cleared", 6000);
    expect_locked_at("after BAND_OVR cleared", 9, 16);
    check("search from band 0", searches > 0 && searched[0] == 0 && monotone());

    // a BAND_OVR band whose clamp falls 0.1% short: the loop slips against VHI with HOLDUP set, and the
    // short phase errors between slips must not count as lock
    scenario = "BAND_OVR band short of the target";
    set_slowest(6.0 * 0.999 / (1.0 + GAIN * 0.18) / STEP ** 10);
    write(NDIV, 8'd24);
    write(CTRL, 8'h05);
    steady = 1'b1;
    took = 0;
    while (status_state != 3'd7 && took < 12000) begin
      #1000;
      took++;
      if (lock || out_en) steady = 1'b0;
    end
    check("no LOCK while slipping against the clamp", steady);
    check("lock error after the retry", status_state == 3'd7 && status_err == 4'b0100);
    set_slowest(2.15);
    write(CTRL, 8'h01);
    write(NDIV, 8'd16);
    expect_lock("lock after the slipping band", 6000);

    scenario = "TRIM_OVR";
    write(TRIM, 8'd21);
    write(CTRL, 8'h09);
    expect_lock("lock on TRIM", 3000);
    check("trim from the register", trim == 5'd21 && status_trim == 5'd21);
    write(CTRL, 8'h01);
    expect_lock("lock with a measured trim", 3000);
    expect_locked_at("measured trim", 9, 16);

    // no lock within the timeout, twice
    scenario = "lock timeout";
    force core.wide = 1'b1;
    write(NDIV, 8'd24);
    wait_state(3'd7, 14000, reached);
    check("error state after one retry", reached && status_err == 4'b0100);
    release core.wide;
    write(NDIV, 8'd24);
    expect_lock("lock after the timeout error", 6000);

    // bypass in every state
    scenario = "bypass";
    write(CTRL, 8'h03);
    #(10 * ref_ps);
    check("bypass on, output gate off", bypass && !out_en && lock);
    write(NDIV, 8'd16);
    expect_lock("relock in bypass", 3000);
    set_slowest(1.0);
    write(NDIV, 8'd24);
    wait_state(3'd7, 3000, reached);
    check("error reached in bypass", reached && bypass);
    set_slowest(2.15);
    write(CTRL, 8'h02);
    #(10 * ref_ps);
    write(CTRL, 8'h03);
    expect_lock("lock in bypass", 6000);
    check($sformatf("bypass seen in states %b", states_bypassed), states_bypassed == 8'hff);
    write(CTRL, 8'h01);
    expect_lock("output back", 100);

    // an N write in every state
    scenario = "N writes in every state";
    for (int code = 0; code < 8; code++) begin
      int n;
      n = code % 2 == 0 ? 16 : 23;
      set_slowest(code == 7 ? 1.0 : 2.15);
      if (code <= 1) write(CTRL, 8'h00);
      if (code == 1) write(CTRL, 8'h01);
      else if (code > 1) write(NDIV, 8'd20);
      wait_state(3'(code), 6000, reached);
      check($sformatf("state %0d reached", code), reached);
      set_slowest(2.15);
      write(NDIV, 8'(n));
      if (code == 0) write(CTRL, 8'h01);
      expect_lock($sformatf("lock after the write in state %0d", code), 6000);
      check($sformatf("N = %0d after the write in state %0d", n, code), nb == 3'(n / 4) && na == 2'(n % 4));
    end

    check($sformatf("%0d times both output gates on", both_on), both_on == 0);
    check($sformatf("%0d gate changes without a 2-cycle gap", short_gap), short_gap == 0);
    check($sformatf("%0d times the output on without LOCK", out_unlocked), out_unlocked == 0);
    check($sformatf("%0d times an error flag outside the error state or with LOCK", error_lock), error_lock == 0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
