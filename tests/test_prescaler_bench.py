import numpy as np
import pytest

import edges
import prescaler

VDD = 0.7
PERIOD = 1 / 6e9


def record(ratios, mc_high, delay=60e-12, step=0.5e-12):
    """Waveforms of a 4/5 prescaler run: CK, Q1 falling 10 ps after each core edge, FP rising delay after each
    launching edge, and MC settled 100 ps before each deciding edge at the given levels."""
    launches = 10 + np.concatenate(([0], np.cumsum(ratios)))
    cycles = int(launches[-1]) + 6
    time = np.arange(0.0, cycles * PERIOD, step)

    def pulses(starts, width):
        value = np.zeros_like(time)
        for start in starts:
            value[(time >= start) & (time < start + width)] = VDD
        return value

    ck = pulses(np.arange(cycles) * PERIOD, PERIOD / 2)
    core = sorted(set(launches) | set(launches[:-1] + 2))
    q1 = VDD - pulses(np.array(core) * PERIOD + 10e-12, PERIOD)
    fp = pulses(launches * PERIOD + delay, 2 * PERIOD)
    mc = np.zeros_like(time)
    for launch, high in zip(launches[:-1], mc_high):
        mc[time >= (launch + 2) * PERIOD - 100e-12] = VDD if high else 0.0
    return {"time": time, "v(ck)": ck, "v(xdut.q1)": q1, "v(fp)": fp, "v(mc)": mc}


def test_ratios_follow_mc():
    ratios, high = [4, 5, 5, 4, 5], [False, True, True, False, True]
    found = prescaler.periods(record(ratios, high), VDD, 0.0)
    assert [entry["ratio"] for entry in found] == ratios
    assert prescaler.wrong_periods(found, VDD) == []
    assert [entry["delay"] for entry in found] == pytest.approx([60e-12] * len(found), abs=1e-12)
    assert [entry["decide"] - entry["launch"] for entry in found] == pytest.approx([2 * PERIOD] * len(found), abs=1e-12)


def test_ratio_against_mc_is_wrong():
    ratios = [4, 5, 4, 5, 4]
    found = prescaler.periods(record(ratios, [False, False, False, True, True]), VDD, 0.0)
    assert [entry["ratio"] for entry in prescaler.wrong_periods(found, VDD)] == [5, 4]
    found = prescaler.periods(record(ratios, [True, True, False, True, False]), VDD, 0.0)
    assert [entry["ratio"] for entry in prescaler.wrong_periods(found, VDD)] == [4]


def test_too_short_a_record_fails():
    with pytest.raises(edges.MeasureError):
        prescaler.periods(record([5], [True]), VDD, 0.0)
    table = record([4, 5, 4], [False, True, False])
    table["v(xdut.q1)"] = np.full_like(table["time"], VDD)
    with pytest.raises(edges.MeasureError):
        prescaler.periods(table, VDD, 0.0)
