import numpy as np
import pytest

import pulses
from pulses import MeasureError


def train(edge_times, stop, step=0.5e-12, ramp=12e-12, high=0.7, start_high=False):
    """A clock whose crossings of high/2 fall exactly at edge_times, alternately rising and falling."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.size, high if start_high else 0.0)
    state = start_high
    for moment in edge_times:
        state = not state
        slope = np.clip((time - moment) / ramp + 0.5, 0, 1)
        level = level + (high if state else -high) * slope
    return time, level


def clock(period, duty, count, delay=50e-12):
    edges = []
    for index in range(count):
        edges += [delay + index * period, delay + index * period + duty * period]
    return edges


def test_known_train_gives_both_widths():
    time, value = train(clock(166.7e-12, 0.4, 10), 2e-9)
    starts, widths, high = pulses.half_periods(time, value, 0.35)
    assert widths[high] == pytest.approx(np.full(10, 0.4 * 166.7e-12), abs=0.05e-12)
    assert widths[~high] == pytest.approx(np.full(9, 0.6 * 166.7e-12), abs=0.05e-12)
    assert starts[0] == pytest.approx(50e-12, abs=0.05e-12)
    width, _, is_high = pulses.shortest(time, value, 0.35)
    assert width == pytest.approx(66.68e-12, abs=0.05e-12)
    assert is_high


def test_low_stretch_is_measured_as_low():
    time, value = train(clock(166.7e-12, 0.7, 10), 2e-9)
    width, _, is_high = pulses.shortest(time, value, 0.35)
    assert width == pytest.approx(0.3 * 166.7e-12, abs=0.05e-12)
    assert not is_high


@pytest.mark.parametrize("place", [2, 15])
def test_short_high_pulse_is_found_early_or_late(place):
    times = clock(166.7e-12, 0.5, 20)
    times[2 * place + 1] = times[2 * place] + 30e-12
    time, value = train(times, 3.5e-9)
    width, start, is_high = pulses.shortest(time, value, 0.35)
    assert width == pytest.approx(30e-12, abs=0.05e-12)
    assert start == pytest.approx(times[2 * place], abs=0.05e-12)
    assert is_high


@pytest.mark.parametrize("place", [1, 9])
def test_short_low_gap_is_found_early_or_late(place):
    times = clock(166.7e-12, 0.5, 12)
    times[2 * place] = times[2 * place - 1] + 25e-12
    time, value = train(times, 2.2e-9)
    width, start, is_high = pulses.shortest(time, value, 0.35)
    assert width == pytest.approx(25e-12, abs=0.05e-12)
    assert start == pytest.approx(times[2 * place - 1], abs=0.05e-12)
    assert not is_high


def test_level_sets_the_crossings():
    time, value = train(clock(200e-12, 0.5, 5), 1.2e-9, ramp=40e-12)
    _, widths, high = pulses.half_periods(time, value, 0.2)
    assert widths[high] == pytest.approx(np.full(5, 117.14e-12), abs=0.1e-12)
    _, widths, high = pulses.half_periods(time, value, 0.5)
    assert widths[high] == pytest.approx(np.full(5, 82.86e-12), abs=0.1e-12)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1e-12, 2e-12], [0, 0.7]),
    ([0, 2e-12, 1e-12], [0, 0.7, 0]),
    ([0, 1e-12, 2e-12, 3e-12], [0, float("nan"), 0.7, 0]),
])
def test_garbled_input_fails(time, value):
    with pytest.raises(MeasureError):
        pulses.shortest(time, value, 0.35)


def test_flat_or_single_edge_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        pulses.shortest(time, np.zeros(time.size), 0.35)
    with pytest.raises(MeasureError):
        pulses.shortest(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35)


def test_follow_gives_each_delay():
    source = np.arange(10) * 166e-12
    delay = np.linspace(50e-12, 59e-12, 10)
    assert pulses.follow(source, source + delay) == pytest.approx(delay)
    assert pulses.follow(source[3:], source + delay) == pytest.approx(delay[3:])


def test_follow_takes_the_next_edge_not_the_nearest():
    source = np.arange(10) * 166e-12
    assert pulses.follow(source, source + 150e-12) == pytest.approx(np.full(10, 150e-12))


@pytest.mark.parametrize("change", ["drop", "extra", "late"])
def test_follow_fails_on_a_missed_or_extra_edge(change):
    source = np.arange(10) * 166e-12
    output = list(source + 60e-12)
    if change == "drop":
        del output[4]
    elif change == "extra":
        output.insert(6, output[5] + 40e-12)
    else:
        output = output[:-1]
    with pytest.raises(MeasureError):
        pulses.follow(source, output)


def test_follow_needs_a_source():
    with pytest.raises(MeasureError):
        pulses.follow([], [1e-9])


def test_cycles_give_duty_and_both_shortest():
    time, value = train(clock(166.7e-12, 0.6, 12), 2.5e-9)
    share, high, low = pulses.cycles(time, value, 0.35, 0.0)
    assert share == pytest.approx(0.6, abs=1e-3)
    assert high == pytest.approx(100.0e-12, abs=0.05e-12)
    assert low == pytest.approx(66.7e-12, abs=0.05e-12)


def test_cycles_tell_high_from_low():
    time, value = train(clock(166.7e-12, 0.4, 12), 2.5e-9)
    share, high, low = pulses.cycles(time, value, 0.35, 0.0)
    assert share == pytest.approx(0.4, abs=1e-3)
    assert (high, low) == pytest.approx((66.7e-12, 100.0e-12), abs=0.05e-12)


@pytest.mark.parametrize("early, late", [(60e-12, 80e-12), (80e-12, 60e-12)])
def test_cycles_take_the_shortest_in_either_order(early, late):
    edges = [50e-12, 50e-12 + early, 250e-12, 250e-12 + late, 450e-12, 550e-12, 650e-12, 750e-12, 850e-12]
    time, value = train(edges, 1.2e-9)
    _, high, _ = pulses.cycles(time, value, 0.35, 0.0)
    assert high == pytest.approx(60e-12, abs=0.05e-12)


def test_cycles_start_after_the_settling():
    edges = [50e-12, 80e-12] + clock(200e-12, 0.5, 8, delay=200e-12)
    time, value = train(edges, 2e-9)
    share, high, low = pulses.cycles(time, value, 0.35, 150e-12)
    assert share == pytest.approx(0.5, abs=1e-3)
    assert high == pytest.approx(100e-12, abs=0.05e-12)


def test_cycles_need_two_whole_periods():
    time, value = train(clock(200e-12, 0.5, 8), 2e-9)
    with pytest.raises(MeasureError):
        pulses.cycles(time, value, 0.35, 1.5e-9)
    with pytest.raises(MeasureError):
        pulses.cycles([0, 2e-12, 1e-12], [0, 0.7, 0], 0.35, 0.0)
