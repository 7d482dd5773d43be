import numpy as np
import pytest

import model


def pump_table(path, rows):
    path.write_text("trim,up_ua,dn_ua\n" + "".join(f"{code},{up:.4f},{dn:.4f}\n" for code, up, dn in rows))
    return path


def test_pump_currents_in_amperes(tmp_path):
    rows = [(code, 1.5 * (24 + code), 1.6 * (24 + code)) for code in range(32)]
    up, dn = model.pump_currents(pump_table(tmp_path / "icp.csv", rows))
    assert up[0] == pytest.approx(36e-6)
    assert dn[31] == pytest.approx(1.6e-6 * 55)


@pytest.mark.parametrize("rows", [
    [(code, 36.0, 36.0) for code in range(31)],
    [(code, 36.0, 36.0) for code in range(1, 33)],
    [(code, 36.0, -1.0 if code == 5 else 36.0) for code in range(32)],
])
def test_pump_currents_refuse_a_bad_table(tmp_path, rows):
    with pytest.raises(model.BenchError):
        model.pump_currents(pump_table(tmp_path / "icp.csv", rows))


def test_pump_currents_refuse_a_garbled_or_missing_table(tmp_path):
    path = tmp_path / "icp.csv"
    path.write_text("trim,up_ua,dn_ua\n0,36.0,thirty\n")
    with pytest.raises(model.BenchError):
        model.pump_currents(path)
    with pytest.raises(model.BenchError):
        model.pump_currents(tmp_path / "absent.csv")


def test_unit_current_of_the_pump_law():
    icp = 1.5e-6 * (24 + np.arange(32))
    assert model.unit_current(icp) == pytest.approx(1.5e-6)
    assert model.unit_current(2 * icp) == pytest.approx(3e-6)
    with pytest.raises(model.BenchError):
        model.unit_current(icp[:16])


def test_mismatch_takes_the_worst_code_either_way():
    up = np.full(32, 40e-6)
    dn = up.copy()
    dn[3] = 42e-6
    dn[20] = 39e-6
    assert model.mismatch_pct(up, dn) == pytest.approx(100 * 2 / 41)
    assert model.mismatch_pct(dn, up) == pytest.approx(100 * 2 / 41)
    with pytest.raises(model.BenchError):
        model.mismatch_pct(up, dn[:31])


def test_reset_on_time_from_the_excess_of_up_over_the_lag():
    offsets = np.array([100e-12, 140e-12, 180e-12])
    assert model.reset_on_time(offsets, offsets + 32e-12) == pytest.approx(32e-12)
    assert model.reset_on_time(offsets, offsets + [31e-12, 32e-12, 33e-12]) == pytest.approx(32e-12)


def test_reset_on_time_refuses_swapped_or_scattered_pulses():
    offsets = np.array([100e-12, 140e-12, 180e-12])
    with pytest.raises(model.BenchError):
        model.reset_on_time(offsets, 32e-12 - offsets)
    with pytest.raises(model.BenchError):
        model.reset_on_time(offsets, offsets - 20e-12)
    with pytest.raises(model.BenchError):
        model.reset_on_time(offsets, offsets + [30e-12, 40e-12, 32e-12])
    with pytest.raises(model.BenchError):
        model.reset_on_time(offsets, offsets[:2])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.4 * (1 - np.exp(-time / 5e-9))
    # within 1% of the end after 5 ns ln(100)
    assert model.settle_time(time, value, 0.0, 100e-9, 0.01) == pytest.approx(5e-9 * np.log(100), abs=2e-11)
    assert model.settle_time(time, value, 10e-9, 100e-9, 0.01) == pytest.approx(5e-9 * np.log(100) - 10e-9, abs=2e-11)


def test_settle_time_refuses_a_value_still_moving():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(model.BenchError):
        model.settle_time(time, time * 1e7, 0.0, 100e-9, 0.01)
    with pytest.raises(model.BenchError):
        model.settle_time(time, time, 0.0, 200e-9, 0.01)


def comparator_table(rise_up, rise_down, vdd=0.7):
    time = np.linspace(0, 140e-9, 14001)
    vctrl = np.full_like(time, 0.35)
    vctrl[(time >= 60e-9) & (time < 80e-9)] = 0.496
    vctrl[(time >= 100e-9) & (time < 120e-9)] = 0.204
    holdup = np.where((time >= 60e-9 + rise_up) & (time < 81e-9), vdd, 0.0)
    holddn = np.where((time >= 100e-9 + rise_down) & (time < 121e-9), vdd, 0.0)
    # a start-up pulse before the window
    holdup[time < 5e-9] = vdd
    return {"time": time, "v(vctrl)": vctrl, "v(xlpf.vhi)": np.full_like(time, 0.476),
            "v(xlpf.vlo)": np.full_like(time, 0.224), "v(holdup)": holdup, "v(holddn)": holddn}


def test_comparator_delays_each_side():
    found = model.comparator_delays(comparator_table(0.9e-9, 1.3e-9), 0.7, 40e-9)
    assert found["holdup"] == pytest.approx(0.9e-9, abs=2e-11)
    assert found["holddn"] == pytest.approx(1.3e-9, abs=2e-11)
    found = model.comparator_delays(comparator_table(1.3e-9, 0.9e-9), 0.7, 40e-9)
    assert found["holdup"] == pytest.approx(1.3e-9, abs=2e-11)
    assert found["holddn"] == pytest.approx(0.9e-9, abs=2e-11)


def test_comparator_that_never_asserts_fails():
    table = comparator_table(0.9e-9, 1.3e-9)
    table["v(holddn)"] = np.zeros_like(table["time"])
    with pytest.raises(model.BenchError):
        model.comparator_delays(table, 0.7, 40e-9)


def test_change_sequence_makes_every_change_once():
    sequence = model.change_sequence(range(16, 25), 24)
    changes = list(zip(sequence, sequence[1:]))
    assert sequence[0] == 24
    assert len(changes) == 72
    assert set(changes) == {(a, b) for a in range(16, 25) for b in range(16, 25) if a != b}
    with pytest.raises(model.BenchError):
        model.change_sequence(range(16, 25), 25)


COLD = "cold n {ratio} locked 1 us {us:.4f} band 11 trim 5 err 0"
SUMMARY = "summary slips 186 locked_slips {slips} shortest_half_ps {shortest:.1f} violations 0 lock 1"
FINISH = "/work/main/tb/model_tb.sv:184: $finish called at 3573947101 (1fs)"


def cold_case(ratio, us, slips=0, shortest=83.3):
    return model.parse_case([COLD.format(ratio=ratio, us=us), SUMMARY.format(slips=slips, shortest=shortest), FINISH])


def relock_case(times, dropped=1, shortest=83.3):
    lines = [COLD.format(ratio=24, us=2.5)]
    for (start, ratio), us in times.items():
        lines.append(f"relock from {start} to {ratio} dropped {dropped} locked 1 us {us:.4f} band 9 trim 4 err 0")
    return model.parse_case([*lines, SUMMARY.format(slips=0, shortest=shortest)])


def lol_case(periods, dropped=1):
    return model.parse_case([COLD.format(ratio=24, us=2.5), f"lol level 0 dropped {dropped} periods {periods:.3f}",
                             SUMMARY.format(slips=0, shortest=83.3)])


def override_case(slips, locked_slips=0, drift=0.993223):
    return model.parse_case([f"override band 10 drift {drift:.6f} lock_high_us 0.0000 state 7 err 4",
                             f"summary slips {slips} locked_slips {locked_slips} shortest_half_ps 1000000000.0 "
                             f"violations 0 lock 0"])


def test_parse_case_reads_numbers_and_words():
    found = model.parse_case(["drift side high to 0.8748 dropped 1 relocked 1 band 12 trim 6 err 0",
                              "  12000 fwdclk_outbuf: CLK_OUT half-period 60.0 ps",
                              SUMMARY.format(slips=3, shortest=60.0), FINISH])
    assert found["drift"] == [dict(side="high", drift=0.8748, dropped=1, locked=1, band=12, trim=6, err=0)]
    assert found["summary"][0]["locked_slips"] == 3


@pytest.mark.parametrize("lines", [
    [COLD.format(ratio=24, us=2.5)],
    [COLD.format(ratio=24, us=2.5), SUMMARY.format(slips=0, shortest=83.3), SUMMARY.format(slips=0, shortest=83.3)],
    [COLD.format(ratio=24, us=2.5).replace("us 2.5000", "us nan"), SUMMARY.format(slips=0, shortest=83.3)],
    ["VCD warning: something", SUMMARY.format(slips=0, shortest=83.3)],
    [],
])
def test_parse_case_refuses_garbled_output(lines):
    with pytest.raises(model.BenchError):
        model.parse_case(lines)


def every_case(cold_times=(2.2, 2.3, 2.6), relock_times=(1.7, 1.2), lol=(4.2, 5.1), shortest=(125.0, 83.3)):
    return [*(cold_case(ratio, us, shortest=shortest[0]) for ratio, us in zip((16, 20, 24), cold_times)),
            relock_case({(24, 16): relock_times[0], (16, 24): relock_times[1]}, shortest=shortest[1]),
            *(lol_case(periods) for periods in lol)]


def test_model_figures_pick_the_worst_in_either_order():
    forward = model.model_figures(every_case())
    backward = model.model_figures(every_case((2.6, 2.3, 2.2), (1.2, 1.7), (5.1, 4.2), (83.3, 125.0)))
    for found in (forward, backward):
        assert found["cold_lock_us"] == pytest.approx(2.6)
        assert found["relock_us"] == pytest.approx(1.7)
        assert found["lol_ref_periods"] == pytest.approx(5.1)
        assert found["min_half_period_ps"] == pytest.approx(83.3)
        assert found["false_lock"] == 0


def test_false_lock_counts_locked_slips_but_not_loss_of_lock():
    results = every_case() + [override_case(400, 3)]
    results[0]["summary"][0]["locked_slips"] = 2
    results[-2]["summary"][0]["locked_slips"] = 50
    assert model.model_figures(results)["false_lock"] == 5


def test_override_case_that_never_slipped_fails():
    with pytest.raises(model.BenchError):
        model.model_figures(every_case() + [override_case(0)])


def test_relock_that_never_dropped_lock_fails():
    results = every_case()
    results[3] = relock_case({(24, 16): 0.0}, dropped=0)
    with pytest.raises(model.BenchError):
        model.model_figures(results)


def test_loss_of_lock_never_seen_fails_its_row():
    results = every_case()
    results[-1] = lol_case(40.0, dropped=0)
    assert model.model_figures(results)["lol_ref_periods"] >= model.LOCK_LIMIT_PERIODS


def test_model_figures_need_every_cold_start():
    with pytest.raises(model.BenchError):
        model.model_figures(every_case()[1:])


def test_locked_codes_by_ratio():
    results = [cold_case(ratio, 2.0) for ratio in range(16, 25)]
    results.append(relock_case({(24, 17): 1.5}))
    found = model.locked_codes(results)
    assert found[17] == {(11, 5), (9, 4)}
    with pytest.raises(model.BenchError):
        model.locked_codes(results[1:-1])


def test_budget_figures_pick_the_worst_in_either_order():
    rows = [dict(bandwidth=7.1e6, margin=62.0, gain_error=-3.0), dict(bandwidth=8.4e6, margin=58.0, gain_error=5.0)]
    for ordered in (rows, rows[::-1]):
        found = model.budget_figures(ordered)
        assert found["bw_min_mhz"] == pytest.approx(7.1)
        assert found["bw_max_mhz"] == pytest.approx(8.4)
        assert found["pm_min_deg"] == pytest.approx(58.0)
        assert found["trim_error_pct"] == pytest.approx(5.0)
    with pytest.raises(model.BenchError):
        model.budget_figures([])


def bands(scale=1.0):
    return [{"vlo_hz": scale * 3e9 * 1.074 ** band, "vmid_hz": scale * 3.4e9 * 1.074 ** band,
             "vhi_hz": scale * 3.8e9 * 1.074 ** band} for band in range(16)]


def test_override_cases_fall_just_short_on_either_side():
    (high_band, high_drift), (low_band, low_drift) = model.override_cases({"bands": bands()}, 24)
    table = bands()
    assert table[high_band]["vhi_hz"] >= 6e9 > table[high_band - 1]["vhi_hz"]
    assert table[low_band]["vlo_hz"] <= 6e9 < table[low_band + 1]["vlo_hz"]
    assert round(table[high_band]["vhi_hz"] / 1e9, 4) * 1e9 * high_drift == pytest.approx(0.999 * 6e9)
    assert round(table[low_band]["vlo_hz"] / 1e9, 4) * 1e9 * low_drift == pytest.approx(1.001 * 6e9)


def test_override_cases_need_a_band_on_both_sides():
    with pytest.raises(model.BenchError):
        model.override_cases({"bands": bands(0.1)}, 24)


def test_parameters_of_another_corner_or_garbled_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "ss", "vdd": 0.665}')
    assert model.read_parameters(path, model.spicerun.corner("ss"))["vdd"] == 0.665
    with pytest.raises(model.BenchError):
        model.read_parameters(path, model.spicerun.corner("tt"))
    path.write_text('{"corner": "ss", "vdd": ')
    with pytest.raises(model.BenchError):
        model.read_parameters(path, model.spicerun.corner("ss"))
    with pytest.raises(model.BenchError):
        model.read_parameters(tmp_path / "absent.json", model.spicerun.corner("ss"))


def test_include_file_needs_every_measured_figure(tmp_path):
    with pytest.raises(model.BenchError):
        model.write_parameters({"corner": "tt", "vdd": 0.7}, tmp_path)


def test_band_overrides_at_the_target_need_no_slip():
    results = every_case() + [override_case(0, drift=1.0)]
    assert model.model_figures(results)["false_lock"] == 0


def test_band_schedule_holds_every_band_and_the_start():
    stretches = model.band_schedule([(15, 9e9), (14, 8e9)], settle=1.5e-9)
    cycles = model.RING_SKIP + model.RING_CYCLES + 1
    assert [band for band, _, _ in stretches] == [15, 14]
    assert stretches[0][2] == pytest.approx(1.5e-9 + cycles / (model.RING_MARGIN * 9e9))
    assert stretches[1][2] - stretches[1][1] == pytest.approx(cycles / (model.RING_MARGIN * 8e9))
    assert stretches[1][1] == stretches[0][2]
    with pytest.raises(model.BenchError):
        model.band_schedule([(15, 9e9), (14, 0.0)])


def test_stepped_source_switches_at_each_stretch():
    line = model.stepped_source("band0", "band0", [(15, 0.0, 1e-9), (14, 1e-9, 2e-9)], [0.7, 0.0])
    assert "pwl(0 0.7 1.000000e-09 0.7 1.010000e-09 0)" in line
    assert line.endswith("rband0 band0src band0 1k")


def ring_record(frequencies, stretch=3e-9, step=1e-12):
    time = np.arange(0.0, stretch * len(frequencies), step)
    rate = np.asarray(frequencies)[np.minimum((time / stretch).astype(int), len(frequencies) - 1)]
    ck = 0.35 + 0.35 * np.sin(np.cumsum(2 * np.pi * rate * step))
    stretches = [(15 - index, index * stretch, (index + 1) * stretch) for index in range(len(frequencies))]
    return {"time": time, "v(ck)": ck}, stretches


def test_band_frequencies_of_each_stretch():
    table, stretches = ring_record([9e9, 4e9])
    found = model.band_frequencies(table, stretches, 0.7)
    assert found[15] == pytest.approx(9e9, rel=1e-3)
    assert found[14] == pytest.approx(4e9, rel=1e-3)


def test_band_frequencies_refuse_a_stretch_with_too_few_cycles():
    table, stretches = ring_record([9e9, 0.9e9], stretch=2e-9)
    with pytest.raises(model.ringbands.MeasureError):
        model.band_frequencies(table, stretches, 0.7)


def test_trip_offset_on_each_side_of_the_tap():
    time = np.linspace(0.0, 60e-9, 6001)
    vctrl = 0.461 + 0.5e6 * time
    for trip, expected in ((0.4794, 0.0034), (0.4726, -0.0034)):
        table = {"time": time, "v(vctrl)": vctrl, "v(xlpf.vhi)": np.full_like(time, 0.476),
                 "v(holdup)": np.where(vctrl > trip, 0.7, 0.0)}
        assert model.trip_offset(table, "holdup", "vhi", 0.7, 0.0, 60e-9) == pytest.approx(expected, abs=2e-5)
    table["v(holdup)"] = np.zeros_like(time)
    with pytest.raises(model.BenchError):
        model.trip_offset(table, "holdup", "vhi", 0.7, 0.0, 60e-9)


def test_force_constant_of_an_exponential():
    time = np.linspace(0.0, 60e-9, 60001)
    for tau in (3e-9, 8e-9):
        value = 0.35 - 0.126 * np.exp(-np.clip(time - 1e-9, 0, None) / tau)
        assert model.force_constant(time, value, 0.35, 1e-9) == pytest.approx(tau, rel=0.01)
    with pytest.raises(model.BenchError):
        model.force_constant(time, 0.35 - 0.126 * np.exp(-time / 30e-9), 0.35, 1e-9)


def test_divider_delays_from_their_launching_edges():
    step = 1e-12
    time = np.arange(0.0, 4e-9, step)
    period = 150e-12

    def square(rises, width):
        value = np.zeros_like(time)
        for rise in rises:
            value[(time >= rise) & (time < rise + width)] = 0.7
        return value

    ck_rises = np.arange(0.0, 4e-9, period)
    launches = ck_rises[2::4]
    table = {"time": time, "v(ck)": square(ck_rises, period / 2),
             "v(xpsc.q1)": 0.7 - square(launches + 20e-12, period), "v(fp)": square(launches + 52e-12, 2 * period),
             "v(fdiv)": square(launches[1::3] + 52e-12 + 37e-12, 4 * period)}
    fp_delay, fdiv_delay = model.divider_delays(table, 0.7, 0.0)
    assert fp_delay == pytest.approx(52e-12, abs=2e-12)
    assert fdiv_delay == pytest.approx(37e-12, abs=2e-12)


def test_prescaler_shares_above_the_reach():
    results = [dict(ghz=7.5, fate="divides", ratio=0.2222), dict(ghz=12.0, fate="stops", ratio=0.0),
               dict(ghz=10.5, fate="drops", ratio=0.1111), dict(ghz=9.0, fate="divides", ratio=0.2222)]
    reach_hz, shares = model.prescaler_shares(results)
    assert reach_hz == pytest.approx(9e9)
    assert shares == [[10.5, pytest.approx(0.5, rel=1e-3)], [12.0, 0.0]]
    reach_hz, shares = model.prescaler_shares([dict(result, fate="divides") for result in results])
    assert reach_hz == pytest.approx(12e9) and shares == []


def test_ring_groups_hold_every_band_once_with_a_skip_each():
    bands = [band for group, _ in model.RING_GROUPS for band in group]
    assert sorted(bands) == list(range(model.BANDS))
    assert all(skip >= 1 for _, skip in model.RING_GROUPS)
    for group, _ in model.RING_GROUPS:
        assert list(group) == sorted(group, reverse=True)


def test_bias_run_that_loses_its_step_runs_again_at_the_next(tmp_path, scripted_runs):
    lost = "doAnalyses: TRAN:  Timestep too small; time = 1.40123e-08, timestep = 1.25e-23: trouble with node"
    made = scripted_runs([lost, "done"])
    assert model.divider.converged(lambda step: f"step {step:g}", tmp_path, "run", model.BIAS_STEPS) == "done"
    assert made == ["step 2e-11", "step 1e-11"]
    assert (tmp_path / "run_lost_20ps.log").read_text() == lost


def test_bias_stop_after_settling_or_after_the_window_steps():
    assert model.bias_stop(True) == pytest.approx(model.BIAS_ENABLE + model.BIAS_STOP)
    assert model.bias_stop(False) == pytest.approx(model.STEPS_AT + 4 * model.STEP_HOLD)


def test_bias_steps_shrink_to_the_pump_bench_retry():
    assert model.BIAS_STEPS[0] == model.LONGEST_STEP
    assert list(model.BIAS_STEPS) == sorted(model.BIAS_STEPS, reverse=True)
    assert model.BIAS_STEPS[-1] == model.pfdcp.RETRY_STEP


def test_bias_run_other_failure_or_last_step_stands(tmp_path, scripted_runs):
    scripted_runs(["Error: unknown subckt bias"])
    with pytest.raises(model.spicerun.SimulationError):
        model.divider.converged(lambda step: "deck", tmp_path, "run", model.BIAS_STEPS)
    lost = "Timestep too small; time = 1e-8, timestep = 1e-23"
    made = scripted_runs([lost, lost, lost])
    with pytest.raises(model.spicerun.SimulationError):
        model.divider.converged(lambda step: f"step {step:g}", tmp_path, "run", model.BIAS_STEPS)
    assert made == ["step 2e-11", "step 1e-11", "step 2e-12"]


def test_small_signal_runs_at_the_lowest_and_highest_chosen_code(tmp_path, monkeypatch):
    vdd = 0.7
    taps = np.array([0.32, 0.5, 0.68]) * vdd
    bands = [{f"{tap}_hz": 3e9 * 1.074 ** band * (1 + (volts - taps[1]))
              for tap, volts in zip(("vlo", "vmid", "vhi"), taps)} for band in range(16)]
    icp = [1.5e-6 * (24 + code) for code in range(32)]
    parameters = dict(vdd=vdd, ladder={"VLO": 0.32, "VMID": 0.5, "VHI": 0.68}, bands=bands, icp_up_a=icp,
                      icp_dn_a=icp)
    codes = {16: 5, 18: 3, 20: 4, 22: 3, 24: 6}
    chosen = {ratio: (band, codes[ratio]) for ratio, (band, _) in model.budget.chosen_codes(parameters).items()
              if ratio in codes}
    monkeypatch.setattr(model.budget, "chosen_codes", lambda given: chosen)
    asked = []

    def measured(point, place, code, vctrl, current):
        asked.append((code, vctrl, current))
        return 1.5 * current, 10e-12 + code * 1e-12
    monkeypatch.setattr(model.pfdcp, "charge_slope", measured)
    found = model.small_signal(None, tmp_path, parameters)
    codes = [3, 6]
    assert sorted(code for code, _, _ in asked) == codes
    for code, vctrl, current in asked:
        lowest = min(ratio for ratio, (_, chosen_code) in chosen.items() if chosen_code == code)
        assert vctrl == pytest.approx(model.budget.lock_voltage(parameters, lowest, chosen[lowest][0])[1])
        assert current == pytest.approx(icp[code])
        assert found["icp_slope_a"][str(code)] == pytest.approx(1.5 * icp[code])
    assert found["cp_span_s"] == pytest.approx(10e-12 + np.mean(codes) * 1e-12)


def test_output_duty_at_the_lock_point_of_each_end_of_n(tmp_path, monkeypatch):
    vdd = 0.7
    taps = np.array([0.32, 0.5, 0.68]) * vdd
    bands = [{f"{tap}_hz": 3e9 * 1.074 ** band * (1 + (volts - taps[1]))
              for tap, volts in zip(("vlo", "vmid", "vhi"), taps)} for band in range(16)]
    parameters = dict(vdd=vdd, ladder={"VLO": 0.32, "VMID": 0.5, "VHI": 0.68}, bands=bands)
    chosen = {16: (4, 9), 24: (10, 3)}
    monkeypatch.setattr(model.budget, "chosen_codes", lambda given: chosen)
    asked = []

    def measured(point, place, band, vctrl, frequency, name):
        asked.append((band, vctrl, frequency))
        share = 0.47 if frequency < 5e9 else 0.56
        return {"v(out)": (share, 1e-12, 2e-12), "v(ock)": (0.5, 1e-12, 1e-12)}
    monkeypatch.setattr(model.output, "ring_cycles", measured)
    found = model.output_duty(None, tmp_path, parameters)
    assert found["output_duty"] == [[4e9, 0.47], [6e9, 0.56]]
    for band, vctrl, frequency in asked:
        ratio = round(frequency / 250e6)
        assert band == chosen[ratio][0]
        assert vctrl == pytest.approx(model.budget.lock_voltage(parameters, ratio, band)[1])
    assert sorted(frequency for _, _, frequency in asked) == [4e9, 6e9]
