"""Edge times, periods, counts and phase errors of sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, rising or falling, by linear interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges, last=None):
    """Mean period of a list of like edges, over the last given number of periods."""
    edges = np.asarray(edges, dtype=float)
    if last is not None:
        edges = edges[-(last + 1):]
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def count_between(edges, start, stop):
    """Edges at or after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge less the reference edge: positive where feedback lags.
    Reference edges with no feedback edge within half a reference period either side are left out."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase needs two reference edges and one feedback edge")
    half = period(reference) / 2
    place = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    nearest = np.where(np.abs(feedback[place - 1] - reference) <= np.abs(feedback[place] - reference), place - 1, place)
    error = feedback[nearest] - reference
    keep = np.abs(error) <= half
    return reference[keep], error[keep]


def clock_counts(feedback, clock):
    """Clock edges in each feedback period, from one feedback edge up to the next."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise MeasureError("a count needs two feedback edges")
    return [count_between(clock, start, stop) for start, stop in zip(feedback[:-1], feedback[1:])]


def locked_cycles(reference, feedback, clock, ratio, tolerance):
    """Reference cycles, counted back from the last whole one, in which the phase error stayed within tolerance and,
    where a clock is given, the clock gave exactly ratio edges between consecutive feedback edges. Pass clock=None
    only for a divider that counts by construction."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    times, error = phase_errors(reference, feedback)
    locked = 0
    for index in range(times.size - 1, 0, -1):
        fb_now = times[index] + error[index]
        fb_before = times[index - 1] + error[index - 1]
        if abs(times[index] - times[index - 1] - period(reference)) > period(reference) / 4:
            break
        if clock is not None and count_between(clock, fb_before, fb_now) != ratio:
            break
        if abs(error[index]) > tolerance:
            break
        locked += 1
    return locked


def correction_pct(error):
    """How much of the first phase error is gone by the last, in percent; negative where it grew."""
    error = np.asarray(error, dtype=float)
    if error.size < 2 or error[0] == 0:
        raise MeasureError("a correction needs two phase errors and a first one that is not zero")
    return float(100 * (abs(error[0]) - abs(error[-1])) / abs(error[0]))


def overlap(time, first, second, level):
    """Longest stretch in which two complementary clocks both stand above level, from the crossings of the lower."""
    time, first = _checked(time, first)
    _, second = _checked(time, second)
    lower = np.minimum(first, second)
    rises, falls = crossings(time, lower, level, "rise"), crossings(time, lower, level, "fall")
    if lower[0] > level:
        rises = np.concatenate(([time[0]], rises))
    if lower[-1] > level:
        falls = np.concatenate((falls, [time[-1]]))
    if rises.size == 0:
        return 0.0
    return float(np.max(falls - rises))
