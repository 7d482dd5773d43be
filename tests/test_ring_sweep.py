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
    assert ring.extrapolated({}, [15, 14], 9e9) == pytest.approx([(15, 9e9), (14, 9e9 / ring.STEP)])
    assert ring.extrapolated({15: 9e9}, [13], 1.0) == pytest.approx([(13, 9e9 / ring.STEP ** 2)])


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


def test_source_stepping_only_where_asked(tmp_path, monkeypatch):
    point = ring.spicerun.corner("tt")
    options = [line for line in ring.deck(point, tmp_path, "band", 0, "VLO", 1e-9, 1e-9).splitlines()
               if line.startswith(".option")]
    assert options == [".option method=trap rshunt=1e9"]
    monkeypatch.setattr(ring, "SOURCE_STEPPING", True)
    assert ".option method=trap rshunt=1e9 gminsteps=0" in ring.deck(point, tmp_path, "band", 0, "VLO", 1e-9, 1e-9)
