import numpy as np
import pytest

from ring import sampled_error, start_error
from ringbands import MeasureError

LEVEL = 0.35
ENABLED = 1e-9


def clock(frequency, stop, points=40):
    """A square-ish clock whose frequency follows frequency(t), sampled points times a period at 2 GHz."""
    time = np.arange(0, stop, 1 / (2e9 * points))
    phase = np.cumsum(frequency(time)) * (time[1] - time[0])
    return time, LEVEL + 0.3 * np.sin(2 * np.pi * phase)


def test_error_at_the_count_of_a_known_ring():
    time, ck = clock(lambda time: np.full_like(time, 1.99e9), 500e-9)
    assert start_error(time, ck, LEVEL, ENABLED, 2e9) == pytest.approx(-0.5, abs=0.01)
    time, ck = clock(lambda time: np.full_like(time, 2.02e9), 500e-9)
    assert start_error(time, ck, LEVEL, ENABLED, 2e9) == pytest.approx(1.0, abs=0.01)


def test_error_counts_only_inside_the_window():
    # slow by 5% until 300 ns, settled from there on: the window after 368 ns sees the settled ring
    time, ck = clock(lambda time: np.where(time < 300e-9, 1.9e9, 2e9), 500e-9)
    assert start_error(time, ck, LEVEL, ENABLED, 2e9) == pytest.approx(0.0, abs=0.01)
    # slow by 5% until 420 ns: half the window is slow
    time, ck = clock(lambda time: np.where(time < 401e-9, 1.9e9, 2e9), 500e-9)
    assert -4 < start_error(time, ck, LEVEL, ENABLED, 2e9) < -1


def test_short_or_dead_records_fail():
    time, ck = clock(lambda time: np.full_like(time, 2e9), 300e-9)
    with pytest.raises(MeasureError):
        start_error(time, ck, LEVEL, ENABLED, 2e9)
    time = np.arange(0, 500e-9, 1e-11)
    with pytest.raises(MeasureError):
        start_error(time, np.zeros_like(time), LEVEL, ENABLED, 2e9)
    time, ck = clock(lambda time: np.full_like(time, 2e9), 500e-9)
    with pytest.raises(MeasureError):
        start_error(time, ck, LEVEL, ENABLED, float("nan"))


def test_sampled_count_weighs_the_middle_stretch():
    assert sampled_error([2e9, 2.02e9, 2e9], 2e9) == pytest.approx(100 * 0.01 * 4 / 6, rel=1e-9)
    assert sampled_error([2.02e9, 2e9, 2e9], 2e9) == pytest.approx(100 * 0.01 / 6, rel=1e-9)
    assert sampled_error([2e9, 2e9, 2.02e9], 2e9) == pytest.approx(100 * 0.01 / 6, rel=1e-9)
    assert sampled_error([1.99e9] * 3, 2e9) == pytest.approx(-0.5, rel=1e-9)


def test_sampled_count_refuses_missing_or_dead_stretches():
    with pytest.raises(MeasureError):
        sampled_error([2e9, 2e9], 2e9)
    with pytest.raises(MeasureError):
        sampled_error([2e9, float("nan"), 2e9], 2e9)
    with pytest.raises(MeasureError):
        sampled_error([2e9, 0.0, 2e9], 2e9)
    with pytest.raises(MeasureError):
        sampled_error([2e9] * 3, 0.0)
