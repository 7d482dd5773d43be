import numpy as np
import pytest

import clocks
import edges
import latchlevels

VDD = 0.7


def sampled(points, time):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def stage(low=0.1, lift=0.05, frequency=5e9, cycles=8):
    """Clocks and the output of a stage that evaluates while CK is low: low in every other window, high in the
    rest, and lifted by lift once each low window ends."""
    ck_points, ckb_points = clocks.complementary(1 / frequency, cycles, VDD)
    time = np.arange(0.0, ck_points[-1][0], 0.1e-12)
    ck, ckb = sampled(ck_points, time), sampled(ckb_points, time)
    evaluating = (ckb > VDD / 2) & (ck < VDD / 2)
    window = np.cumsum(np.diff(evaluating.astype(int), prepend=0) == 1)
    node = np.where(window % 2 == 1, np.where(evaluating, low, low + lift), VDD)
    return time, node, ckb, ck


def test_low_level_of_every_low_window():
    time, node, ckb, ck = stage(low=0.1)
    levels = latchlevels.low_levels(time, node, ckb, ck, VDD)
    assert levels.size >= 3
    assert levels == pytest.approx(0.1, abs=1e-9)
    time, node, ckb, ck = stage(low=0.2)
    assert latchlevels.low_levels(time, node, ckb, ck, VDD) == pytest.approx(0.2, abs=1e-9)


def test_swapped_clocks_read_the_hold_phase():
    time, node, ckb, ck = stage(low=0.1, lift=0.05)
    levels = latchlevels.low_levels(time, node, ck, ckb, VDD)
    assert levels == pytest.approx(0.15, abs=1e-9)


def test_lift_after_each_low_window():
    time, node, ckb, ck = stage(low=0.1, lift=0.05)
    assert latchlevels.lifts(time, node, ckb, ck, VDD, 30e-12) == pytest.approx(0.05, abs=1e-9)
    time, node, ckb, ck = stage(low=0.1, lift=-0.03)
    assert latchlevels.lifts(time, node, ckb, ck, VDD, 30e-12) == pytest.approx(-0.03, abs=1e-9)


def test_highest_stage_in_either_order():
    assert latchlevels.highest({"a1": [0.09, 0.1], "q2": [0.12]}) == ("q2", pytest.approx(0.12))
    assert latchlevels.highest({"q2": [0.12], "a1": [0.09, 0.1]}) == ("q2", pytest.approx(0.12))
    assert latchlevels.highest({"a1": [0.14], "q2": [0.12]}) == ("a1", pytest.approx(0.14))


def test_stage_never_low_fails():
    time, node, ckb, ck = stage()
    high = np.full_like(node, VDD)
    with pytest.raises(latchlevels.MeasureError):
        latchlevels.highest({"a1": latchlevels.low_levels(time, high, ckb, ck, VDD)})
    with pytest.raises(latchlevels.MeasureError):
        latchlevels.highest({})


def test_budget_interpolates_in_any_order():
    overlaps = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0]) * 1e-12
    lifted = 0.03e12 * overlaps - 0.05
    assert latchlevels.budget(overlaps, lifted, 0.1) == pytest.approx(5e-12)
    order = [4, 0, 5, 2, 1, 3]
    assert latchlevels.budget(overlaps[order], lifted[order], 0.1) == pytest.approx(5e-12)
    assert latchlevels.budget(overlaps[::-1], lifted[::-1], 0.1) == pytest.approx(5e-12)
    assert latchlevels.budget(overlaps, 2 * lifted, 0.1) != pytest.approx(5e-12, rel=0.2)


@pytest.mark.parametrize("overlaps, lifted", [
    ([0.0, 1e-12, 2e-12], [0.0, 0.03, 0.06]),
    ([0.0, 1e-12], [0.12, 0.2]),
    ([0.0], [0.0]),
    ([0.0, 1e-12], [0.0]),
    ([0.0, float("nan")], [0.0, 0.2]),
])
def test_budget_without_a_crossing_fails(overlaps, lifted):
    with pytest.raises(latchlevels.MeasureError):
        latchlevels.budget(overlaps, lifted, 0.1)


@pytest.mark.parametrize("time, node", [
    ([0.0, 1.0, 0.5], [0.0, 0.1, 0.2]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.2]),
    ([0.0, 1.0, 2.0], [0.0, 0.1]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, node):
    clock = np.zeros(len(time))
    with pytest.raises(latchlevels.MeasureError):
        latchlevels.low_levels(time, node, clock, clock, VDD)


def test_clock_gap_shows_as_both_low():
    ck_points, ckb_points = clocks.complementary(1 / 6e9, 6, VDD, gap=3e-12)
    time = np.arange(0.0, ck_points[-1][0], 0.05e-12)
    ck, ckb = sampled(ck_points, time), sampled(ckb_points, time)
    assert edges.overlap(time, VDD - ck, VDD - ckb, VDD / 2) == pytest.approx(3e-12, abs=0.1e-12)
    assert edges.overlap(time, ck, ckb, VDD / 2) == pytest.approx(0.0, abs=0.1e-12)
    rises = edges.crossings(time, ck, VDD / 2, "rise")
    assert np.diff(rises) == pytest.approx(1 / 6e9, rel=1e-6)
    ck_points, ckb_points = clocks.complementary(1 / 6e9, 6, VDD)
    ck, ckb = sampled(ck_points, time), sampled(ckb_points, time)
    assert edges.overlap(time, VDD - ck, VDD - ckb, VDD / 2) == pytest.approx(0.0, abs=0.1e-12)
