"""Charge, zero-charge offset, ripple and spur of a phase detector and charge pump."""

import math

import numpy as np

from edges import MeasureError, _checked, crossings


def charges(time, current, bounds):
    """Charge carried by current between each pair of consecutive bounds, by the trapezoid rule on the
    samples with the ends interpolated."""
    time, current = _checked(time, current)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("charge needs at least two increasing bounds")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError("a bound lies outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(bounds, time, running))


def _offset_charges(offsets, charges_per_period, least):
    """Offsets and charges as arrays of the same length, at least least of them, every value finite."""
    offsets = np.asarray(offsets, dtype=float)
    charge = np.asarray(charges_per_period, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charge.shape or offsets.size < least:
        raise MeasureError(f"offsets and charges need the same length, at least {least}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charge))):
        raise MeasureError("an offset or charge is not finite")
    return offsets, charge


def zero_offset(offsets, charges_per_period):
    """Offset at which the net charge is zero, by linear interpolation between the two nearest points that
    bracket it. More charge must flow as the feedback lags further, so a falling fit is refused."""
    offsets, charge = _offset_charges(offsets, charges_per_period, 2)
    order = np.argsort(offsets)
    offsets, charge = offsets[order], charge[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two points share an offset")
    if np.polyfit(offsets, charge, 1)[0] <= 0:
        raise MeasureError("charge does not rise with the feedback lag: the sign is swapped")
    found = []
    for index in range(offsets.size - 1):
        low, high = charge[index], charge[index + 1]
        if low <= 0 <= high and high > low:
            zero = offsets[index] - low * (offsets[index + 1] - offsets[index]) / (high - low)
            found.append((offsets[index + 1] - offsets[index], zero))
    if not found:
        raise MeasureError("no pair of offsets brackets zero charge")
    return min(found)[1]


def secant_zero(offsets, charges_per_period):
    """Zero of the line through the two points of least charge, for a zero that no pair brackets."""
    offsets, charge = _offset_charges(offsets, charges_per_period, 2)
    first, second = np.argsort(np.abs(charge))[:2]
    if offsets[first] == offsets[second]:
        raise MeasureError("two points share an offset")
    slope = (charge[second] - charge[first]) / (offsets[second] - offsets[first])
    if slope <= 0:
        raise MeasureError("charge does not rise with the feedback lag: the sign is swapped")
    return offsets[first] - charge[first] / slope


def charge_slope(offsets, charges_per_period):
    """Slope of the straight line through charge against offset, in coulombs a second (amperes): the pump current
    that a loop sees at those offsets. More charge must flow as the feedback lags further."""
    offsets, charge = _offset_charges(offsets, charges_per_period, 3)
    if np.unique(offsets).size != offsets.size:
        raise MeasureError("two points share an offset")
    slope = float(np.polyfit(offsets, charge, 1)[0])
    if slope <= 0:
        raise MeasureError("charge does not rise with the feedback lag: the sign is swapped")
    return slope


def gain_span(offsets, charges_per_period, current, near=10e-12):
    """Small-signal pump current and the span of lag over which it holds, for a pump whose charge rises faster than
    its DC current near alignment. The lags within near of alignment give the slope and the charge at alignment;
    the longest lag, where the DC current holds again, gives the excess charge over the DC line, and the span is
    that excess over the slope's excess current, taken between 0 and the longest lag. A slope within 3% of the
    DC current has no span to speak of and gives 0."""
    offsets, charge = _offset_charges(offsets, charges_per_period, 3)
    if not (math.isfinite(current) and current > 0):
        raise MeasureError("the DC current is missing or not finite")
    inside = np.abs(offsets) <= near
    far = int(np.argmax(offsets))
    if offsets[far] <= 2 * near:
        raise MeasureError(f"no lag beyond {2 * near * 1e12:g} ps for the span")
    slope = charge_slope(offsets[inside], charge[inside])
    # the least-squares line passes through the mean point
    intercept = float(np.mean(charge[inside]) - slope * np.mean(offsets[inside]))
    if slope < 1.03 * current:
        return slope, 0.0
    excess = charge[far] - (intercept + current * offsets[far])
    return slope, float(np.clip(excess / (slope - current), 0.0, offsets[far]))


def fundamental(time, value, start, period, harmonic=1):
    """Amplitude of one harmonic of value over the period from start, after the straight line through the two
    ends is taken out, so that a slow drift does not count as ripple."""
    time, value = _checked(time, value)
    stop = start + period
    if period <= 0 or start < time[0] or stop > time[-1]:
        raise MeasureError("the period lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    samples = samples - (samples[0] + (samples[-1] - samples[0]) * (grid - start) / period)
    phase = np.exp(-2j * math.pi * harmonic * (grid - start) / period)
    product = samples * phase
    integral = np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2)
    return float(2 * abs(integral) / period)


def spur_dbc(amplitude, kvco, fref):
    """Sideband of narrow-band FM by a ripple of the given amplitude (V) through kvco (Hz/V) at fref (Hz)."""
    if not (amplitude > 0 and kvco > 0 and fref > 0):
        raise MeasureError("spur needs a positive ripple, gain and reference frequency")
    beta = kvco * amplitude / fref
    return 20 * math.log10(beta / 2)


def pulse_widths(time, value, level):
    """Width of every whole high pulse of value about level."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.asarray(widths)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst of nothing or of a value that is not finite")
    return float(values[np.argmax(np.abs(values))])


def reset_on_time(lags, widths, spread=3e-12):
    """Time both flops stay set, from UP widths at feedback lags below the WIDE threshold. REF and FB pass through
    equal drivers, so each UP width is its lag plus the on-time, and the excesses must agree within spread."""
    lags, widths = np.asarray(lags, dtype=float), np.asarray(widths, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or lags.shape != widths.shape:
        raise MeasureError("on-time needs one UP width for each lag")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(widths))):
        raise MeasureError("a lag or UP width is not finite")
    excess = widths - lags
    if np.median(excess) <= 0:
        raise MeasureError("UP pulses are shorter than their lags: REF and FB are swapped")
    if np.ptp(excess) > spread:
        raise MeasureError(f"UP widths exceed their lags by {1e12 * excess.min():.1f} to {1e12 * excess.max():.1f} ps")
    return float(np.median(excess))


def error_at(time, value, reference, moments):
    """value minus reference at each of moments, interpolated."""
    time, value = _checked(time, value)
    _, reference = _checked(time, reference)
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0 or moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasureError("a moment lies outside the waveform")
    return np.interp(moments, time, value) - np.interp(moments, time, reference)


def locked_on_time(time, up, dn, level, references, period):
    """Reset on-time in lock: in the period around each reference edge, UP and DN each rise once and the one that
    rose later stays high for the on-time alone, so the shorter of the two widths is taken, then the median over
    the periods."""
    time, up, dn = (np.asarray(values, dtype=float) for values in (time, up, dn))
    references = np.asarray(references, dtype=float)
    if references.size == 0 or not (period > 0) or time.shape != up.shape or time.shape != dn.shape:
        raise MeasureError("no reference edge, period or matching UP and DN waves for the on-time")
    shortest = []
    for reference in references:
        inside = (time >= reference - period / 2) & (time < reference + period / 2)
        up_widths = pulse_widths(time[inside], up[inside], level)
        dn_widths = pulse_widths(time[inside], dn[inside], level)
        if up_widths.size != 1 or dn_widths.size != 1:
            raise MeasureError(f"{up_widths.size} UP and {dn_widths.size} DN pulses in the period at {reference:.4g} s")
        shortest.append(min(up_widths[0], dn_widths[0]))
    return float(np.median(shortest))
