import math

import numpy as np
import pytest

import pumpmeasure
from edges import MeasureError

FREF = 250e6
PERIOD = 1 / FREF


def pulse_train(starts, width, current, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = current
    return time, value


def test_charge_of_each_period():
    starts = np.array([1e-9, 5e-9, 9e-9])
    time, current = pulse_train(starts, 40e-12, 60e-6, 13e-9)
    found = pumpmeasure.charges(time, current, [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9])
    assert found == pytest.approx([2.4e-15] * 3, rel=0.03)
    time, current = pulse_train(starts, 80e-12, 60e-6, 13e-9)
    found = pumpmeasure.charges(time, current, [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9])
    assert found == pytest.approx([4.8e-15] * 3, rel=0.03)


def test_charge_keeps_its_sign():
    time, current = pulse_train([1e-9], 40e-12, -60e-6, 3e-9)
    assert pumpmeasure.charges(time, current, [0.5e-9, 2.5e-9])[0] == pytest.approx(-2.4e-15, rel=0.03)


@pytest.mark.parametrize("bounds", [[1e-9], [2e-9, 1e-9], [-1e-9, 1e-9], [1e-9, 9e-9]])
def test_bad_charge_bounds_fail(bounds):
    time, current = pulse_train([1e-9], 40e-12, 60e-6, 3e-9)
    with pytest.raises(MeasureError):
        pumpmeasure.charges(time, current, bounds)


def test_zero_of_a_known_line():
    offsets = np.array([-24, -8, 8, 24]) * 1e-12
    charge = 0.06e-15 / 1e-12 * (offsets - 5e-12)
    assert pumpmeasure.zero_offset(offsets, charge) == pytest.approx(5e-12, abs=1e-15)
    charge = 0.06e-15 / 1e-12 * (offsets + 11e-12)
    assert pumpmeasure.zero_offset(offsets, charge) == pytest.approx(-11e-12, abs=1e-15)


def test_zero_uses_the_nearest_bracket_in_any_order():
    offsets = np.array([24, -8, 3, 0, 8, -24]) * 1e-12
    slope = np.where(offsets > 0, 0.07e-15, 0.05e-15) / 1e-12
    charge = -0.1e-15 + slope * offsets
    assert pumpmeasure.zero_offset(offsets, charge) == pytest.approx(0.1 / 0.07 * 1e-12, abs=1e-15)
    assert pumpmeasure.zero_offset(offsets[::-1], charge[::-1]) == pytest.approx(0.1 / 0.07 * 1e-12, abs=1e-15)


def test_swapped_sign_is_caught():
    offsets = np.array([-24, -8, 8, 24]) * 1e-12
    charge = -0.06e-15 / 1e-12 * (offsets - 5e-12)
    with pytest.raises(MeasureError, match="swapped"):
        pumpmeasure.zero_offset(offsets, charge)


@pytest.mark.parametrize("offsets, charge", [
    ([-8e-12, 8e-12], [0.1e-15, 0.5e-15]),
    ([-8e-12], [0.1e-15]),
    ([-8e-12, 8e-12], [0.1e-15]),
    ([-8e-12, 8e-12], [-0.1e-15, float("nan")]),
    ([8e-12, 8e-12], [-0.1e-15, 0.1e-15]),
])
def test_zero_without_a_bracket_or_with_garbled_input_fails(offsets, charge):
    with pytest.raises(MeasureError):
        pumpmeasure.zero_offset(offsets, charge)


def ripple(amplitude, drift=0.0, harmonic=0.0):
    time = np.linspace(0.0, 2 * PERIOD, 4001)
    value = (0.35 + amplitude * np.sin(2 * math.pi * FREF * time + 0.3) + drift * time / PERIOD
             + harmonic * np.sin(4 * math.pi * FREF * time))
    return time, value


def test_fundamental_of_a_known_ripple_with_drift():
    time, value = ripple(1e-3, drift=0.4e-3, harmonic=0.5e-3)
    assert pumpmeasure.fundamental(time, value, 0.5 * PERIOD, PERIOD) == pytest.approx(1e-3, rel=0.01)
    time, value = ripple(2e-3)
    assert pumpmeasure.fundamental(time, value, 0.5 * PERIOD, PERIOD) == pytest.approx(2e-3, rel=0.01)


def test_known_ripple_gives_a_known_spur():
    time, value = ripple(1e-3)
    amplitude = pumpmeasure.fundamental(time, value, 0.2 * PERIOD, PERIOD)
    expected = 20 * math.log10(3.6e9 * 1e-3 / FREF / 2)
    assert expected == pytest.approx(-42.85, abs=0.01)
    assert pumpmeasure.spur_dbc(amplitude, 3.6e9, FREF) == pytest.approx(expected, abs=0.1)
    assert pumpmeasure.spur_dbc(2 * amplitude, 3.6e9, FREF) == pytest.approx(expected + 6.02, abs=0.1)


def test_spur_and_ripple_refuse_bad_input():
    with pytest.raises(MeasureError):
        pumpmeasure.spur_dbc(0.0, 3.6e9, FREF)
    with pytest.raises(MeasureError):
        pumpmeasure.spur_dbc(1e-3, -3.6e9, FREF)
    time, value = ripple(1e-3)
    with pytest.raises(MeasureError):
        pumpmeasure.fundamental(time, value, 1.5 * PERIOD, PERIOD)


def test_pulse_widths():
    time = np.arange(0.0, 2e-9, 1e-12)
    value = np.where(((time > 0.2e-9) & (time < 0.24e-9)) | ((time > 1.2e-9) & (time < 1.26e-9)), 0.7, 0.0)
    assert pumpmeasure.pulse_widths(time, value, 0.35) == pytest.approx([40e-12, 60e-12], abs=1.5e-12)


def test_worst_magnitude_in_both_orders():
    assert pumpmeasure.worst_magnitude([3e-12, -7e-12, 5e-12]) == -7e-12
    assert pumpmeasure.worst_magnitude([-7e-12, 3e-12]) == -7e-12
    assert pumpmeasure.worst_magnitude([3e-12, -2e-12]) == 3e-12
    assert pumpmeasure.worst_magnitude([-2e-12, 3e-12]) == 3e-12
    with pytest.raises(MeasureError):
        pumpmeasure.worst_magnitude([])
    with pytest.raises(MeasureError):
        pumpmeasure.worst_magnitude([1e-12, float("nan")])


def test_secant_zero_reaches_past_the_points():
    offsets = np.array([-16, 16, 19]) * 1e-12
    charge = 0.06e-15 / 1e-12 * (offsets - 21e-12)
    assert pumpmeasure.secant_zero(offsets, charge) == pytest.approx(21e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="swapped"):
        pumpmeasure.secant_zero(offsets, -charge)
    with pytest.raises(MeasureError):
        pumpmeasure.secant_zero(offsets, [0.1e-15, float("nan"), 0.2e-15])
    with pytest.raises(MeasureError):
        pumpmeasure.secant_zero([1e-12], [0.1e-15])


def test_on_time_of_known_widths():
    lags = np.array([100e-12, 140e-12, 180e-12, 220e-12])
    assert pumpmeasure.reset_on_time(lags, lags + 27.4e-12) == pytest.approx(27.4e-12)
    assert pumpmeasure.reset_on_time(lags[::-1], lags[::-1] + 46.6e-12) == pytest.approx(46.6e-12)


def test_on_time_refuses_swapped_or_scattered_widths():
    lags = np.array([100e-12, 140e-12, 180e-12])
    with pytest.raises(MeasureError):
        pumpmeasure.reset_on_time(lags, lags - 30e-12)
    with pytest.raises(MeasureError):
        pumpmeasure.reset_on_time(lags, lags + np.array([20e-12, 30e-12, 40e-12]))


@pytest.mark.parametrize("lags, widths", [([], []), ([100e-12], [130e-12, 140e-12]), ([100e-12], [np.nan])])
def test_on_time_refuses_garbled_input(lags, widths):
    with pytest.raises(MeasureError):
        pumpmeasure.reset_on_time(lags, widths)


def test_error_at_known_moments_keeps_its_sign():
    time = np.linspace(0.0, 4e-9, 401)
    vctrl = np.full_like(time, 0.25)
    dmp = 0.25 + 0.01 * time / 4e-9
    found = pumpmeasure.error_at(time, dmp, vctrl, [1e-9, 3e-9])
    assert found == pytest.approx([2.5e-3, 7.5e-3])
    assert pumpmeasure.error_at(time, vctrl, dmp, [1e-9])[0] == pytest.approx(-2.5e-3)
    assert pumpmeasure.worst_magnitude(pumpmeasure.error_at(time, 2 * vctrl - dmp, vctrl, [1e-9, 3e-9])) \
        == pytest.approx(-7.5e-3)


@pytest.mark.parametrize("moments", [[], [5e-9], [-1e-9]])
def test_error_outside_the_record_fails(moments):
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError):
        pumpmeasure.error_at(time, np.zeros_like(time), np.zeros_like(time), moments)


def test_error_of_garbled_waves_fails():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError):
        pumpmeasure.error_at(time, np.zeros(10), np.zeros_like(time), [1e-9])


def detector_pulses(leads, on_time, stop, step=1e-12):
    """UP and DN of a detector for each reference edge at k * PERIOD + 1 ns, FB lead[k] earlier (negative: later)."""
    time = np.arange(0.0, stop, step)
    up, dn = np.zeros_like(time), np.zeros_like(time)
    references = 1e-9 + PERIOD * np.arange(len(leads))
    for reference, lead in zip(references, leads):
        feedback = reference - lead
        end = max(reference, feedback) + on_time
        up[(time >= reference) & (time < end)] = 0.7
        dn[(time >= feedback) & (time < end)] = 0.7
    return time, up, dn, references


@pytest.mark.parametrize("leads", [(30e-12, 20e-12, -10e-12, -25e-12), (-25e-12, -10e-12, 20e-12, 30e-12)])
def test_locked_on_time_either_side_leading(leads):
    time, up, dn, references = detector_pulses(leads, 24e-12, 4 * PERIOD + 1e-9)
    assert pumpmeasure.locked_on_time(time, up, dn, 0.35, references, PERIOD) == pytest.approx(24e-12, abs=1.5e-12)


def test_locked_on_time_takes_the_median():
    time, up, dn, references = detector_pulses((5e-12, 5e-12, 5e-12), 20e-12, 3 * PERIOD + 1e-9)
    late = time >= references[2] - PERIOD / 2
    up[late & (up > 0)] = 0.0
    up[late & (time >= references[2]) & (time < references[2] + 60e-12)] = 0.7
    assert pumpmeasure.locked_on_time(time, up, dn, 0.35, references, PERIOD) == pytest.approx(20e-12, abs=1.5e-12)


def test_locked_on_time_refuses_a_missing_pulse_or_wave():
    time, up, dn, references = detector_pulses((10e-12, 10e-12), 20e-12, 2 * PERIOD + 1e-9)
    dn[time >= references[1] - PERIOD / 2] = 0.0
    with pytest.raises(MeasureError):
        pumpmeasure.locked_on_time(time, up, dn, 0.35, references, PERIOD)
    with pytest.raises(MeasureError):
        pumpmeasure.locked_on_time(time, up, dn[:-1], 0.35, references, PERIOD)
    with pytest.raises(MeasureError):
        pumpmeasure.locked_on_time(time, up, dn, 0.35, [], PERIOD)


def test_charge_slope_of_a_known_line_in_any_order():
    offsets = np.array([-6, -3, 0, 3, 6]) * 1e-12
    charge = 64e-6 * (offsets - 2.5e-12)
    assert pumpmeasure.charge_slope(offsets, charge) == pytest.approx(64e-6, rel=1e-9)
    assert pumpmeasure.charge_slope(offsets[::-1], charge[::-1]) == pytest.approx(64e-6, rel=1e-9)
    assert pumpmeasure.charge_slope(offsets, 2 * charge) == pytest.approx(128e-6, rel=1e-9)


def test_charge_slope_refuses_a_swapped_sign():
    offsets = np.array([-6, -3, 0, 3, 6]) * 1e-12
    with pytest.raises(MeasureError):
        pumpmeasure.charge_slope(offsets, -40e-6 * offsets)


@pytest.mark.parametrize("offsets, charge", [
    ([-6e-12, 6e-12], [-1e-16, 1e-16]),
    ([-6e-12, 0.0, 6e-12], [-1e-16, 0.0]),
    ([-6e-12, 0.0, 6e-12], [-1e-16, float("nan"), 1e-16]),
    ([-6e-12, 0.0, 0.0], [-1e-16, 0.0, 1e-17]),
])
def test_charge_slope_refuses_garbled_input(offsets, charge):
    with pytest.raises(MeasureError):
        pumpmeasure.charge_slope(offsets, charge)


def boosted_charges(offsets, current, ratio, span):
    offsets = np.asarray(offsets, dtype=float)
    near = np.clip(offsets, -span, span)
    return 0.02e-15 + ratio * current * near + current * (offsets - near)


def test_gain_span_of_a_known_pump():
    offsets = np.array([-6, -3, 0, 3, 6, 40]) * 1e-12
    slope, span = pumpmeasure.gain_span(offsets, boosted_charges(offsets, 40e-6, 1.6, 12e-12), 40e-6)
    assert slope == pytest.approx(64e-6, rel=1e-6)
    assert span == pytest.approx(12e-12, rel=1e-6)
    slope, span = pumpmeasure.gain_span(offsets[::-1], boosted_charges(offsets, 40e-6, 1.6, 12e-12)[::-1], 40e-6)
    assert (slope, span) == pytest.approx((64e-6, 12e-12), rel=1e-6)


def test_gain_span_of_a_plain_pump_is_zero():
    offsets = np.array([-6, -3, 0, 3, 6, 40]) * 1e-12
    slope, span = pumpmeasure.gain_span(offsets, boosted_charges(offsets, 40e-6, 1.0, 12e-12), 40e-6)
    assert slope == pytest.approx(40e-6, rel=1e-6)
    assert span == 0.0


@pytest.mark.parametrize("offsets, current", [
    ([-6, -3, 0, 3, 6, 15], 40e-6),
    ([-6, -3, 0, 3, 6, 40], 0.0),
    ([-6, -3, 0, 3, 6, 40], float("nan")),
    ([-6, 0, 40], 40e-6),
])
def test_gain_span_refuses_garbled_input(offsets, current):
    offsets = np.array(offsets) * 1e-12
    with pytest.raises(MeasureError):
        pumpmeasure.gain_span(offsets, boosted_charges(offsets, 40e-6, 1.6, 12e-12), current)


def test_gain_span_refuses_a_swapped_sign():
    offsets = np.array([-6, -3, 0, 3, 6, 40]) * 1e-12
    with pytest.raises(MeasureError):
        pumpmeasure.gain_span(offsets, -boosted_charges(offsets, 40e-6, 1.6, 12e-12), 40e-6)
