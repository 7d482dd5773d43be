import numpy as np
import pytest

import edges


def square(frequency, stop, delay=0.0, step=1e-12, rise=10e-12, high=0.7, duty=0.5):
    """A trapezoidal clock whose rising crossings of high/2 fall at delay + k/frequency, and falling ones a duty later."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency + (1 - duty) / 2) % 1.0 - (1 - duty) / 2
    ramp = rise * frequency
    value = np.clip(0.5 + np.minimum(phase, duty - phase) / ramp, 0, 1) * high
    return time, value


def test_rising_and_falling_crossings():
    time, value = square(1e9, 5e-9, delay=0.2e-9)
    rises = edges.crossings(time, value, 0.35, "rise")
    falls = edges.crossings(time, value, 0.35, "fall")
    assert rises[:3] == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9], abs=0.1e-12)
    assert falls[:3] == pytest.approx([0.7e-9, 1.7e-9, 2.7e-9], abs=0.1e-12)


def test_frequency_catches_a_factor_of_two():
    time, value = square(6e9, 4e-9)
    assert 1 / edges.period(edges.crossings(time, value, 0.35)) == pytest.approx(6e9, rel=1e-4)
    time, value = square(3e9, 4e-9)
    assert 1 / edges.period(edges.crossings(time, value, 0.35)) == pytest.approx(3e9, rel=1e-4)


def test_phase_error_sign_follows_the_lagging_edge():
    reference = np.arange(10) * 4e-9
    lagging = reference + 150e-12
    leading = reference - 150e-12
    _, error = edges.phase_errors(reference, lagging)
    assert error == pytest.approx(np.full(10, 150e-12))
    _, error = edges.phase_errors(reference, leading)
    assert error == pytest.approx(np.full(10, -150e-12))


def test_count_between_takes_the_start_not_the_stop():
    clock = np.arange(0, 100) * 1e-10
    assert edges.count_between(clock, 0.0, 24e-10) == 24
    assert edges.count_between(clock, 1e-10, 25e-10) == 24


def test_locked_cycles_counts_back_from_the_end():
    reference = np.arange(40) * 4e-9
    clock = np.arange(0, 40 * 24) * 4e-9 / 24
    error = np.where(np.arange(40) < 25, 60e-12, 5e-12)
    feedback = reference + error
    assert edges.locked_cycles(reference, feedback, clock + 1e-12, 24, 20e-12) == 15
    assert edges.locked_cycles(reference, feedback, clock + 1e-12, 23, 20e-12) == 0


def test_locked_cycles_stops_at_a_wrong_count():
    reference = np.arange(30) * 4e-9
    clock = list(np.arange(0, 30 * 24) * 4e-9 / 24 + 1e-12)
    del clock[24 * 20 + 5]
    assert edges.locked_cycles(reference, reference + 2e-12, clock, 24, 20e-12) == 8


def test_overlap_of_skewed_complements():
    time, ck = square(5e9, 2e-9)
    _, ckb = square(5e9, 2e-9, delay=0.1e-9 - 3e-12)
    assert edges.overlap(time, ck, ckb, 0.35) == pytest.approx(3e-12, abs=0.05e-12)
    _, ckb = square(5e9, 2e-9, delay=0.1e-9 + 7e-12)
    assert edges.overlap(time, ck, ckb, 0.35) == pytest.approx(7e-12, abs=0.05e-12)
    _, ckb = square(5e9, 2e-9, delay=0.1e-9 + 3e-12, duty=0.47)
    assert edges.overlap(time, ck, ckb, 0.35) == 0.0


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(edges.MeasureError):
        edges.crossings(time, value, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(edges.MeasureError):
        edges.period([1e-9])
    with pytest.raises(edges.MeasureError):
        edges.phase_errors([1e-9], [1e-9])
    with pytest.raises(edges.MeasureError):
        edges.crossings([0, 1], [0, 1], 0.5, "both")


def test_locked_cycles_without_a_clock_judges_phase_alone():
    reference = np.arange(40) * 4e-9
    error = np.where(np.arange(40) < 31, -30e-12, -15e-12)
    assert edges.locked_cycles(reference, reference + error, None, 24, 20e-12) == 9
    assert edges.locked_cycles(reference, reference - error, None, 24, 20e-12) == 9


def test_clock_counts_per_feedback_period():
    feedback = np.arange(4) * 4e-9 + 1e-12
    clock = list(np.arange(0, 3 * 24) * 4e-9 / 24 + 2e-12)
    del clock[30]
    assert edges.clock_counts(feedback, clock) == [24, 23, 24]
    with pytest.raises(edges.MeasureError):
        edges.clock_counts(feedback[:1], clock)


@pytest.mark.parametrize("first, last, expected", [(30e-12, 3e-12, 90.0), (-30e-12, -3e-12, 90.0),
                                                   (30e-12, -3e-12, 90.0), (30e-12, 60e-12, -100.0),
                                                   (-30e-12, -60e-12, -100.0)])
def test_correction_follows_the_magnitude(first, last, expected):
    assert edges.correction_pct([first, 10e-12, last]) == pytest.approx(expected)


def test_correction_needs_two_errors():
    with pytest.raises(edges.MeasureError):
        edges.correction_pct([30e-12])
    with pytest.raises(edges.MeasureError):
        edges.correction_pct([0.0, 1e-12])
