import numpy as np
import pytest

import divider_mismatch
import edges

VDD = 0.7
PERIOD = 200e-12
EDGE = 12e-12


def clock(time, rises, falls):
    """A smooth clock that crosses half swing exactly at the given rising and falling times."""
    level = np.zeros_like(time)
    for moment in rises:
        level += 0.5 * (1 + np.tanh((time - moment) / EDGE * 2.2))
    for moment in falls:
        level -= 0.5 * (1 + np.tanh((time - moment) / EDGE * 2.2))
    return VDD * level


def pair(step, high=0.0, low=0.0, cycles=4):
    """CK and CKB of the given period. CKB rises high before CK falls, so both stand high for that long, and CK
    rises low after CKB falls, so both stand low for that long."""
    time = np.arange(0.0, cycles * PERIOD, step) + 0.37 * step
    ck_rises = 40e-12 + PERIOD * np.arange(cycles)
    ck_falls = ck_rises + PERIOD / 2
    ckb = VDD + clock(time, ck_falls - high, ck_rises - low)
    return time, clock(time, ck_rises, ck_falls), ckb


def test_cubic_crossing_of_a_sine_beats_the_line():
    time = np.arange(0.0, 1e-9, 20e-12)
    omega = 2 * np.pi * 1.3e9
    value = np.sin(omega * time + 0.4)
    fall = (np.pi - np.arcsin(0.5) - 0.4) / omega
    rise = (2 * np.pi + np.arcsin(0.5) - 0.4) / omega
    assert divider_mismatch.cubic_crossings(time, value, 0.5, "fall")[0] == pytest.approx(fall, abs=0.05e-12)
    assert divider_mismatch.cubic_crossings(time, value, 0.5, "rise")[1] == pytest.approx(rise, abs=0.05e-12)
    assert abs(edges.crossings(time, value, 0.5, "fall")[0] - fall) > 0.2e-12


def test_both_high_read_at_1_ps():
    time, ck, ckb = pair(1e-12, high=2.0e-12)
    assert divider_mismatch.clock_overlap(time, ck, ckb, VDD) == pytest.approx(2.0e-12, abs=0.02e-12)
    assert divider_mismatch.clock_overlap(time, ckb, ck, VDD) == pytest.approx(2.0e-12, abs=0.02e-12)


def test_both_low_read_and_the_longer_kept():
    time, ck, ckb = pair(1e-12, high=0.8e-12, low=3.1e-12)
    assert divider_mismatch.clock_overlap(time, ck, ckb, VDD) == pytest.approx(3.1e-12, abs=0.02e-12)
    time, ck, ckb = pair(1e-12, high=3.1e-12, low=0.8e-12)
    assert divider_mismatch.clock_overlap(time, ck, ckb, VDD) == pytest.approx(3.1e-12, abs=0.02e-12)


def test_crossing_together_reads_zero_and_a_gap_reads_both_low():
    time, ck, ckb = pair(1e-12)
    assert divider_mismatch.clock_overlap(time, ck, ckb, VDD) == pytest.approx(0.0, abs=0.02e-12)
    time, ck, ckb = pair(1e-12, high=-4e-12)
    assert divider_mismatch.clock_overlap(time, ck, ckb, VDD) == pytest.approx(4e-12, abs=0.02e-12)


def test_a_clock_that_never_rises_fails():
    time, ck, _ = pair(1e-12)
    with pytest.raises(edges.MeasureError):
        divider_mismatch.clock_overlap(time, ck, np.full(time.size, VDD), VDD)


def test_garbled_samples_fail():
    time, ck, ckb = pair(1e-12, high=2e-12)
    ck[100] = np.nan
    with pytest.raises(edges.MeasureError):
        divider_mismatch.clock_overlap(time, ck, ckb, VDD)
    with pytest.raises(edges.MeasureError):
        divider_mismatch.clock_overlap(time[:-1], ck[:-1] * 0 + VDD / 4, ckb[:-1], VDD)


def test_worst_overlap_in_either_order():
    first = {(1, 6.6e9): ([], 1.2e-12, 10), (2, 3.6e9): ([], 2.1e-12, 10)}
    second = dict(reversed(list(first.items())))
    assert divider_mismatch.worst_overlap(first) == ((2, 3.6e9), 2.1e-12)
    assert divider_mismatch.worst_overlap(second) == ((2, 3.6e9), 2.1e-12)
    with pytest.raises(edges.MeasureError):
        divider_mismatch.worst_overlap({})


def test_workers_follow_the_core_share(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert divider_mismatch.workers() == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert divider_mismatch.workers() == 3
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert divider_mismatch.workers() == divider_mismatch.WORKERS
    monkeypatch.setenv("OMP_NUM_THREADS", "two")
    with pytest.raises(Exception):
        divider_mismatch.workers()
