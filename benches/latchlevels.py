"""Low levels and their lift in clocked pseudo-NMOS stages, from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time needs at least 2 samples")
    found = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError("every waveform needs the length of time")
        found.append(value)
    if not all(np.all(np.isfinite(x)) for x in (time, *found)):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    return time, found


def windows(time, nclock, pclock, vdd):
    """Evaluation windows of a stage, as (start, end) sample indices: its clocked nmos gate (nclock) stands above
    vdd/2 and its pmos gate (pclock) below. Windows cut by the start or the end of the record are left out."""
    time, (nclock, pclock) = _checked(time, nclock, pclock)
    on = (nclock > vdd / 2) & (pclock < vdd / 2)
    change = np.nonzero(np.diff(on.astype(int)))[0] + 1
    starts = [index for index in change if on[index]]
    ends = [index for index in change if not on[index]]
    found = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            found.append((start, later[0]))
    return found


def low_levels(time, node, nclock, pclock, vdd, guard=0.1):
    """The node's level near the end of every evaluation window in which it is low, taken a share guard of the
    window before its end, so that the falling clock edge is not yet felt."""
    time, (node, nclock, pclock) = _checked(time, node, nclock, pclock)
    levels = []
    for start, end in windows(time, nclock, pclock, vdd):
        at = time[end] - guard * (time[end] - time[start])
        level = float(np.interp(at, time, node))
        if level < vdd / 2:
            levels.append(level)
    return np.array(levels)


def lifts(time, node, nclock, pclock, vdd, span, guard=0.1):
    """For every evaluation window that ends low, the highest level that the held node reaches within span after the
    window ends, less its level at the end of the window (as low_levels takes it)."""
    time, (node, nclock, pclock) = _checked(time, node, nclock, pclock)
    found = []
    for start, end in windows(time, nclock, pclock, vdd):
        at = time[end] - guard * (time[end] - time[start])
        level = float(np.interp(at, time, node))
        if level >= vdd / 2 or time[end] + span > time[-1]:
            continue
        after = (time >= time[end]) & (time <= time[end] + span)
        found.append(float(np.max(node[after])) - level)
    return np.array(found)


def highest(levels):
    """The highest value over named stages, as (name, value), for low levels or lifts; a stage with no window that
    ended low fails."""
    if not levels:
        raise MeasureError("no stage given")
    worst = None
    for name, values in levels.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise MeasureError(f"stage {name} was never low at the end of an evaluation window")
        if worst is None or values.max() > worst[1]:
            worst = (name, float(values.max()))
    return worst


def budget(overlaps, lifted, target):
    """The overlap at which the lift first reaches target, by linear interpolation over a sweep given in any
    order. The sweep must start below target and reach it."""
    overlaps, lifted = np.asarray(overlaps, dtype=float), np.asarray(lifted, dtype=float)
    if overlaps.ndim != 1 or overlaps.shape != lifted.shape or overlaps.size < 2:
        raise MeasureError("a budget needs two or more overlaps, each with its lift")
    if not (np.all(np.isfinite(overlaps)) and np.all(np.isfinite(lifted))):
        raise MeasureError("an overlap or a lift is not finite")
    order = np.argsort(overlaps, kind="stable")
    overlaps, lifted = overlaps[order], lifted[order]
    if lifted[0] >= target:
        raise MeasureError("the smallest overlap already lifts the low by the target")
    for index in range(1, overlaps.size):
        if lifted[index] >= target:
            x0, x1, y0, y1 = overlaps[index - 1], overlaps[index], lifted[index - 1], lifted[index]
            return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))
    raise MeasureError("no overlap of the sweep lifts the low by the target")
