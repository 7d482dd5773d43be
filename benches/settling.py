"""Settling time of a sampled waveform."""

import numpy as np

from edges import MeasureError

# a waveform that first stays inside its band this close to the end of the window has not shown that it settled
LATE = 0.1


def settling(time, value, start, stop, band):
    """Time from start until value stays within band of its value at stop, by linear interpolation at the
    band's edge. Only samples from start to stop count."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("start and stop must lie in order inside the waveform")
    if not band > 0:
        raise MeasureError("the band must be positive")

    final = np.interp(stop, time, value)
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + band * np.sign(value[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    settled = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    if settled > stop - LATE * (stop - start):
        raise MeasureError("the waveform does not settle inside the window")
    return settled - start
