`timescale 1ps / 1fs
`ifndef IDEAL_RING
`include "fwdclk_params.svh"
`endif

module logic_tb;
  logic ref_clk = 1'b0, rst_n = 1'b1;
  logic ref_run = 1'b1;
  real ref_ps = 4000.0;
  logic reg_we = 1'b0;
  logic [1:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;

  logic fdiv, fp, wide, holdup, holddn;
  logic en, force_vctrl, dump, wclr, out_en, bypass, lock;
  logic [3:0] band, status_band;
  logic [4:0] status_err;
  logic [4:0] trim, status_trim;
  logic [2:0] nb, status_state;
  logic [1:0] na, sel;

  int failures = 0, checks = 0;
  int unreachable_flagged = 0;
  int listed_misses = 0, listed_checks = 0;
  logic listed = 1'b0;
  string scenario = "start";

  localparam logic [1:0] CTRL = 2'd0, NDIV = 2'd1, BAND = 2'd2, TRIM = 2'd3;
  localparam int TRIM_GAIN = 684;
  localparam int SEARCH_PERIODS = 16;
  localparam int TRIM_PERIODS = 64;
  localparam real VLO = 0.32, V1 = 0.356, VMID = 0.5, V2 = 0.644, VHI = 0.68;

  always begin
    #(ref_ps / 2);
    if (ref_run) ref_clk = !ref_clk;
  end

  // plant
  // holds and WIDE can be added at the logic's inputs, without touching the pump
  logic hold_added = 1'b0, wide_added = 1'b0;
  logic holdup_seen, wide_seen, ref_logic;

  assign holdup_seen = holdup || hold_added;
  assign wide_seen = wide || wide_added;

  fwdclk_logic core (
    .ref_clk(ref_logic), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .fdiv(fdiv), .fp(fp), .wide(wide_seen), .holdup(holdup_seen), .holddn(holddn),
    .en(en), .band(band), .trim(trim), .nb(nb), .na(na), .force_vctrl(force_vctrl), .sel(sel), .dump(dump),
    .wclr(wclr), .out_en(out_en), .bypass(bypass), .lock(lock),
    .status_state(status_state), .status_band(status_band), .status_trim(status_trim), .status_err(status_err));

`ifdef IDEAL_RING
  assign ref_logic = ref_clk;

  ideal_ring ring (
    .ref_clk(ref_clk), .en(en), .band(band), .nb(nb), .na(na), .force_vctrl(force_vctrl), .sel(sel),
    .wclr(wclr), .fp(fp), .fdiv(fdiv), .wide(wide), .holdup(holdup), .holddn(holddn));

  localparam real SLOWEST_GHZ = 2.15;

  always @(ref_ps) ring.ref_ps = ref_ps;

  task automatic set_speed(input real factor);
    ring.slowest_ghz = SLOWEST_GHZ * factor;
  endtask

  function automatic real speed();
    return ring.slowest_ghz / SLOWEST_GHZ;
  endfunction

  function automatic real tap_ghz(input int code, input real fraction);
    return ring.slowest_ghz * ring.step ** code * (1.0 + ring.gain * (fraction - 0.5));
  endfunction

  task automatic set_offset(input real ps);
    ring.offset_ps = ps;
  endtask

  function automatic int model_violations();
    return 0;
  endfunction

  function automatic int locked_slips();
    return 0;
  endfunction

  function automatic int other_violations();
    return 0;
  endfunction
`else
  // the blocks of fwdclk_model, with REF delayed on its way to the analog (FDIV late at the logic) or to the
  // logic (FDIV early)
  logic ref_analog = 1'b0, clk_out;
  real logic_delay_ps = 0.0, analog_delay_ps = 0.0;

  always @(ref_clk) ref_logic <= #(logic_delay_ps) ref_clk;
  always @(ref_clk) ref_analog <= #(analog_delay_ps) ref_clk;

  fwdclk_analog analog (
    .ref_clk(ref_analog), .en(en), .band(band), .trim(trim), .nb(nb), .na(na), .force_vctrl(force_vctrl),
    .sel(sel), .dump(dump), .wclr(wclr), .out_en(out_en), .bypass(bypass), .clk_out(clk_out), .fdiv(fdiv),
    .fp(fp), .wide(wide), .holdup(holdup), .holddn(holddn));

  fwdclk_slips slips (.ref_clk(ref_analog), .fdiv(fdiv), .lock(lock));

  task automatic set_speed(input real factor);
    analog.vco.drift = factor;
  endtask

  function automatic real speed();
    return analog.vco.drift;
  endfunction

  // the model's quadratic through its VLO, VMID and VHI frequencies
  function automatic real tap_ghz(input int code, input real fraction);
    real low, middle, high;
    low = fwdclk_params::ring_vlo_ghz(code);
    middle = fwdclk_params::ring_vmid_ghz(code);
    high = fwdclk_params::ring_vhi_ghz(code);
    return analog.vco.drift * (
        low * (fraction - 0.5) * (fraction - 0.68) / ((0.32 - 0.5) * (0.32 - 0.68))
      + middle * (fraction - 0.32) * (fraction - 0.68) / ((0.5 - 0.32) * (0.5 - 0.68))
      + high * (fraction - 0.32) * (fraction - 0.5) / ((0.68 - 0.32) * (0.68 - 0.5)));
  endfunction

  task automatic set_offset(input real ps);
    analog_delay_ps = ps > 0 ? ps : 0.0;
    logic_delay_ps = ps < 0 ? -ps : 0.0;
  endtask

  function automatic int model_violations();
    return analog.violations() + slips.locked_slip_count;
  endfunction

  function automatic int locked_slips();
    return slips.locked_slip_count;
  endfunction

  function automatic int other_violations();
    return analog.lpf.violations + analog.swallow.violations;
  endfunction

  // CLK_OUT half-periods and ring edges seen by the bench, apart from the model's own checks
  real half_edge = -1e9, shortest_half_ps = 1e9;
  int ring_edges = 0;

  always @(clk_out) begin
    if ($realtime - half_edge < shortest_half_ps) shortest_half_ps = $realtime - half_edge;
    half_edge = $realtime;
  end

  always @(posedge analog.ck) ring_edges++;
`endif

  // counts the logic should see
  function automatic real count(input int code, input real fraction, input int n, input int periods);
    return 2.0 * periods * (n / 4) * tap_ghz(code, fraction) * ref_ps / 1e3 / n;
  endfunction

  // band the search should keep, the closer of the two that bracket the target at VMID. It is -1 or -2 for a
  // reference above or below every band, and -3 where the two are within a count of each other.
  function automatic int expected_band(input int n);
    real target, below, above;
    target = 2.0 * SEARCH_PERIODS * (n / 4);
    if (count(15, VMID, n, SEARCH_PERIODS) < target)
      return count(15, V2, n, SEARCH_PERIODS) >= target ? 15 : -1;
    if (count(0, VMID, n, SEARCH_PERIODS) > target)
      return count(0, V1, n, SEARCH_PERIODS) <= target ? 0 : -2;
    for (int code = 0; code < 15; code++) begin
      below = count(code, VMID, n, SEARCH_PERIODS);
      above = count(code + 1, VMID, n, SEARCH_PERIODS);
      if (below < target && above >= target) begin
        if ((target - below) - (above - target) < 1.0 && (above - target) - (target - below) < 1.0) return -3;
        return target - below < above - target ? code : code + 1;
      end
    end
    return -3;
  endfunction

  // the code nearest the trim rule for count slopes within two counts of the ideal one
  function automatic logic trim_fits(input int code, input int chosen, input int n);
    real slope, error, least;
    int best;
    slope = count(chosen, V2, n, TRIM_PERIODS) - count(chosen, V1, n, TRIM_PERIODS);
    for (int offset = -2; offset <= 2; offset++) begin
      best = 0;
      least = 1e9;
      for (int candidate = 0; candidate < 32; candidate++) begin
        error = (24.0 + candidate) * (slope + offset) - TRIM_GAIN * (n / 4);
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

  // speed at which band code sits at VMID exactly fraction of the way from its count to the next band's
  function automatic real speed_between(input int code, input real fraction, input int n);
    real below, above;
    below = count(code, VMID, n, SEARCH_PERIODS) / speed();
    above = count(code + 1, VMID, n, SEARCH_PERIODS) / speed();
    return 2.0 * SEARCH_PERIODS * (n / 4) / (below + fraction * (above - below));
  endfunction

  // speed at which band code gives ratio times the target at the given tap
  function automatic real speed_at(input int code, input real fraction, input int n, input real ratio);
    return ratio * 2.0 * SEARCH_PERIODS * (n / 4) / (count(code, fraction, n, SEARCH_PERIODS) / speed());
  endfunction

  // checks of a listed case are counted apart, and a failure among them is printed as a miss
  task automatic check(input string what, input logic ok);
    if (listed) begin
      listed_checks++;
      if (ok !== 1'b1) begin
        listed_misses++;
        $display("miss: %0t ns [%s] %s", $realtime / 1000, scenario, what);
      end
    end else begin
      checks++;
      if (ok !== 1'b1) begin
        failures++;
        $display("FAIL %0t ns [%s] %s", $realtime / 1000, scenario, what);
      end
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

  // waits are polled at 1 ns, so that a stopped reference cannot hang the bench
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
    while (!(status_state == 3'd6 && lock && out_en === !bypass) && took_ns < limit_ns) begin
      #1000;
      took_ns++;
    end
  endtask

  task automatic expect_lock(input string what, input int limit_ns);
    int took;
    wait_lock(limit_ns, took);
    $display("note: %0t ns [%s] %s: locked after %0d ns", $realtime / 1000, scenario, what, took);
    check($sformatf("%s: locked after %0d ns, limit %0d ns", what, took, limit_ns), took < limit_ns);
  endtask

  task automatic expect_locked_at(input string what, input int chosen, input int n);
    check($sformatf("%s: band %0d, expected %0d", what, band, chosen), band == chosen || chosen == -3);
    check($sformatf("%s: trim %0d off the rule", what, trim), trim_fits(trim, band, n));
    check($sformatf("%s: NB %0d, NA %0d for N = %0d", what, nb, na, n), nb == n / 4 && na == n % 4);
    check($sformatf("%s: status_err %b", what, status_err), status_err == 5'b00000);
    check($sformatf("%s: status_band %0d, status_trim %0d", what, status_band, status_trim),
          status_band == band && status_trim == trim);
  endtask

  // speed changes are made while the output is held, since a sudden change under a running output would
  // be seen by the model's own checks as a short output pulse or a slip in lock
  task automatic cold_start(input int n, input real factor);
    // disabled first, because the asynchronous reset would cut a running output pulse short
    if (rst_n) write(CTRL, 8'h00);
    rst_n = 1'b0;
    #(2 * ref_ps) set_speed(factor);
    #20000 rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    if (n != 24) write(NDIV, 8'(n));
  endtask

  // monitors

  // bands counted by the search at VMID, in order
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

  always @(status_state or bypass) if (bypass) states_bypassed[status_state] = 1'b1;

  // every close follows PRESET_NS of force on one tap and band
  localparam real PRESET_NS = 160.0;
  real force_since = 0.0;
  int short_presets = 0, lock_rises = 0;
  logic [1:0] close_sel = 2'd0;

  always @(sel or band or posedge force_vctrl) if (force_vctrl) force_since = $realtime;
  always @(negedge force_vctrl) begin
    close_sel = sel;
    if ($realtime - force_since < PRESET_NS * 1000 - 1) begin
      short_presets++;
      $display("note: %0t ns [%s] loop closed after %0.1f ns of force on tap %0d", $realtime / 1000, scenario,
               ($realtime - force_since) / 1000, sel);
    end
  end
  always @(posedge lock) lock_rises++;

  always @(negedge out_en) out_fell = $realtime;
  always @(negedge bypass) bypass_fell = $realtime;
  always @(posedge bypass) if ($realtime - out_fell < 2 * ref_ps) short_gap++;
  always @(posedge out_en) if ($realtime - bypass_fell < 2 * ref_ps && bypass_fell > 0) short_gap++;

  always @(out_en or bypass or lock or status_state or status_err) begin
    #1;
    if (out_en && bypass) both_on++;
    if (out_en && !lock) out_unlocked++;
    if ({status_err[4], status_err[2:0]} != 0 && (lock || out_en || status_state != 3'd7)) error_lock++;
  end

  // cases
  int seed = 1;
  int every_band_seed = 2;

  initial begin
    logic reached;
    int took, n, chosen, excused;
    logic steady;
    int both_before, gap_before, unlocked_before, error_before, slips_before, other_before;
    int lock_ns, slipped, edges_before, fdiv_before;
    int band16, band24, rises_before, mid_distance, end_distance;
    real ring_ghz, fdiv_mhz;

    #1000 rst_n = 1'b0;

    // cold start at N = 24, 16 and 20, the last two written during the bias step
    for (int pass = 0; pass < 3; pass++) begin
      n = pass == 0 ? 24 : pass == 1 ? 16 : 20;
      scenario = $sformatf("cold start N = %0d", n);
      clear_search();
      cold_start(n, 1.0);
      expect_lock("cold start", 6000);
      expect_locked_at("cold start", expected_band(n), n);
      check($sformatf("cold search from band 0 upward, bands%s", searched_list()),
            searches > 0 && searched[0] == 0 && monotone());
    end

    // relock after an N write, from the current band
    scenario = "N write 20 to 16";
    chosen = band;
    clear_search();
    write(NDIV, 8'd16);
    check("LOCK and output low within 3 cycles of the write", !lock && !out_en);
    expect_lock("relock", 3000);
    expect_locked_at("relock", expected_band(16), 16);
    check($sformatf("relock search from band %0d down, bands%s", chosen, searched_list()),
          searches > 0 && searched[0] == chosen && searches <= 8 && monotone()
          && (searches == 1 || searched[1] < searched[0]));

    scenario = "N write 16 to 24";
    chosen = band;
    clear_search();
    write(NDIV, 8'd24);
    expect_lock("relock", 3000);
    expect_locked_at("relock", expected_band(24), 24);
    check($sformatf("relock search from band %0d up, bands%s", chosen, searched_list()),
          searches > 0 && searched[0] == chosen && searches <= 8 && monotone()
          && (searches == 1 || searched[1] > searched[0]));

    // the closer of the last two bands, in both orders and both directions
    for (int pass = 0; pass < 4; pass++) begin
      real fraction;
      fraction = pass % 2 == 0 ? 0.3 : 0.7;
      n = pass < 2 ? 24 : 16;
      scenario = $sformatf("closer band, target %0.1f of the way to the next band", fraction);
      write(NDIV, 8'(n));
      set_speed(speed_between(n == 24 ? 9 : 6, fraction, n));
      expect_lock("relock", 3000);
      chosen = (n == 24 ? 9 : 6) + (fraction > 0.5 ? 1 : 0);
      check($sformatf("expected band %0d from the bench's own counts", chosen), expected_band(n) == chosen);
      expect_locked_at("closer band", chosen, n);
    end

    // N = 23 uses the swallow counter
    scenario = "N = 23";
    write(NDIV, 8'd23);
    set_speed(1.0);
    expect_lock("relock", 3000);
    expect_locked_at("N = 23", expected_band(23), 23);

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
        write(NDIV, 8'd48);
        write(NDIV, 8'd56);
        write(BAND, 8'h10 | 8'(band));
        write(TRIM, 8'h20 | 8'(trim));
        write(TRIM, 8'he0);
        write(CTRL, 8'h13);
        write(CTRL, 8'h41);
        #400000;
      end
      repeat (600) begin
        #1000;
        if (!(lock && out_en && status_state == 3'd6 && nb == 3'd6 && na == 2'd0)) steady = 1'b0;
      end
    join
    check("LOCK, output and N undisturbed by refused writes", steady);
    check("ERR[3] set", status_err == 5'b01000);
    check($sformatf("registers unchanged: N %0d, BAND %0d, TRIM %0d, CTRL %b", core.ndiv, core.band_reg,
                    core.trim_reg, {core.trim_ovr, core.band_ovr, core.bypass_req, core.enable}),
          core.ndiv == 5'd24 && core.band_reg == 4'd8 && core.trim_reg == 5'd16
          && {core.trim_ovr, core.band_ovr, core.bypass_req, core.enable} == 4'b0001);
    write(CTRL, 8'h81);
    check("ERR[3] cleared by CTRL[7]", status_err == 5'b00000);
    check("still locked after the clear", lock && out_en && status_state == 3'd6);

    // a hold in lock drops LOCK, and the search starts from the current band
    scenario = "hold while locked";
    chosen = band;
    clear_search();
    hold_added = 1'b1;
    #(10 * ref_ps);
    check("LOCK low during a 10-cycle hold", !lock && !out_en);
    hold_added = 1'b0;
    expect_lock("relock after the hold", 3000);
    expect_locked_at("relock after the hold", expected_band(24), 24);
    check($sformatf("search from band %0d, bands%s", chosen, searched_list()),
          searches > 0 && searched[0] == chosen);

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
    write(NDIV, 8'd20);
    expect_lock("relock at +50 ps", 3000);
    set_offset(-50);
    write(NDIV, 8'd24);
    expect_lock("relock at -50 ps", 3000);
    set_offset(0);
    expect_lock("lock at 0 ps", 3000);

    // reference stopped
    scenario = "reference stops";
    @(posedge ref_clk) ref_run = 1'b0;
    took = 0;
    while (lock && took < 200) begin
      #1000;
      took++;
    end
    check($sformatf("LOCK low %0d ns after the last reference edge, limit 64", took),
          !lock && !out_en && took <= 64);
    #1000000 ref_run = 1'b1;
    expect_lock("relock once the reference returns", 3000);

    // ring stopped in lock from outside the logic, so the model's complaints (slips before LOCK falls, an
    // output pulse cut by the forced EN) are not counted
    scenario = "ring stops";
    excused = model_violations();
    force en = 1'b0;
    took = 0;
    while (lock && took < 200) begin
      #1000;
      took++;
    end
    check($sformatf("LOCK low %0d ns after the ring stopped, limit 64", took), !lock && !out_en && took <= 64);
    #200000 excused = model_violations() - excused;
    release en;
    write(CTRL, 8'h00);
    write(CTRL, 8'h01);
    expect_lock("cold start once the ring runs", 6000);

    // both overrides, then the ring stopped in lock, or FDIV and FP alone: a stale lock flag must not close the
    // loop again, and the retries must end in ERR[2]
    for (int pass = 0; pass < 2; pass++) begin
      scenario = pass == 0 ? "ring stops under both overrides" : "FDIV and FP stop under both overrides";
      write(BAND, 8'(band));
      write(TRIM, 8'(trim));
      write(CTRL, 8'h0d);
      expect_lock("lock on both overrides", 3000);
      excused -= model_violations();
      if (pass == 0) force en = 1'b0;
      else begin
        force fdiv = 1'b0;
        force fp = 1'b0;
      end
      took = 0;
      while (lock && took < 200) begin
        #1000;
        took++;
      end
      check($sformatf("LOCK low %0d ns after the stop, limit 64", took), !lock && !out_en && took <= 64);
      rises_before = lock_rises;
      steady = 1'b1;
      for (took = 0; took < 8000; took++) begin
        #1000;
        if (lock || out_en) steady = 1'b0;
      end
      check($sformatf("LOCK rose %0d times in 8000 ns after the stop", lock_rises - rises_before),
            steady && lock_rises == rises_before);
      check($sformatf("ERR[2] after the retry, state %0d, status_err %b", status_state, status_err),
            status_state == 3'd7 && status_err == 5'b00100);
      excused += model_violations();
      release en;
      release fdiv;
      release fp;
      write(CTRL, 8'h01);
      expect_lock("lock once the divider runs", 6000);
    end

    // BAND_OVR two bands above the searched band, set by a CTRL write with ERR[3] set and its clear bit
    scenario = "CTRL 0x85 refused";
    band16 = expected_band(16);
    band24 = expected_band(24);
    $display("note: bands %0d at N = 16 and %0d at N = 24 from the bench's own counts", band16, band24);
    check($sformatf("the bench's bands %0d at N = 16 and %0d at N = 24", band16, band24),
          band16 >= 0 && band24 <= 14 && band24 > band16 + 2);
    write(NDIV, 8'd16);
    expect_lock("relock", 3000);
    write(BAND, 8'(band16 + 2));
    check("BAND written while BAND_OVR is clear", core.band_reg == 4'(band16 + 2));
    write(NDIV, 8'd48);
    check($sformatf("NDIV 48 refused: N %0d, status_err %b", core.ndiv, status_err),
          core.ndiv == 5'd16 && status_err == 5'b01000);
    write(CTRL, 8'h85);
    check($sformatf("CTRL 0x85 refused: BAND_OVR %b, status_err %b", core.band_ovr, status_err),
          !core.band_ovr && status_err == 5'b01000 && band == 4'(band16));
    check("still locked after the refused CTRL write", lock && out_en && status_state == 3'd6);
    write(CTRL, 8'h81);
    check("ERR[3] cleared by CTRL 0x81", status_err == 5'b00000);

    // BAND_OVR one band above the search's band is taken, two above is refused, at a cold start and across
    // N writes, and the search runs every time
    scenario = "BAND_OVR at a cold start, one band above";
    write(CTRL, 8'h00);
    write(BAND, 8'(band24 + 1));
    write(NDIV, 8'd24);
    clear_search();
    write(CTRL, 8'h05);
    expect_lock("lock one band above", 6000);
    check($sformatf("band %0d, status_err %b, bands%s", band, status_err, searched_list()),
          band == 4'(band24 + 1) && status_err == 5'b00000 && searches > 0 && searched[0] == 0 && monotone());

    scenario = "BAND_OVR across an N write, now too high";
    clear_search();
    write(NDIV, 8'd16);
    wait_state(3'd7, 3000, reached);
    check($sformatf("ERR[4], status_err %b, band %0d, bands%s", status_err, band, searched_list()),
          reached && status_err == 5'b10000 && band == 4'(band16) && searches > 0
          && searched[0] == band24 + 1 && monotone());
    steady = 1'b1;
    repeat (1000) begin
      #1000;
      if (lock || out_en || status_state != 3'd7) steady = 1'b0;
    end
    check("LOCK and output held low", steady);

    scenario = "BAND_OVR across an N write, one band above";
    clear_search();
    write(BAND, 8'(band16 + 1));
    expect_lock("lock one band above after the error", 6000);
    check($sformatf("band %0d, status_err %b, bands%s", band, status_err, searched_list()),
          band == 4'(band16 + 1) && status_err == 5'b00000 && searches > 0 && searched[0] == 0);

    scenario = "BAND_OVR written two bands above in lock";
    write(BAND, 8'(band16 + 2));
    check($sformatf("BAND refused: register %0d, status_err %b", core.band_reg, status_err),
          core.band_reg == 4'(band16 + 1) && status_err == 5'b01000);
    check("still locked one band above", lock && out_en && status_state == 3'd6 && band == 4'(band16 + 1));
    write(CTRL, 8'h85);
    check("ERR[3] cleared by an accepted CTRL write", status_err == 5'b00000);

    scenario = "BAND_OVR at a cold start, two bands above";
    write(CTRL, 8'h00);
    write(BAND, 8'(band16 + 2));
    clear_search();
    write(CTRL, 8'h05);
    wait_state(3'd7, 6000, reached);
    check($sformatf("ERR[4], status_err %b, band %0d, bands%s", status_err, band, searched_list()),
          reached && status_err == 5'b10000 && band == 4'(band16) && searches > 0 && searched[0] == 0);
    check("LOCK and output low", !lock && !out_en);
    write(CTRL, 8'h01);
    expect_lock("lock with BAND_OVR cleared", 6000);
    expect_locked_at("BAND_OVR cleared", band16, 16);

    // a reference beyond the fastest band, and a search from band 0 after the error
    scenario = "reference above every band";
    write(NDIV, 8'd24);
    set_speed(speed_at(15, V2, 24, 0.97));
    check("the bench places the target above band 15", expected_band(24) == -1);
    wait_state(3'd7, 3000, reached);
    check($sformatf("ERR[0], status_err %b", status_err), reached && status_err == 5'b00001 && !lock && !out_en);
    check("band 15 counted at V2 before the error", band == 4'd15);
    if (reached && status_err == 5'b00001) unreachable_flagged++;
    set_speed(1.0);
    clear_search();
    write(NDIV, 8'd24);
    expect_lock("lock after the error", 6000);
    check($sformatf("search after an error from band 0, bands%s", searched_list()),
          searches > 0 && searched[0] == 0 && monotone());

    // a reference below the slowest band, from a cold start so that the search begins at band 0
    scenario = "reference below every band";
    cold_start(16, speed_at(0, V1, 16, 1.03));
    check("the bench places the target below band 0", expected_band(16) == -2);
    wait_state(3'd7, 6000, reached);
    check($sformatf("ERR[1], status_err %b", status_err),
          reached && status_err == 5'b00010 && !lock && !out_en && band == 4'd0);
    if (reached && status_err == 5'b00010) unreachable_flagged++;

    // targets in the outer half of the end bands
    scenario = "target below VMID of band 0";
    cold_start(16, speed_at(0, VMID, 16, 1.075));
    check("the target sits between V1 and VMID of band 0, nearer VLO than VMID",
          count(0, V1, 16, SEARCH_PERIODS) < 128
          && count(0, VLO, 16, SEARCH_PERIODS) + count(0, VMID, 16, SEARCH_PERIODS) > 256);
    expect_lock("cold start", 6000);
    expect_locked_at("outer half of band 0", 0, 16);
    mid_distance = $rtoi(count(0, VMID, 16, SEARCH_PERIODS)) - 128;
    end_distance = 128 - $rtoi(count(0, V1, 16, SEARCH_PERIODS));
    check($sformatf("closed from tap %0d, V1 count %0d and VMID count %0d from the target", close_sel,
                    end_distance, mid_distance),
          end_distance < mid_distance - 1 ? close_sel == 2'd1 : end_distance > mid_distance + 1 ? close_sel == 2'd0
          : close_sel != 2'd2);

    scenario = "target above VMID of band 15";
    cold_start(24, speed_at(15, VMID, 24, 0.935));
    check("the target sits between VMID and V2 of band 15, nearer VHI than VMID",
          count(15, V2, 24, SEARCH_PERIODS) > 192
          && count(15, VMID, 24, SEARCH_PERIODS) + count(15, VHI, 24, SEARCH_PERIODS) < 384);
    expect_lock("cold start", 6000);
    expect_locked_at("outer half of band 15", 15, 24);
    mid_distance = 192 - $rtoi(count(15, VMID, 24, SEARCH_PERIODS));
    end_distance = $rtoi(count(15, V2, 24, SEARCH_PERIODS)) - 192;
    check($sformatf("closed from tap %0d, V2 count %0d and VMID count %0d from the target", close_sel,
                    end_distance, mid_distance),
          end_distance < mid_distance - 1 ? close_sel == 2'd2 : end_distance > mid_distance + 1 ? close_sel == 2'd0
          : close_sel != 2'd1);

    // overrides
    scenario = "BAND_OVR";
    cold_start(16, 1.0);
    expect_lock("cold start", 6000);
    chosen = band + 1;
    write(BAND, 8'(chosen));
    clear_search();
    write(CTRL, 8'h05);
    expect_lock("lock on BAND", 3000);
    check($sformatf("band %0d from the register with no search, bands%s", band, searched_list()),
          searches == 0 && band == chosen);
    clear_search();
    write(CTRL, 8'h01);
    expect_lock("lock after BAND_OVR cleared", 6000);
    expect_locked_at("after BAND_OVR cleared", expected_band(16), 16);
    check($sformatf("search from band 0, bands%s", searched_list()), searches > 0 && searched[0] == 0 && monotone());

    scenario = "TRIM_OVR";
    write(TRIM, 8'd21);
    write(CTRL, 8'h09);
    expect_lock("lock on TRIM", 3000);
    check("trim from the register", trim == 5'd21 && status_trim == 5'd21);
    write(CTRL, 8'h01);
    expect_lock("lock with a measured trim", 3000);
    expect_locked_at("measured trim", expected_band(16), 16);

    // a BAND_OVR band whose clamp falls 0.1% short, so the loop slips against VHI with HOLDUP set
    scenario = "BAND_OVR band short of the target";
    write(BAND, 8'd10);
    write(NDIV, 8'd24);
    set_speed(speed_at(10, VHI, 24, 0.999));
    write(CTRL, 8'h05);
    steady = 1'b1;
    took = 0;
    while (status_state != 3'd7 && took < 12000) begin
      #1000;
      took++;
      if (lock || out_en) steady = 1'b0;
    end
    check("no LOCK while slipping against the clamp", steady);
    check($sformatf("lock error after the retry, status_err %b", status_err),
          status_state == 3'd7 && status_err == 5'b00100);
    set_speed(1.0);
    write(CTRL, 8'h01);
    expect_lock("lock after the slipping band", 6000);

    // short holds while the lock count runs, as from a loop touching a clamp now and then
    scenario = "short holds before lock";
    write(NDIV, 8'd20);
    wait_state(3'd5, 3000, reached);
    check("loop closed", reached);
    steady = 1'b1;
    fork
      for (int pulse = 0; pulse < 500 && status_state != 3'd7; pulse++) begin
        repeat (20) @(posedge fdiv);
        hold_added = 1'b1;
        repeat (2) @(posedge fdiv);
        hold_added = 1'b0;
      end
      for (took = 0; took < 14000 && status_state != 3'd7; took++) begin
        #1000;
        if (lock || out_en) steady = 1'b0;
      end
    join
    check("no LOCK with a hold every 22 cycles", steady);
    check($sformatf("lock error after the retry, status_err %b", status_err),
          status_state == 3'd7 && status_err == 5'b00100);
    write(NDIV, 8'd24);
    expect_lock("lock after the holds", 6000);

    // no lock within the timeout, twice
    scenario = "lock timeout";
    wide_added = 1'b1;
    write(NDIV, 8'd20);
    wait_state(3'd7, 14000, reached);
    check($sformatf("error state after one retry, status_err %b", status_err),
          reached && status_err == 5'b00100);
    wide_added = 1'b0;
    write(NDIV, 8'd24);
    expect_lock("lock after the timeout error", 6000);

    // bypass in every state
    scenario = "bypass";
    write(CTRL, 8'h03);
    #(10 * ref_ps);
    check("bypass on, output gate off, LOCK kept", bypass && !out_en && lock);
    write(NDIV, 8'd16);
    expect_lock("relock in bypass", 3000);
    write(NDIV, 8'd24);
    set_speed(speed_at(15, V2, 24, 0.97));
    wait_state(3'd7, 3000, reached);
    check("error reached in bypass", reached && bypass);
    set_speed(1.0);
    write(CTRL, 8'h02);
    #(10 * ref_ps);
    check("bypass on while disabled", bypass && status_state == 3'd0);
    write(CTRL, 8'h03);
    expect_lock("lock in bypass", 6000);
    check($sformatf("bypass seen in states %b", states_bypassed), states_bypassed == 8'hff);
    write(CTRL, 8'h01);
    expect_lock("output back", 100);

    // an N write in every state
    scenario = "N writes in every state";
    for (int code = 0; code < 8; code++) begin
      n = code % 2 == 0 ? 16 : 23;
      if (code <= 1) write(CTRL, 8'h00);
      if (code == 1) write(CTRL, 8'h01);
      else if (code > 1) write(NDIV, 8'd20);
      if (code == 7) set_speed(speed_at(15, V2, 20, 0.97));
      wait_state(3'(code), 6000, reached);
      check($sformatf("state %0d reached", code), reached);
      set_speed(1.0);
      write(NDIV, 8'(n));
      if (code == 0) write(CTRL, 8'h01);
      expect_lock($sformatf("lock after the write in state %0d", code), code <= 1 || code == 7 ? 6000 : 3000);
      expect_locked_at($sformatf("after the write in state %0d", code), expected_band(n), n);
    end

    // writes of every kind at random times, then a plain start
    // BAND is kept to bands 6 to 12, because above the prescaler's reach a BAND_OVR loop can lock falsely.
    scenario = "random writes";
    set_speed(1.0);
    for (int write_index = 0; write_index < 60; write_index++) begin
      logic [31:0] draw;
      logic [7:0] data;
      draw = $random(seed);
      data = draw[9:8] == CTRL ? draw[7:0] & 8'h8f : draw[9:8] == BAND ? 8'(6 + draw[7:0] % 7) : draw[7:0];
      #(4000 * (draw[31:23] + 1));
      write(draw[9:8], data);
    end
    write(CTRL, 8'h81);
    write(NDIV, 8'd24);
    expect_lock("lock after the random writes", 9000);
    expect_locked_at("after the random writes", expected_band(24), 24);

    check($sformatf("%0d times both output gates on", both_on), both_on == 0);
    check($sformatf("%0d gate changes without a 2-cycle gap", short_gap), short_gap == 0);
    check($sformatf("%0d times the output on without LOCK", out_unlocked), out_unlocked == 0);
    check($sformatf("%0d times an error flag outside the error state or with LOCK", error_lock), error_lock == 0);
    check($sformatf("%0d closes after less than %0.0f ns of force", short_presets, PRESET_NS), short_presets == 0);
    check($sformatf("%0d violations of the model's own checks", model_violations() - excused),
          model_violations() == excused);

    // random writes again, with BAND over every band
    scenario = "random writes, every band";
    both_before = both_on;
    gap_before = short_gap;
    unlocked_before = out_unlocked;
    error_before = error_lock;
    slips_before = locked_slips();
    other_before = other_violations();
`ifndef IDEAL_RING
    shortest_half_ps = 1e9;
`endif
    for (int write_index = 0; write_index < 60; write_index++) begin
      logic [31:0] draw;
      logic [7:0] data;
      draw = $random(every_band_seed);
      data = draw[9:8] == CTRL ? draw[7:0] & 8'h8f : draw[9:8] == BAND ? 8'(draw[7:0] % 16) : draw[7:0];
      #(4000 * (draw[31:23] + 1));
      write(draw[9:8], data);
    end
    write(CTRL, 8'h81);
    write(NDIV, 8'd24);
    expect_lock("lock after the random writes", 9000);
    expect_locked_at("after the random writes", expected_band(24), 24);

    check($sformatf("%0d times both output gates on", both_on - both_before), both_on == both_before);
    check($sformatf("%0d gate changes without a 2-cycle gap", short_gap - gap_before), short_gap == gap_before);
    check($sformatf("%0d times the output on without LOCK", out_unlocked - unlocked_before),
          out_unlocked == unlocked_before);
    check($sformatf("%0d times an error flag outside the error state or with LOCK", error_lock - error_before),
          error_lock == error_before);
    check($sformatf("%0d cycle slips while LOCK is high", locked_slips() - slips_before),
          locked_slips() == slips_before);
    check($sformatf("%0d violations of the model's filter and counter checks", other_violations() - other_before),
          other_violations() == other_before);
`ifndef IDEAL_RING
    check($sformatf("shortest CLK_OUT half-period %0.1f ps, limit 70 ps", shortest_half_ps),
          shortest_half_ps >= 70.0);

    // BAND_OVR on a band whose ring runs beyond the divider's reach, from the disabled state
    for (int pass = 0; pass < 4; pass++) begin
      int forced;
      forced = pass < 2 ? 15 : 14;
      n = pass % 2 == 0 ? 16 : 24;
      scenario = $sformatf("BAND_OVR band %0d, N = %0d", forced, n);
      write(CTRL, 8'h00);
      write(BAND, 8'(forced));
      write(NDIV, 8'(n));
      check($sformatf("N x fref of %0.2f GHz below VLO of band %0d, %0.2f GHz", n * 1e3 / ref_ps, forced,
                      tap_ghz(forced, VLO)),
            tap_ghz(forced, VLO) > n * 1e3 / ref_ps);
      slips_before = locked_slips();
      slipped = slips.slip_count;
      shortest_half_ps = 1e9;
      write(CTRL, 8'h05);
      lock_ns = 0;
      for (took = 0; took < 10000; took++) begin
        if (took == 9000) begin
          edges_before = ring_edges;
          fdiv_before = slips.fdiv_edges;
        end
        #1000;
        if (lock) lock_ns++;
      end
      ring_ghz = (ring_edges - edges_before) / 1000.0;
      fdiv_mhz = slips.fdiv_edges - fdiv_before;
      slipped = slips.slip_count - slipped;
      check({$sformatf("LOCK high for %0d of 10000 ns, %0d slips, state %0d, status_err %b, ", lock_ns, slipped,
                       status_state, status_err),
             $sformatf("ring %0.3f GHz and FDIV %0.1f MHz over the last 1000 ns", ring_ghz, fdiv_mhz)},
            lock_ns == 0);
      check($sformatf("%0d cycle slips while LOCK is high", locked_slips() - slips_before),
            locked_slips() == slips_before);
      check($sformatf("shortest CLK_OUT half-period %0.1f ps, limit 70 ps", shortest_half_ps),
            shortest_half_ps >= 70.0);
      check($sformatf("band %0d against the searched band %0d: state %0d, status_err %b, band in use %0d", forced,
                      expected_band(n), status_state, status_err, band),
            forced <= expected_band(n) + 1 || status_state == 3'd7 && status_err == 5'b10000
            && band == 4'(expected_band(n)));
    end
`endif

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unreachable_flagged = %0d", unreachable_flagged == 2);
    $display("listed_checks = %0d", listed_checks);
    $display("listed_misses = %0d", listed_misses);
    $finish;
  end
endmodule
