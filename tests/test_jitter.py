import functools
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import edges  # noqa: E402
import jitter  # noqa: E402
import spicerun  # noqa: E402

CARRIER = 6e9
LOW, HIGH = jitter.BAND
BOLTZMANN_300 = 1.380649e-23 * 300.0


def first_order(frequency, corner):
    return corner / (1j * frequency)


def uniform_phases(count=24):
    return 2 * math.pi * np.arange(count) / count


# integration

def test_white_plateau_gives_its_hand_computed_jitter():
    frequency = jitter.frequency_grid()
    found = jitter.rms_jitter(frequency, np.full(frequency.size, 1e-12), CARRIER)
    # sqrt(1e-12 * 124e6) / (2 pi 6e9)
    assert found == pytest.approx(2.9540e-13, rel=1e-4)


def test_falling_density_integrates_on_the_log_grid():
    frequency = jitter.frequency_grid()
    found = jitter.rms_jitter(frequency, 1e-3 / frequency ** 2, CARRIER)
    exact = math.sqrt(1e-3 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(exact, rel=1e-3)


def test_negative_or_short_density_fails():
    frequency = jitter.frequency_grid()
    with pytest.raises(jitter.EstimateError):
        jitter.rms_jitter(frequency, np.full(frequency.size, -1e-12), CARRIER)
    with pytest.raises(jitter.EstimateError):
        jitter.rms_jitter(frequency, np.full(frequency.size - 1, 1e-12), CARRIER)


def test_interpolation_is_exact_for_a_power_law_and_refuses_to_extrapolate():
    frequency = np.array([1e6, 1e8, 1e10])
    found = jitter.interpolate(frequency, 1e-16 / frequency, [1e7, 3e9])
    assert found == pytest.approx([1e-23, 1e-16 / 3e9], rel=1e-9)
    with pytest.raises(jitter.EstimateError):
        jitter.interpolate(frequency, 1e-16 / frequency, 2e10)
    with pytest.raises(jitter.EstimateError):
        jitter.interpolate(frequency, np.array([1e-22, 0.0, 1e-22]), 1e7)


# impulse sensitivity

def test_sine_isf_has_its_known_rms_and_no_dc():
    phase = uniform_phases()
    rms, dc = jitter.isf_figures(phase, np.sin(phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_isf_with_offset_in_shuffled_order():
    phase = uniform_phases()
    gamma = 0.2 + 0.5 * np.sin(phase)
    order = np.random.default_rng(1).permutation(phase.size)
    rms, dc = jitter.isf_figures(phase[order], gamma[order])
    assert dc == pytest.approx(0.2, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.125), rel=1e-9)


def test_cycle_mean_needs_distinct_phases():
    with pytest.raises(jitter.EstimateError):
        jitter.cycle_mean([0.0, 1.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(jitter.EstimateError):
        jitter.cycle_mean([0.0, 1.0], [1.0, 2.0])


def test_stage_noise_through_a_sine_sensitivity_folds_half_the_white_noise():
    phase = uniform_phases()
    white = 1e-23
    baseband = np.full((phase.size, 5), white)
    found = jitter.stage_rate_density(phase, 3e13 * np.sin(phase), baseband, np.full(phase.size, white))
    assert found == pytest.approx(np.full(5, (3e13) ** 2 * white / 2), rel=1e-9)


def test_stage_noise_through_a_constant_sensitivity_passes_the_offset_noise():
    phase = uniform_phases()
    baseband = np.tile([4e-23, 1e-23], (phase.size, 1))
    found = jitter.stage_rate_density(phase, np.full(phase.size, 2e13), baseband, np.full(phase.size, 1e-23))
    assert found == pytest.approx([(2e13) ** 2 * 4e-23, (2e13) ** 2 * 1e-23], rel=1e-9)


def test_rate_to_phase_divides_by_the_angular_offset():
    assert jitter.phase_from_rate(1e6, 4 * math.pi ** 2 * 1e12) == pytest.approx(1.0)


def test_period_jitter_of_white_phase_noise():
    # L = -100 dBc/Hz at 1 MHz on 6 GHz: sigma^2 = L f^2 / f0^3
    assert jitter.cycle_jitter_variance(2e-10, 1e6, CARRIER) == pytest.approx(1e-10 * 1e12 / CARRIER ** 3)


# kicks

def edge_runs(shifts, kicks, period, count=60):
    base = np.arange(count) * period + 0.3 * period
    moved = base + sum(shift * (base > kick) for shift, kick in zip(shifts, kicks))
    return [base, base + period / 2], [moved, moved + period / 2]


def test_kick_shifts_come_back_with_their_signs():
    period = 1 / CARRIER
    kicks = np.array([5, 15, 25, 35]) * period + 0.1 * period
    shifts = np.array([0.4e-12, -0.25e-12, 0.1e-12, -0.5e-12])
    reference, kicked = edge_runs(shifts, kicks, period)
    found, scatter = jitter.kick_shifts(reference, kicked, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert scatter == pytest.approx(0.0, abs=1e-18)
    found, _ = jitter.kick_shifts(kicked, reference, kicks, period)
    assert found == pytest.approx(-shifts, abs=1e-18)


def test_edge_inside_a_kick_is_left_out():
    period = 1 / CARRIER
    kicks = np.array([5.3, 15.3, 25.3, 35.3]) * period + 0.5e-12
    shifts = np.array([0.4e-12, -0.25e-12, 0.1e-12, -0.5e-12])
    reference, kicked = edge_runs(shifts, kicks, period)
    inside = int(np.argmin(np.abs(reference[0] - kicks[1])))
    assert abs(reference[0][inside] - kicks[1]) < 1e-12
    kicked[0][inside] += 0.3e-12
    found, scatter = jitter.kick_shifts(reference, kicked, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert scatter == pytest.approx(0.0, abs=1e-18)
    _, scatter = jitter.kick_shifts(reference, kicked, kicks, period, guard=0.0)
    assert scatter > 0.05e-12


def test_kick_runs_that_do_not_match_fail():
    period = 1 / CARRIER
    kicks = np.array([5, 15, 25]) * period
    reference, kicked = edge_runs([1e-13, 1e-13, 1e-13], kicks, period)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_shifts(reference, [kicked[0][:-1], kicked[1]], kicks, period)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_shifts(reference, [kicked[0] + period / 2, kicked[1]], kicks, period)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_shifts(reference, kicked, kicks[::-1], period)


def test_kick_phase_after_the_last_rising_edge():
    period = 1 / CARRIER
    rises = np.arange(10) * period
    found = jitter.kick_phases([3.25 * period, 7.75 * period], rises, period)
    assert found == pytest.approx([math.pi / 2, 3 * math.pi / 2])
    with pytest.raises(jitter.EstimateError):
        jitter.kick_phases([-period], rises, period)


# sources and the loop

def test_resistor_noise_at_both_ends_of_the_filter():
    high = jitter.resistor_current(1e9, 3e3, 48e-12, 300.0 - 273.15)
    assert high == pytest.approx(4 * BOLTZMANN_300 / 3e3, rel=1e-5)
    low = jitter.resistor_current(1e3, 3e3, 48e-12, 300.0 - 273.15)
    assert low == pytest.approx(4 * BOLTZMANN_300 * 3e3 * (2 * math.pi * 1e3 * 48e-12) ** 2, rel=1e-5)


def test_gated_white_noise_scales_by_the_duty():
    assert jitter.gated_current(1e-22, 1e-22, 0.01) == pytest.approx(1e-24)
    assert jitter.gated_current(2e-22, 1e-22, 0.01) == pytest.approx(1e-4 * 2e-22 + 0.0099 * 1e-22)
    with pytest.raises(jitter.EstimateError):
        jitter.gated_current(1e-22, 1e-22, 1.5)


def test_pump_check_needs_both_sources_on():
    jitter.check_pump(60e-6, 0.3e-6, 61e-6)
    for up, both in ((60e-6, 59e-6), (60e-6, -40e-6), (1e-6, 0.0), (1e-3, 0.0)):
        with pytest.raises(jitter.EstimateError):
            jitter.check_pump(up, both, 61e-6)


def test_edge_noise_on_every_reference_edge_returns_its_sigma_over_the_whole_band():
    frequency = jitter.frequency_grid()
    density = np.full(frequency.size, jitter.timing_phase(1e-12, CARRIER))
    found = jitter.rms_jitter(frequency, density, CARRIER)
    assert found == pytest.approx(1e-12 * math.sqrt(124 / 125), rel=1e-6)


def test_loop_shapes_split_the_power_at_the_corner():
    own, passed = jitter.loop_shapes(functools.partial(first_order, corner=5e6), [5e6])
    assert own == pytest.approx([0.5])
    assert passed == pytest.approx([0.5])
    with pytest.raises(jitter.EstimateError):
        jitter.loop_shapes(lambda frequency: complex("nan"), [5e6])


def test_output_jitter_shapes_each_source_its_own_way():
    frequency = jitter.frequency_grid()
    corner, flat, ratio, icp = 5e6, np.full(frequency.size, 1.0), 24, 60e-6
    loop = functools.partial(first_order, corner=corner)
    spread = math.atan(HIGH / corner) - math.atan(LOW / corner)
    found = jitter.output_jitter(frequency, CARRIER, loop, ratio, icp, 1e-3 / frequency ** 2, 1e-24 * flat,
                                 0 * flat, 0 * flat)
    ring = math.sqrt(1e-3 / corner * spread) / (2 * math.pi * CARRIER)
    pump = math.sqrt(1e-24 * corner * spread) / (icp * jitter.REFERENCE_HZ)
    assert found["ring"] == pytest.approx(1e12 * ring, rel=1e-3)
    assert found["pump"] == pytest.approx(1e12 * pump, rel=1e-3)
    assert found["resistor"] == 0 and found["pfd_divider"] == 0
    assert found["total"] == pytest.approx(math.hypot(found["ring"], found["pump"]))


def test_charge_pump_loop_has_the_filter_zero_and_two_integrators():
    loop = functools.partial(jitter.charge_pump_loop, icp=60e-6, kvco=5e9, ratio=24, resistor=3e3, c1=48e-12,
                             c2=2e-12)
    low = loop(1e3)
    assert abs(low) == pytest.approx(60e-6 * 5e9 / (24 * 50e-12 * (2 * math.pi * 1e3) ** 2), rel=1e-3)
    assert np.angle(low, deg=True) == pytest.approx(-180, abs=0.5)


# ngspice output

def test_noise_file_is_read_as_squared_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e6 2e-12\n 1e7 1e-12\n")
    frequency, density = jitter.read_noise(path)
    assert frequency == pytest.approx([1e6, 1e7])
    assert density == pytest.approx([4e-24, 1e-24])


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n 1e6 2e-12\n 1e7 nan\n",
                                  " frequency inoise_spectrum\n 1e6 2e-12\n 1e7 1e-12\n",
                                  " frequency onoise_spectrum\n 1e7 2e-12\n 1e6 1e-12\n",
                                  " frequency onoise_spectrum\n 1e6 2e-12\n 1e7 0\n",
                                  " frequency onoise_spectrum\n 1e6 2e-12 3\n"])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises((jitter.EstimateError, spicerun.SimulationError, ValueError)):
        jitter.read_noise(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        jitter.read_noise(tmp_path / "absent.txt")


class Inline:
    """A pool that runs each job at once, for the stage decks."""

    def submit(self, function, *args):
        result = function(*args)

        class Done:
            def result(self):
                return result
        return Done()


STATES = [(0.1, 0.2), (0.2, 0.4), (0.3, 0.6)]


def fake_stage_run(monkeypatch, drop=None, bad=None, missing=None):
    def run(deck, place, name):
        index = int(place.name[-2:])
        node = 4e-9 if index == bad else 4e-14
        if index != missing:
            (place / "stage.txt").write_text(" frequency onoise_spectrum\n 1e5 1e-11\n 1e11 1e-11\n")
        lines = ["nb = -1e-3", "pb = -2e-3", f"node = {node}"]
        if index == 1 and drop:
            lines = [line for line in lines if not line.startswith(drop + " ")]
        return "\n".join(lines) + "\nrun_complete\n"
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "includes", lambda point, place, blocks=(): "* cells")


def run_stage(tmp_path):
    return jitter.stage_noise(spicerun.corner("tt"), tmp_path, 11, {"nb": 0.35, "pb": 0.3}, STATES, CARRIER,
                              [1e6, 1e8], Inline())


def test_stage_noise_reads_every_state(tmp_path, monkeypatch):
    fake_stage_run(monkeypatch)
    baseband, carrier, slopes, capacitance = run_stage(tmp_path)
    assert baseband == pytest.approx(np.full((3, 2), 1e-22))
    assert carrier == pytest.approx(np.full(3, 1e-22))
    assert slopes["pb"] == pytest.approx([-2e-3] * 3)
    assert capacitance == pytest.approx(4e-14)


@pytest.mark.parametrize("drop", ["nb", "node"])
def test_stage_noise_with_a_missing_measure_fails(tmp_path, monkeypatch, drop):
    fake_stage_run(monkeypatch, drop=drop)
    with pytest.raises(spicerun.SimulationError):
        run_stage(tmp_path)


def test_stage_noise_with_a_missing_spectrum_fails(tmp_path, monkeypatch):
    fake_stage_run(monkeypatch, missing=2)
    with pytest.raises(spicerun.SimulationError):
        run_stage(tmp_path)


def test_false_operating_point_fails(tmp_path, monkeypatch):
    fake_stage_run(monkeypatch, bad=0)
    with pytest.raises(jitter.EstimateError, match="states \\[0\\]"):
        run_stage(tmp_path)


GAIN = 5.6e9


def fake_kick_run(monkeypatch, shifts, frequency=CARRIER, drop=None):
    """Sine waves at frequency, GAIN * GAIN_STEP faster in the gain run, with edges shifted after each kick by
    the kicked run. The kicks are placed where the deck places them, by the period of the free run."""
    period = 1 / frequency
    kicks = jitter.kick_times(period)
    stop = kicks[-1] + jitter.KICK_CYCLES * period

    def run(deck, place, name):
        assert "VCTRL" in deck.splitlines()[0]
        cycle = 1 / (frequency + GAIN * jitter.GAIN_STEP) if place.name == "ring_gain" else period
        time = np.arange(0.0, stop + period, cycle / 100)
        delay = np.zeros_like(time)
        if place.name == "ring_kicked":
            assert deck.count("e-") > 3 * jitter.KICKS
            for kick, shift in zip(kicks, shifts):
                delay += shift * (time > kick)
        columns = {"time": time}
        for index, node in enumerate(jitter.RING_NODES):
            columns[f"v({node})"] = 0.35 + 0.3 * np.sin(2 * np.pi * ((time - delay) / cycle - index / 3))
        columns["v(xvco.nb)"] = np.full(time.size, 0.34)
        columns["v(xvco.pb)"] = np.full(time.size, 0.31)
        columns.pop(drop, None)
        np.savetxt(place / "kick.txt", np.column_stack(list(columns.values())), header=" ".join(columns),
                   comments="")
        return "run_complete"
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "includes", lambda point, place, blocks=(): "* cells")


def ring_run(tmp_path):
    return jitter.ring_sensitivity(spicerun.corner("tt"), tmp_path, 11, 0.36, 1 / CARRIER, Inline())


def cosine_shifts():
    return 0.4e-12 * np.cos(2 * np.pi * np.arange(jitter.KICKS) / jitter.KICKS)


@pytest.mark.parametrize("frequency", [CARRIER, 0.9944 * CARRIER])
def test_ring_sensitivity_from_known_kicks(tmp_path, monkeypatch, frequency):
    shifts = cosine_shifts()
    fake_kick_run(monkeypatch, shifts, frequency=frequency)
    found = ring_run(tmp_path)
    expected = -2 * np.pi * shifts * frequency / jitter.KICK_CHARGE
    assert found["sensitivity"] == pytest.approx(expected, rel=0.01, abs=1e-3 * np.abs(expected).max())
    assert found["period"] == pytest.approx(1 / frequency, rel=1e-6)
    assert found["gain"] == pytest.approx(GAIN, rel=0.01)
    assert found["bias"] == pytest.approx({"nb": 0.34, "pb": 0.31})
    assert len(found["states"]) == jitter.KICKS
    expected_phase = 2 * np.pi * np.arange(jitter.KICKS) / jitter.KICKS
    gap = np.angle(np.exp(1j * (found["phase"] - expected_phase - found["phase"][0])))
    assert np.abs(gap).max() < 0.01


def test_ring_off_the_lock_frequency_fails(tmp_path, monkeypatch):
    fake_kick_run(monkeypatch, np.zeros(jitter.KICKS) + 1e-13, frequency=1.05 * CARRIER)
    with pytest.raises(jitter.EstimateError, match="lock frequency"):
        ring_run(tmp_path)


@pytest.mark.parametrize("drop", ["v(xvco.pb)", "v(xvco.ring1)"])
def test_ring_run_without_a_node_fails(tmp_path, monkeypatch, drop):
    fake_kick_run(monkeypatch, np.zeros(jitter.KICKS) + 1e-13, drop=drop)
    with pytest.raises(jitter.EstimateError, match="lacks"):
        ring_run(tmp_path)


# ring start

@pytest.mark.parametrize("period", [1 / CARRIER, 1 / 4e9, 1 / 6.3e9])
def test_kicks_start_after_the_lead_at_the_anchor_phase(period):
    kicks = jitter.kick_times(period)
    assert jitter.LEAD * (1 - 1e-9) <= kicks[0] < jitter.LEAD + period
    periods = (jitter.ANCHOR - kicks[0]) / period
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert np.diff(kicks) == pytest.approx((jitter.KICK_CYCLES + 1 / jitter.KICKS) * period)


def start_record(periods):
    """A square-ish ring output whose periods are those given, 100 samples each."""
    rises = np.concatenate(([20e-12], 20e-12 + np.cumsum(periods)))
    time = np.concatenate([np.linspace(start, stop, 100, endpoint=False) for start, stop in zip(rises, rises[1:])])
    phase = np.concatenate([np.linspace(0, 1, 100, endpoint=False) for _ in periods])
    return {"time": time, f"v({jitter.RING_NODES[0]})": 0.35 - 0.3 * np.cos(2 * np.pi * phase)}


def test_free_period_leaves_out_the_short_first_cycle():
    table = start_record([160e-12, 170e-12] + [166.5e-12] * 8)
    assert jitter.free_period(table, 0.35) == pytest.approx(166.5e-12, rel=1e-6)


def test_free_period_of_a_long_start_is_not_the_steady_one():
    table = start_record([160e-12, 170e-12, 175e-12] + [166.5e-12] * 8)
    assert jitter.free_period(table, 0.35) > 167e-12


def test_free_period_with_too_few_cycles_fails():
    with pytest.raises(edges.MeasureError):
        jitter.free_period(start_record([160e-12, 170e-12]), 0.35)


# kick coverage and gain check

def test_kicks_over_the_whole_cycle_pass():
    jitter.check_coverage(uniform_phases() + 0.3)


def test_kicks_over_half_the_cycle_fail():
    # kicks spaced by the lock period on a ring 0.56% slow: each steps 1/24 - 4 x 0.0056 of a cycle
    step = 1 / jitter.KICKS - jitter.KICK_CYCLES * 0.0056
    with pytest.raises(jitter.EstimateError, match="unsampled"):
        jitter.check_coverage(2 * np.pi * step * np.arange(jitter.KICKS))


def test_one_missing_kick_phase_passes_and_two_fail():
    phases = uniform_phases()
    jitter.check_coverage(np.delete(phases, 5))
    with pytest.raises(jitter.EstimateError, match="unsampled"):
        jitter.check_coverage(np.delete(phases, [5, 6]))


def test_gain_inside_the_tolerance_passes():
    jitter.check_gain(5.40e9, 5.79e9)
    jitter.check_gain(5.79e9 * (1 + 0.9 * jitter.GAIN_TOLERANCE), 5.79e9)
    jitter.check_gain(5.79e9 * (1 - 0.9 * jitter.GAIN_TOLERANCE), 5.79e9)


@pytest.mark.parametrize("ratio", [1 + 1.1 * jitter.GAIN_TOLERANCE, 1 - 1.1 * jitter.GAIN_TOLERANCE, 2.27 / 5.8, 2.0])
def test_gain_outside_the_tolerance_names_both(ratio):
    with pytest.raises(jitter.EstimateError, match=f"{5.8 * ratio:.3f} GHz/V against 5.800 GHz/V"):
        jitter.check_gain(5.8e9 * ratio, 5.8e9)


def test_gain_against_no_measured_gain_fails():
    with pytest.raises(jitter.EstimateError, match="measured"):
        jitter.check_gain(5.8e9, 0.0)
