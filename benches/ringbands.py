"""Steady ring frequency, and the span and overlap of a table of bands."""

import math

import numpy as np

import edges


class MeasureError(ValueError):
    pass


class Unsettled(MeasureError):
    pass


def steady_frequency(time, value, level, settle=4, least=8, points=50, tolerance=1e-3):
    """Mean frequency from the rising crossings of level, after the first settle periods. At least least periods
    must follow, sampled at least points times a period, and the mean periods of their two halves must agree
    within tolerance, or the ring has not settled."""
    time = np.asarray(time, dtype=float)
    rises = edges.crossings(time, value, level, "rise")
    if rises.size < settle + least + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} periods, {settle + least} needed")
    rises = rises[settle:]
    periods = np.diff(rises)
    count = np.count_nonzero((time >= rises[0]) & (time < rises[-1]))
    if count < points * periods.size:
        raise MeasureError(f"{count / periods.size:.0f} points a period, {points} needed")
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[-half:].mean()
    if abs(first / second - 1) > tolerance:
        raise Unsettled(f"period still moving by {100 * abs(first / second - 1):.2f}%")
    return 1 / periods.mean()


def _checked(table):
    rows = []
    for row in table:
        try:
            band, low, high = (float(item) for item in row)
        except (TypeError, ValueError):
            raise MeasureError(f"row {row!r} is not band, low, high as numbers") from None
        if band != int(band):
            raise MeasureError(f"band {band!r} is not a whole number")
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise MeasureError(f"band {band:.0f}: {low!r} to {high!r} is no frequency range")
        rows.append((int(band), low, high))
    rows.sort()
    bands = [band for band, _, _ in rows]
    if len(rows) < 2 or bands != list(range(bands[0], bands[0] + len(rows))):
        raise MeasureError(f"bands {bands} are not two or more consecutive numbers")
    return rows


def overlaps(table):
    """Overlap in percent of each band with the next faster one, 100 (high of the slower / low of the faster - 1),
    as (slower band, percent) in band order. Bands may be given in any order."""
    rows = _checked(table)
    return [(slow[0], 100 * (slow[2] / fast[1] - 1)) for slow, fast in zip(rows, rows[1:])]


def span(table, centre=5e9):
    """Lowest and highest frequency of the contiguous stretch of bands that holds centre, where bands that do not
    overlap their neighbour break the stretch. Where no band holds centre, the stretch nearest to it is taken, so
    that it misses one end. Returns (low, high, least overlap in percent)."""
    rows = _checked(table)
    pairs = overlaps(rows)
    stretches, current = [], [rows[0]]
    for row, (_, percent) in zip(rows[1:], pairs):
        if percent > 0:
            current.append(row)
        else:
            stretches.append(current)
            current = [row]
    stretches.append(current)

    def distance(stretch):
        low, high = min(r[1] for r in stretch), max(r[2] for r in stretch)
        return max(low - centre, centre - high, 0.0)

    chosen = min(stretches, key=distance)
    return min(r[1] for r in chosen), max(r[2] for r in chosen), min(percent for _, percent in pairs)


def duty(time, value, level):
    """Share of the period spent above level, over the whole cycles between the first and last rising crossing."""
    rises = edges.crossings(time, value, level, "rise")
    falls = edges.crossings(time, value, level, "fall")
    if rises.size < 3:
        raise MeasureError("a duty cycle needs two whole periods")
    high = 0.0
    for start, stop in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("a period without exactly one falling crossing")
        high += inside[0] - start
    return high / (rises[-1] - rises[0])


def mean(time, value, start, stop):
    """Time-weighted mean of a sampled value from start to stop, which must lie inside the record."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the span must lie inside a record of two or more samples")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))
