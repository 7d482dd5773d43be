"""High and low stretches of a sampled clock, between its crossings of one level."""

import numpy as np

import edges
from edges import MeasureError


def half_periods(time, value, level):
    """Start, width and polarity (True for high) of every stretch bounded by two crossings of level. The stretches
    before the first crossing and after the last are not whole and are left out."""
    rises = edges.crossings(time, value, level, "rise")
    falls = edges.crossings(time, value, level, "fall")
    moments = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(moments, kind="stable")
    moments, rising = moments[order], rising[order]
    if moments.size < 2:
        raise MeasureError(f"the signal crosses {level:g} fewer than twice")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("rising and falling crossings do not alternate")
    return moments[:-1], np.diff(moments), rising[:-1]


def shortest(time, value, level):
    """The shortest whole half-period anywhere in the record: its width, start time and polarity."""
    starts, widths, high = half_periods(time, value, level)
    index = int(np.argmin(widths))
    return float(widths[index]), float(starts[index]), bool(high[index])


def cycles(time, value, level, start):
    """Share of time high over the whole periods from the first rising crossing at or after start to the last one,
    and the shortest high and low half-periods among them: (share, high, low)."""
    starts, widths, high = half_periods(time, value, level)
    rises = np.flatnonzero(high & (starts >= start))
    if rises.size < 3:
        raise MeasureError("fewer than two whole periods after the start")
    widths, high = widths[rises[0]:rises[-1]], high[rises[0]:rises[-1]]
    return float(widths[high].sum() / widths.sum()), float(widths[high].min()), float(widths[~high].min())


def follow(source, output):
    """Delay from each source edge to the output edge that follows it. Each source edge must have its own output
    edge before the next source edge, and the output must have no other edge among them."""
    source, output = np.asarray(source, dtype=float), np.asarray(output, dtype=float)
    if source.size == 0:
        raise MeasureError("no source edge to follow")
    after = np.searchsorted(output, source)
    if after[-1] >= output.size:
        raise MeasureError("the last source edge has no output edge after it")
    if np.any(np.diff(after) != 1):
        raise MeasureError("the output misses a source edge or has one too many")
    return output[after] - source
