import numpy as np
import pytest

import edges
import loop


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
