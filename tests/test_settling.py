import math

import numpy as np
import pytest

from edges import MeasureError
from settling import settling

TAU = 10e-9


def exponential(step):
    time = np.linspace(0, 200e-9, 4001)
    return time, step * (1 - np.exp(-time / TAU))


def test_rising_exponential_settles_at_tau_ln_100():
    time, value = exponential(0.3)
    found = settling(time, value, 0.0, 200e-9, 0.003)
    assert found == pytest.approx(TAU * math.log(100), rel=0.01)


def test_falling_exponential_gives_the_same_time():
    time, value = exponential(-0.3)
    found = settling(time, value + 0.3, 0.0, 200e-9, 0.003)
    assert found == pytest.approx(TAU * math.log(100), rel=0.01)


def test_time_counts_from_start():
    time, value = exponential(0.3)
    shifted = np.concatenate(([-50e-9], time))
    found = settling(shifted, np.concatenate(([0.0], value)), 0.0, 200e-9, 0.003)
    assert found == pytest.approx(TAU * math.log(100), rel=0.01)


def test_last_exit_from_the_band_counts_not_the_first_entry():
    time = np.array([0, 10, 20, 30, 32, 34, 36, 100]) * 1e-9
    value = np.array([0.0, 0.5, 1.0, 1.0, 1.2, 1.2, 1.0, 1.0])
    assert settling(time, value, 0.0, 100e-9, 0.05) == pytest.approx(35.5e-9, rel=1e-3)


def test_a_waveform_that_never_settles_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        settling(time, time * 1e7, 0.0, 100e-9, 0.01)


def test_a_waveform_already_settled_gives_zero():
    time = np.linspace(0, 100e-9, 101)
    assert settling(time, np.full(time.size, 0.35), 0.0, 100e-9, 0.002) == 0.0


@pytest.mark.parametrize("time, value", [
    ([0, 1e-9, 2e-9], [0, np.nan, 1]),
    ([0, 1e-9], [0, 1, 2]),
    ([0, 2e-9, 1e-9], [0, 1, 1]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        settling(time, value, 0.0, 1e-9, 0.01)


def test_window_outside_the_waveform_or_reversed_fails():
    time, value = exponential(0.3)
    with pytest.raises(MeasureError):
        settling(time, value, 0.0, 300e-9, 0.003)
    with pytest.raises(MeasureError):
        settling(time, value, 100e-9, 50e-9, 0.003)
    with pytest.raises(MeasureError):
        settling(time, value, 0.0, 200e-9, 0.0)
