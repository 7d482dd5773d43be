import numpy as np
import pytest

import edges
import loop
import spicerun


def test_tuning_fit_recovers_a_parabola():
    curve = np.array([2e10, 1.2e10, 2.5e9])
    points = [(volts, np.polyval(curve, volts)) for volts in (0.30, 0.33, 0.35, 0.36)]
    assert np.allclose(loop.tuning_fit(points), curve, rtol=1e-6)


def test_tuning_fit_takes_a_line_through_two_points():
    slope, offset = loop.tuning_fit([(0.30, 5.8e9), (0.34, 6.2e9)])
    assert slope == pytest.approx(10e9)
    assert offset == pytest.approx(5.8e9 - 0.30 * 10e9)


@pytest.mark.parametrize("points", [[(0.3, 6e9)], [(0.3, 6e9), (0.3, 6.1e9)], [(0.3, 6e9), (0.32, float("nan"))]])
def test_tuning_fit_refuses_too_little(points):
    with pytest.raises(edges.MeasureError):
        loop.tuning_fit(points)


def rises(wave, vdd=0.7):
    values = [float(word) for word in wave.split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    return edges.crossings(time, level, vdd / 2)


def test_reference_wave_puts_the_extra_pulse_in_order():
    setup = loop.Setup(8, 0.35, ref_delay=4.1e-9, extra_pulse=1e-9)
    found = rises(loop.reference_wave(setup, 13e-9, 0.7))
    assert found[:4] == pytest.approx([1.01e-9, 4.11e-9, 8.11e-9, 12.11e-9])


def test_reference_wave_starting_at_zero():
    found = rises(loop.reference_wave(loop.Setup(8, 0.35), 9e-9, 0.7))
    assert found[:3] == pytest.approx([0.01e-9, 4.01e-9, 8.01e-9])


def test_reference_wave_refuses_overlapping_pulses():
    with pytest.raises(ValueError):
        loop.reference_wave(loop.Setup(8, 0.35, ref_delay=1e-9, extra_pulse=2e-9), 9e-9, 0.7)


def spread(difference):
    """Ring frequencies at V1 and V2 whose FP-edge counts over 64 periods at N = 24 (B = 6) differ by difference."""
    scale = 2 * 64 * 6 * 4e-9 / 24
    low = 5.5e9 + 0.5 / scale
    return low, low + difference / scale


def test_trim_code_known_answer():
    # (24 + 12) x 114 = 4104 = 684 x 6
    assert loop.trim_code(*spread(114)) == 12


def test_trim_code_takes_the_nearest_code():
    # 4104 / 100 = 41.04, so 17 is nearest; 4104 / 95 = 43.2, so 19
    assert loop.trim_code(*spread(100)) == 17
    assert loop.trim_code(*spread(95)) == 19


def test_trim_code_counts_whole_edges():
    # 109.9 edges apart from 704.05 is counted 704 and 813, a difference of 109: 4104 / 109 = 37.65 gives 14, where
    # the unrounded difference (4104 / 109.9 = 37.34) would give 13
    scale = 2 * 64 * 6 * 4e-9 / 24
    assert loop.trim_code(704.05 / scale, 813.95 / scale) == 14
    assert loop.trim_code(704.05 / scale, 814.05 / scale) == 13


def test_trim_code_clips_at_both_ends():
    assert loop.trim_code(*spread(20)) == 31
    assert loop.trim_code(*spread(400)) == 0


@pytest.mark.parametrize("low, high", [(6.1e9, 5.5e9), (5.5e9, 5.5e9), (float("nan"), 6e9), (5.5e9, float("inf")),
                                       (0.0, 6e9)])
def test_trim_code_refuses_reversed_or_garbled_frequencies(low, high):
    with pytest.raises(edges.MeasureError):
        loop.trim_code(low, high)


def test_bits_refuses_a_missing_or_wide_code():
    assert loop.bits(19, 5) == [1, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        loop.bits(None, 5)
    with pytest.raises(ValueError):
        loop.bits(32, 5)


def test_settling_run_spans_the_filter_zero_at_each_corner():
    # R C1 is 207 ns at ss; two spans at tt (72 cycles) and ff (46) fall below the least run
    assert loop.settle_cycles(spicerun.corner("ss")) == 104
    assert loop.settle_cycles(spicerun.corner("tt")) == 96
    assert loop.settle_cycles(spicerun.corner("ff")) == 96
    assert loop.settle_cycles(spicerun.corner("tt", rscale=1.5, cscale=1.5)) == 162


def test_settling_run_needs_the_passive_scales():
    point = spicerun.corner("tt")
    del point.params["rscale"]
    with pytest.raises(AttributeError):
        loop.settle_cycles(point)
    with pytest.raises(edges.MeasureError):
        loop.settle_cycles(spicerun.corner("tt", cscale=0))


def test_model_error_known_answer():
    transistor = [150e-12, 80e-12, 10e-12, -20e-12]
    model = [150e-12, 95e-12, 12e-12, -20e-12]
    assert loop.model_error_pct(model, transistor, 150e-12) == pytest.approx(10.0)


def test_model_error_takes_the_worst_cycle_in_either_order_and_sign():
    first = [150e-12, 100e-12, 40e-12, 0.0]
    second = [150e-12, 70e-12, 45e-12, 6e-12]
    assert loop.model_error_pct(first, second, 150e-12) == pytest.approx(20.0)
    assert loop.model_error_pct(second, first, 150e-12) == pytest.approx(20.0)
    assert loop.model_error_pct(first[::-1], second[::-1], -150e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor, start", [
    ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12], 150e-12),
    ([], [], 150e-12),
    ([1e-12], [1e-12], 150e-12),
    ([1e-12, float("nan")], [1e-12, 2e-12], 150e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], float("nan")),
])
def test_model_error_refuses_missing_or_mismatched_data(model, transistor, start):
    with pytest.raises(edges.MeasureError):
        loop.model_error_pct(model, transistor, start)


def test_reference_edges_include_the_extra_pulse():
    setup = loop.Setup(11, 0.37, ref_delay=23.875e-9, extra_pulse=26.075e-9)
    found = loop.reference_edges(setup, 32e-9)
    assert found * 1e9 == pytest.approx([23.875, 25.875, 26.075, 26.575, 27.875, 29.875, 31.875])


def test_step_grid_known_answer():
    found = loop.step_grid([1e-9], 2e-9, spacing=25e-12, before=150e-12, after=350e-12)
    assert found.size == 21
    assert found[0] == pytest.approx(0.85e-9)
    assert found[-1] == pytest.approx(1.35e-9)
    assert np.diff(found) == pytest.approx(np.full(20, 25e-12))


def test_step_grid_merges_close_windows_and_keeps_inside_the_run():
    found = loop.step_grid([1e-9, 1.52e-9, 0.1e-9], 1.8e-9, spacing=25e-12, before=150e-12, after=350e-12)
    assert np.all(np.diff(found) >= 25e-12 * (1 - 1e-6))
    assert found[0] > 0 and found[-1] < 1.8e-9
    # 1.37 to 1.87 ns merges with the window before and is cut at the stop
    assert found[found > 0.85e-9][0] == pytest.approx(0.85e-9)
    assert np.max(np.diff(found[found > 0.85e-9])) == pytest.approx(25e-12)


@pytest.mark.parametrize("spacing, before, after, stop", [(0.0, 1e-10, 1e-10, 1e-9), (float("nan"), 1e-10, 1e-10, 1e-9),
                                                          (25e-12, -1e-10, 1e-10, 1e-9), (25e-12, 1e-10, 1e-10, 0.0)])
def test_step_grid_refuses_a_bad_window(spacing, before, after, stop):
    with pytest.raises(ValueError):
        loop.step_grid([0.5e-9], stop, spacing=spacing, before=before, after=after)


def test_settle_grid_covers_every_edge():
    setup = loop.Setup(11, 0.37, ref_delay=loop.FB_FIRST - loop.SETTLE_OFFSET,
                       extra_pulse=loop.FB_FIRST - loop.SETTLE_OFFSET + 0.55 * loop.REF_PERIOD)
    stop = 60e-9
    source, load = loop.settle_grid(setup, stop, loop.SETTLE_GRIDS[0])
    assert source.startswith("vgrid GRID 0 pwl(0 0 ") and load.startswith("rgrid GRID 0 ")
    values = [float(word) for word in source[len("vgrid GRID 0 pwl("):-1].split()]
    times = np.array(values[0::2])
    assert np.all(np.array(values[1::2]) == 0)
    assert np.all(np.diff(times) > 0)
    fb = loop.FB_FIRST + loop.REF_PERIOD * np.arange(8)
    for edge in [*loop.reference_edges(setup, stop - 1e-9), *fb, *(fb + loop.REF_PERIOD / 2)]:
        near = times[(times > edge - loop.SETTLE_BEFORE * 0.9) & (times < edge + loop.SETTLE_AFTER * 0.9)]
        assert near.size > 0.9 * (loop.SETTLE_BEFORE + loop.SETTLE_AFTER) * 0.9 / loop.SETTLE_GRIDS[0]
        assert np.max(np.diff(near)) <= loop.SETTLE_GRIDS[0] * (1 + 1e-6)
    # nothing before the bias block has started, and quiet spans between the edges
    assert times[1] > loop.FB_FIRST - loop.SETTLE_OFFSET - loop.SETTLE_BEFORE - 1e-12
    assert np.max(np.diff(times)) > 1e-9


def test_settling_run_tries_the_quiet_step_first():
    quiet = [grid for step, grid in loop.SETTLE_TRIES if grid]
    assert loop.SETTLE_TRIES[:len(quiet)] == tuple((loop.SETTLE_QUIET_STEP, grid) for grid in loop.SETTLE_GRIDS)
    assert quiet == sorted(quiet, reverse=True) and len(set(quiet)) == len(quiet)
    assert [step for step, grid in loop.SETTLE_TRIES[len(quiet):]] == list(loop.SETTLE_STEPS)
    assert all(grid is None for step, grid in loop.SETTLE_TRIES[len(quiet):])
    # the coarsest grid holds a step to 0.1 + 0.2 + 0.4 of its spacing, no longer than the first whole-run step
    assert 0.4 * loop.SETTLE_GRIDS[0] <= loop.SETTLE_STEPS[0] * (1 + 1e-9) < loop.SETTLE_QUIET_STEP


def test_settle_deck_has_the_grid_only_on_a_quiet_try(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "includes", lambda point, place, blocks=(): "* includes")
    setup = loop.Setup(11, 0.37, ref_delay=loop.FB_FIRST - loop.SETTLE_OFFSET,
                       extra_pulse=loop.FB_FIRST - loop.SETTLE_OFFSET + 0.55 * loop.REF_PERIOD, trim=4,
                       tuning=[(0.35, 5.9e9), (0.37, 6.0e9)])
    point = spicerun.corner("tt")
    coarse = loop.settle_deck(point, tmp_path, setup, 60e-9, 50e-12, 25e-12)
    fine = loop.settle_deck(point, tmp_path, setup, 60e-9, 50e-12, 12.5e-12)
    whole = loop.settle_deck(point, tmp_path, setup, 60e-9, 10e-12)
    assert "vgrid GRID 0 pwl" not in whole

    def breakpoints(deck):
        return len(next(line for line in deck.splitlines() if line.startswith("vgrid GRID 0 pwl")).split())

    assert 1.8 * breakpoints(coarse) < breakpoints(fine) < 2.2 * breakpoints(coarse)
    assert "tran 0.5p 6.000000e-08 0 5.000e-11 uic" in coarse and "tran 0.5p 6.000000e-08 0 1.000e-11 uic" in whole
