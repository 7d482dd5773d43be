module fwdclk_logic #(
  parameter int BIAS_CYCLES = 64,
  parameter int FORCE_CYCLES = 25,
  parameter int BAND_SETTLE = 2,
  parameter int TAP_SETTLE = 16,
  parameter int N_WAIT = 64,
  parameter int SEARCH_PERIODS = 16,
  parameter int TRIM_PERIODS = 64,
  parameter int TRIM_GAIN = 684,
  parameter int PRESET_CYCLES = 40,
  parameter int LOCK_TIMEOUT = 1000,
  parameter int LOCK_CYCLES = 32,
  parameter int STALE_CYCLES = 4,
  parameter int HOLD_CYCLES = 4,
  parameter int GAP_CYCLES = 4,
  parameter int STALL_CYCLES = 4
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       fdiv,
  input  logic       fp,
  input  logic       wide,
  input  logic       holdup,
  input  logic       holddn,
  output logic       en,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [2:0] nb,
  output logic [1:0] na,
  output logic       force_vctrl,
  output logic [1:0] sel,
  output logic       dump,
  output logic       wclr,
  output logic       out_en,
  output logic       bypass,
  output logic       lock,
  output logic [2:0] status_state,
  output logic [3:0] status_band,
  output logic [4:0] status_trim,
  output logic [4:0] status_err
);
  localparam int COUNT_BITS = 12;

  logic rst_ref_n;
  logic enable, bypass_req, band_ovr, trim_ovr, refused, wrote, restart, restart_bottom, n_written;
  logic [4:0] ndiv, trim_reg;
  logic [3:0] band_reg;
  logic n_settled;
  logic count_start, count_busy, count_done;
  logic [6:0] count_periods;
  logic [COUNT_BITS-1:0] count;
  logic lock_fdiv, lock_ref, closed, locked, out_ok, stalled;
  logic [1:0] beat;
  logic [3:0] err;
  logic found_valid;
  logic [3:0] found_band;
  logic [4:0] found_n;

  fwdclk_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  fwdclk_regs regs (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .found_valid(found_valid), .found_band(found_band), .found_n(found_n),
    .enable(enable), .bypass(bypass_req), .band_ovr(band_ovr), .trim_ovr(trim_ovr),
    .ndiv(ndiv), .band(band_reg), .trim(trim_reg),
    .refused(refused), .wrote(wrote), .restart(restart), .restart_bottom(restart_bottom),
    .n_written(n_written));

  fwdclk_nreg nreg (
    .ref_clk(ref_clk), .rst_n(rst_ref_n), .ndiv(ndiv),
    .fdiv(fdiv), .fdiv_rst_n(rst_n),
    .nb(nb), .na(na), .settled(n_settled));

  fwdclk_fcount #(.BITS(COUNT_BITS - 1)) fcount (
    .ref_clk(ref_clk), .rst_n(rst_ref_n),
    .start(count_start), .periods(count_periods),
    .fp(fp), .fp_rst_n(rst_n),
    .busy(count_busy), .done(count_done), .count(count));

  fwdclk_lockdet #(
    .LOCK_CYCLES(LOCK_CYCLES), .STALE_CYCLES(STALE_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)
  ) lockdet (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .fdiv(fdiv), .armed(closed),
    .wide(wide), .holdup(holdup), .holddn(holddn),
    .lock(lock_fdiv), .wclr(wclr), .beat(beat));

  fwdclk_stall #(.STALL_CYCLES(STALL_CYCLES)) stall (
    .clk(ref_clk), .rst_n(rst_ref_n), .beat(beat), .stalled(stalled));

  fwdclk_sync sync_lock (.clk(ref_clk), .rst_n(rst_ref_n), .d(lock_fdiv), .q(lock_ref));

  fwdclk_seq #(
    .BIAS_CYCLES(BIAS_CYCLES), .FORCE_CYCLES(FORCE_CYCLES), .BAND_SETTLE(BAND_SETTLE),
    .TAP_SETTLE(TAP_SETTLE), .N_WAIT(N_WAIT), .SEARCH_PERIODS(SEARCH_PERIODS),
    .TRIM_PERIODS(TRIM_PERIODS), .TRIM_GAIN(TRIM_GAIN), .PRESET_CYCLES(PRESET_CYCLES),
    .LOCK_TIMEOUT(LOCK_TIMEOUT), .COUNT_BITS(COUNT_BITS)
  ) seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable(enable), .band_ovr(band_ovr), .trim_ovr(trim_ovr),
    .band_reg(band_reg), .trim_reg(trim_reg), .ndiv(ndiv),
    .wrote(wrote), .restart(restart), .restart_bottom(restart_bottom), .n_written(n_written),
    .n_settled(n_settled),
    .count_busy(count_busy), .count_done(count_done), .count(count),
    .lock_ref(lock_ref), .stalled(stalled),
    .count_start(count_start), .count_periods(count_periods),
    .en(en), .band(band), .trim(trim), .force_vctrl(force_vctrl), .sel(sel), .dump(dump),
    .closed(closed), .locked(locked), .state_code(status_state), .err(err),
    .found_valid(found_valid), .found_band(found_band), .found_n(found_n));

  fwdclk_gate #(.GAP_CYCLES(GAP_CYCLES)) gate (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .bypass_req(bypass_req), .out_req(locked && lock_ref),
    .out_ok(out_ok), .bypass(bypass));

  // LOCK and the output gate fall straight from the FDIV-domain detector, which keeps
  // running when the reference has stopped. A stopped FDIV is caught on REF_CLK instead.
  assign lock = lock_fdiv && closed;
  assign out_en = lock_fdiv && out_ok && locked;

  assign status_band = band;
  assign status_trim = trim;
  assign status_err = {err[3], refused, err[2:0]};
endmodule
