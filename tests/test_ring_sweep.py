import math
import re

import numpy as np
import pytest

import ring
from ringbands import MeasureError, Unsettled

VDD = 0.7


def stepped_table(first, second, step_at, stop, points_per_ns=2000):
    """CK at first until step_at and at second after it, in phase across the step, with CKB its complement and a
    supply current of -1 mA before the step and -2 mA after."""
    time = np.linspace(0.0, stop, int(stop * 1e9 * points_per_ns) + 1)
    phase = np.where(time < step_at, first * time, first * step_at + second * (time - step_at))
    ck = VDD / 2 * (1 - np.cos(2 * np.pi * phase))
    return {"time": time, "v(ck)": ck, "v(ckb)": VDD - ck, "i(vsup)": np.where(time < step_at, -1e-3, -2e-3)}


def test_stretches_follow_the_guesses():
    found = ring.stretches([(15, 8e9), (14, 4e9)])
    assert found[0] == pytest.approx((15, 0.0, 0.25e-9, 0.9375e-9))
    assert found[1] == pytest.approx((14, 0.9375e-9, 1.1875e-9, 2.5625e-9))
    with pytest.raises(MeasureError):
        ring.stretches([(15, 8e9), (14, 0.0)])
    with pytest.raises(MeasureError):
        ring.stretches([(15, float("nan"))])


def test_each_stretch_measures_its_own_band():
    plan = [(15, 5e9), (14, 4e9)]
    schedule = ring.stretches(plan)
    table = stepped_table(5e9, 4e9, schedule[1][1], schedule[-1][3])
    fast, slow = (ring.measure(table, VDD, opens, stop) for _, _, opens, stop in schedule)
    assert fast.frequency == pytest.approx(5e9, rel=1e-4)
    assert slow.frequency == pytest.approx(4e9, rel=1e-4)
    assert fast.power == pytest.approx(0.7e-3, rel=1e-3)
    assert slow.power == pytest.approx(1.4e-3, rel=1e-3)
    schedule = ring.stretches(plan[::-1])
    table = stepped_table(4e9, 5e9, schedule[1][1], schedule[-1][3])
    slow, fast = (ring.measure(table, VDD, opens, stop) for _, _, opens, stop in schedule)
    assert (slow.frequency, fast.frequency) == pytest.approx((4e9, 5e9), rel=1e-4)


def test_spare_for_either_edge_covers_the_margin():
    assert ring.edge_spare(0.0) == pytest.approx(0.5)
    assert ring.edge_spare(0.1) == pytest.approx(0.95)
    assert ring.edge_spare(0.03) == pytest.approx(0.635)
    found = ring.stretches([(15, 8e9), (14, 4e9)], spare=ring.edge_spare(0.0))
    assert found[0] == pytest.approx((15, 0.0, 0.25e-9, 0.8125e-9))
    assert found[1] == pytest.approx((14, 0.8125e-9, 1.0625e-9, 2.1875e-9))
    for margin in (-0.1, 1.0, float("nan")):
        with pytest.raises(MeasureError):
            ring.edge_spare(margin)


def test_either_edge_counts_from_the_first_crossing():
    # CK rises at 0.05 ns and falls at 0.15 ns, each 0.2 ns later again: 4.5 periods from just after a rise
    # hold four whole periods between falls and only three between rises
    table = stepped_table(5e9, 5e9, 1e-9, 1.2e-9)
    found = ring.measure(table, VDD, 0.06e-9, 0.96e-9, either=True)
    assert found.frequency == pytest.approx(5e9, rel=1e-4)
    with pytest.raises(MeasureError):
        ring.measure(table, VDD, 0.06e-9, 0.96e-9)
    assert ring.measure(table, VDD, 0.01e-9, 0.91e-9, either=True).frequency == pytest.approx(5e9, rel=1e-4)
    with pytest.raises(MeasureError):
        ring.measure(table, VDD, 0.06e-9, 0.9e-9, either=True)
    stepped = stepped_table(5e9, 4e9, 1e-9, 3e-9)
    assert ring.measure(stepped, VDD, 1.06e-9, 2.3e-9, either=True).frequency == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(Unsettled):
        ring.measure(stepped, VDD, 0.16e-9, 2.8e-9, either=True)


def test_either_edge_counts_four_periods_exactly():
    # periods alternate 200 and 210 ps: four of them average 205 ps, five starting on a long one 206 ps
    durations = np.tile([210e-12, 200e-12], 6)
    starts = np.concatenate(([0.0], np.cumsum(durations)))
    time = np.linspace(0.0, starts[-1], 20001)
    index = np.minimum(np.searchsorted(starts, time, side="right") - 1, durations.size - 1)
    phase = index + (time - starts[index]) / durations[index]
    ck = VDD / 2 * (1 - np.cos(2 * np.pi * phase))
    table = {"time": time, "v(ck)": ck, "v(ckb)": VDD - ck, "i(vsup)": np.full_like(time, -1e-3)}
    found = ring.measure(table, VDD, 0.01e-9, 1.2e-9, either=True)
    assert 1 / found.frequency == pytest.approx(205e-12, rel=1e-4)
    assert 1 / ring.measure(table, VDD, 0.01e-9, 1.2e-9).frequency == pytest.approx(206e-12, rel=1e-4)


def test_a_stretch_too_short_or_moving_fails():
    table = stepped_table(5e9, 4e9, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        ring.measure(table, VDD, 0.4e-9, 1.0e-9)
    with pytest.raises(Unsettled):
        ring.measure(table, VDD, 0.4e-9, 2.8e-9)
    with pytest.raises(MeasureError):
        ring.measure(stepped_table(5e9, 4e9, 1e-9, 3e-9, points_per_ns=100), VDD, 0.4e-9, 3e-9)


def test_guesses_from_the_two_lowest_bands_measured():
    assert ring.extrapolated({3: 2.2e9, 2: 2e9, 1: 1.8e9}, [0], 9e9) == pytest.approx([(0, 1.8e9 / (2 / 1.8))])
    assert ring.extrapolated({1: 1.8e9, 3: 2.2e9, 2: 2e9}, [0], 9e9) == pytest.approx([(0, 1.62e9)])
    assert ring.extrapolated({}, [15, 14], 9e9) == pytest.approx([(15, 9e9), (14, 9e9 / 1.1)])
    assert ring.extrapolated({15: 9e9}, [13], 1.0) == pytest.approx([(13, 9e9 / 1.1 ** 2)])


def test_a_group_shares_one_time_step():
    assert [band for band, _ in ring.leading_group([(15, 10e9), (14, 9e9), (13, 7e9)])] == [15, 14]
    assert [band for band, _ in ring.leading_group([(15, 7e9), (14, 9e9), (13, 10e9)])] == [15, 14, 13]
    slow = [(band, 1e9 + 1e8 * band) for band in range(12, -1, -1)]
    assert len(ring.leading_group(slow)) == ring.GROUP_BANDS


def levels(text, bit):
    source = re.search(rf"^vband{bit} \S+ 0 (.*)$", text, re.M)[1]
    values = re.findall(r"\{(\d)\*vdd\}", source)
    times = [0.0] + [float(value) for value in re.findall(r"(\d\.\d+e-\d+) \{", source)]
    return values, times


def test_band_code_steps_each_bit_at_its_band():
    text = ring.band_code([(5, 0.0), (4, 1e-9), (3, 2e-9)])
    assert levels(text, 0)[0] == ["1", "1", "0", "0", "1"]
    assert levels(text, 1)[0] == ["0", "0", "0", "0", "1"]
    assert levels(text, 2)[0] == ["1", "1", "1", "1", "0"]
    assert levels(text, 3)[0] == ["0", "0", "0", "0", "0"]
    assert levels(text, 0)[1][1:] == pytest.approx([1e-9, 1e-9 + ring.BAND_EDGE, 2e-9, 2e-9 + ring.BAND_EDGE])
    fixed = ring.band_code(9)
    assert [levels(fixed, bit)[0] for bit in (3, 2, 1, 0)] == [["1"], ["0"], ["0"], ["1"]]
    assert fixed.count("rband") == 4


def test_source_stepping_only_where_asked(tmp_path):
    point = ring.spicerun.corner("tt")
    options = [line for line in ring.deck(point, tmp_path, "band", 0, "VLO", 1e-9, 1e-9).splitlines()
               if line.startswith(".option")]
    assert options == [".option method=trap rshunt=1e9"]
    stepped = ring.deck(point, tmp_path, "band", 0, "VLO", 1e-9, 1e-9, source_stepping=True)
    assert ".option method=trap rshunt=1e9 gminsteps=0" in stepped


def test_source_stepping_reaches_every_deck_of_a_sweep(tmp_path, monkeypatch):
    decks = []

    def run(text, place, name):
        decks.append(text)
        return "run_complete"

    def flat(path, until):
        time = np.linspace(0.0, until, 2001)
        return {"time": time, "v(ck)": np.zeros_like(time), "v(ckb)": np.full_like(time, VDD),
                "i(vsup)": np.full_like(time, -1e-3)}

    monkeypatch.setattr(ring.spicerun, "run", run)
    monkeypatch.setattr(ring.spicerun, "waves", flat)
    point = ring.spicerun.corner("tt")
    with pytest.raises(ring.spicerun.SimulationError):
        ring.sweep(point, tmp_path, "VLO", [(15, 8e9), (14, 7e9)], margin=0.03, source_stepping=True)
    assert len(decks) == 1 + ring.ATTEMPTS
    assert all("gminsteps=0" in text for text in decks)
    decks.clear()
    with pytest.raises(ring.spicerun.SimulationError):
        ring.sweep(point, tmp_path, "VLO", [(15, 8e9), (14, 7e9)])
    assert decks and not any("gminsteps" in text for text in decks)
