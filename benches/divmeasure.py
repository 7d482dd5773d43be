"""Division ratios, divide codes and the modulus-control loop delay of the pulse-swallow divider."""

import numpy as np

import edges
from edges import MeasureError


def lengths(rises, period):
    """Time between consecutive rising edges of the divider output, in input periods."""
    rises = np.asarray(rises, dtype=float)
    if not period > 0:
        raise MeasureError("the input period must be positive")
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("edge times must be a list of finite numbers")
    if np.any(np.diff(rises) <= 0):
        raise MeasureError("edge times must increase")
    return np.diff(rises) / period


def miscounted(rises, period, expected, first):
    """The values of N whose period is not N input periods. The period that starts at rise number first + j (from 0)
    must last expected[j]; one that never ends, or lies a quarter period or more off, is miscounted."""
    found = lengths(rises, period) if len(rises) > 1 else np.empty(0)
    wrong = set()
    for index, ratio in enumerate(expected):
        place = first + index
        if place >= found.size or abs(found[place] - ratio) >= 0.25:
            wrong.add(ratio)
    return wrong


def divide_codes(time, bits, moments, vdd):
    """N = 4 B + A read from the levels of NB2 NB1 NB0 NA1 NA0 (in that order) at each moment. A level between a
    fifth and four fifths of the supply is no code."""
    if len(bits) != 5:
        raise MeasureError("five code bits are needed")
    time = np.asarray(time, dtype=float)
    found = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError("a sample lies outside the record")
        levels = [float(np.interp(moment, time, np.asarray(bit, dtype=float))) / vdd for bit in bits]
        if not all(np.isfinite(levels)) or any(0.2 < level < 0.8 for level in levels):
            raise MeasureError(f"no clean divide code at {moment:.4g} s")
        b = sum(int(level > 0.5) << shift for level, shift in zip(levels[:3], (2, 1, 0)))
        a = sum(int(level > 0.5) << shift for level, shift in zip(levels[3:], (1, 0)))
        found.append(4 * b + a)
    return found


def settled(time, value, vdd, start, share=0.1):
    """Each full swing of value after start, as (half-swing crossing, time it comes within share of the rail)."""
    found = []
    for edge, rail in (("rise", (1 - share) * vdd), ("fall", share * vdd)):
        middles = edges.crossings(time, value, vdd / 2, edge)
        ends = edges.crossings(time, value, rail, edge)
        for middle in middles[middles > start]:
            later = ends[ends >= middle]
            if later.size == 0:
                raise MeasureError(f"a swing at {middle:.4g} s never settles")
            found.append((middle, later[0]))
    return sorted(found)


def launch(moment, stages):
    """Walks back from moment through lists of edge times: in each, the last edge before the time reached so far."""
    for stage in stages:
        stage = np.asarray(stage, dtype=float)
        before = stage[stage < moment]
        if before.size == 0:
            raise MeasureError(f"no launching edge before {moment:.4g} s")
        moment = before[-1]
    return moment


def loop_delay(time, ck, q1, fp, mc, vdd, start, stop=None):
    """Worst time from the CK rising edge that raised FP to MC settling within a tenth of the supply, over every MC
    swing after start and, where stop is given, before it. FP rises on a fall of Q1, which the core makes on a rising
    edge of CK."""
    stages = [edges.crossings(time, fp, vdd / 2, "rise"), edges.crossings(time, q1, vdd / 2, "fall"),
              edges.crossings(time, ck, vdd / 2, "rise")]
    swings = [swing for swing in settled(time, mc, vdd, start) if stop is None or swing[0] < stop]
    if not swings:
        raise MeasureError("MC never moves")
    return max(end - launch(middle, stages) for middle, end in swings)


def clock_overlap(time, ck, ckb, vdd, start=0.0):
    """Longest stretch after start in which CK and CKB stand on the same side of half swing, both high or both low.
    The latch bench sets its overlap budget from the both-low stretch at the same level; a both-high stretch opens
    the nmos of both stages of a latch at once, so it is held to the same budget."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time needs at least 2 samples")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record ends before {start:.4g} s")
    time, ck, ckb = time[keep], np.asarray(ck, dtype=float)[keep], np.asarray(ckb, dtype=float)[keep]
    for name, clock in (("CK", ck), ("CKB", ckb)):
        if edges.crossings(time, clock, vdd / 2, "rise").size == 0:
            raise MeasureError(f"{name} never rises after {start:.4g} s")
    return max(edges.overlap(time, ck, ckb, vdd / 2), edges.overlap(time, vdd - ck, vdd - ckb, vdd / 2))


def keeps_dividing(rises, period, stop, ratios=(4, 5)):
    """Whether every period of the prescaler output lasts one of the ratios in input periods, within a quarter period,
    and the output is still running at stop: the last rise lies less than the largest ratio before it."""
    found = lengths(rises, period)
    if found.size < 2:
        return False
    off = np.min(np.abs(found[:, None] - np.asarray(ratios, dtype=float)[None, :]), axis=1)
    if np.any(off >= 0.25):
        return False
    return bool((stop - rises[-1]) / period < max(ratios) + 0.25)
