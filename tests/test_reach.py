import math

import numpy as np
import pytest

import reach
import spicerun

VDD = 0.7
GHZ = 9e9
STEP = 1e-12


def square(time, rises, width):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = VDD
    return value


def record(lengths, fdiv_every=None, stop_cycles=None):
    """CK at GHZ and FP rising 30 ps after the input edges given by its period lengths in input cycles; FDIV rises on
    every fdiv_every-th FP edge."""
    period = 1 / GHZ
    cycles = int(sum(lengths)) + 20 if stop_cycles is None else stop_cycles
    time = np.arange(0.0, cycles * period, STEP)
    ck = square(time, np.arange(cycles) * period, period / 2)
    starts = 2 + np.concatenate(([0], np.cumsum(lengths)))
    fp_rises = starts * period + 30e-12
    fp = square(time, fp_rises, 2 * period)
    fdiv = square(time, fp_rises[::fdiv_every] if fdiv_every else [], 4 * period)
    return time, ck, fp, fdiv, time[-1]


def judged(lengths, fdiv_every=4, stop_cycles=None):
    time, ck, fp, fdiv, stop = record(lengths, fdiv_every, stop_cycles)
    return reach.judge(time, ck, fp, fdiv, VDD, GHZ, 0.0, stop)


def test_a_right_count_divides():
    found = judged([5, 5, 4, 4] * 4)
    assert found["fate"] == "divides"
    assert found["ratio"] == pytest.approx(4 / 18, rel=0.02)


def test_fours_and_fives_off_n_miscount():
    found = judged([5, 4, 4, 4] * 4)
    assert found["fate"] == "miscounts"
    assert found["ratio"] == pytest.approx(4 / 17, rel=0.02)


def test_every_other_edge_dropped_halves_the_ratio():
    found = judged([10, 10, 8, 8] * 3)
    assert found["fate"] == "drops"
    assert found["ratio"] == pytest.approx(4 / 36, rel=0.02)


def test_a_silent_output_stops():
    time, ck, _, _, stop = record([5, 5, 4, 4] * 3)
    flat = np.zeros_like(time)
    found = reach.judge(time, ck, flat, flat, VDD, GHZ, 0.0, stop)
    assert found["fate"] == "stops" and found["ratio"] == 0.0


def test_a_stretch_beyond_the_record_fails():
    time, ck, fp, fdiv, stop = record([5, 5, 4, 4] * 3, 4)
    with pytest.raises(reach.ReachError):
        reach.judge(time, ck, fp, fdiv, VDD, GHZ, 0.0, 2 * stop)


def test_reach_is_the_last_right_frequency_before_the_first_failure():
    results = [dict(ghz=12.0, fate="drops"), dict(ghz=7.5, fate="divides"), dict(ghz=10.5, fate="divides"),
               dict(ghz=9.0, fate="divides"), dict(ghz=13.5, fate="divides")]
    assert reach.reach_ghz(results) == 10.5
    assert reach.reach_ghz(list(reversed(results))) == 10.5
    assert reach.reach_ghz([dict(ghz=7.5, fate="stops"), dict(ghz=9.0, fate="divides")]) == 0.0


def test_reach_refuses_missing_or_garbled_results():
    with pytest.raises(reach.ReachError):
        reach.reach_ghz([])
    with pytest.raises(reach.ReachError):
        reach.reach_ghz([dict(ghz=7.5, fate="fine")])


def test_the_phase_is_continuous_and_steps_its_slope():
    stretches = reach.schedule()
    points = reach.phase_points(stretches)
    assert [frequency for frequency, _, _ in stretches] == list(reach.FREQUENCIES)
    for (frequency, start, stop), (_, before), (_, after) in zip(stretches, points, points[1:]):
        assert (after - before) / (stop - start) == pytest.approx(2 * math.pi * frequency)
    for (_, _, stop), (_, start, _) in zip(stretches, stretches[1:]):
        assert stop == start
    with pytest.raises(reach.ReachError):
        reach.schedule([9e9, 7.5e9])


def test_the_deck_holds_the_divider_blocks(tmp_path, monkeypatch):
    monkeypatch.setattr(reach.clocks, "ring_bias", lambda point, place, fraction: (0.3, 0.35))
    text = reach.deck(spicerun.corner("tt"), tmp_path, "reach", reach.schedule())
    for line in ("xpsc ck ckb mc fp vdd 0 prescaler", "xswc fp nb2 nb1 nb0 na1 na0 mc fdiv vdd 0 swallow",
                 "xsplit ring2 ck ckb vdd 0 vco_split"):
        assert line in text
    assert "vnb2 nb2s 0 {0*vdd}" in text and "vna1 na1s 0 {0*vdd}" in text and "vnb0 nb0s 0 {1*vdd}" in text


def test_a_shorter_start_moves_only_the_first_stretch():
    longer, shorter = reach.schedule(), reach.schedule(start_cycles=30)
    assert shorter[0][2] == pytest.approx(longer[0][2] - 10 / 7.5e9)
    for (frequency, start, stop), (_, old_start, old_stop) in zip(shorter[1:], longer[1:]):
        assert stop - start == pytest.approx(old_stop - old_start)
        assert stop - start == pytest.approx(reach.STEP_CYCLES / frequency)


def test_the_step_follows_the_points_a_cycle_at_the_top(tmp_path, monkeypatch):
    monkeypatch.setattr(reach.clocks, "ring_bias", lambda point, place, fraction: (0.3, 0.35))
    stretches = reach.schedule()
    fine = reach.deck(spicerun.corner("tt"), tmp_path, "reach", stretches)
    coarse = reach.deck(spicerun.corner("tt"), tmp_path, "reach", stretches, points=25)
    assert "tran 7.41e-13 " in fine and " 0 1.48e-12 uic" in fine
    assert "tran 1.48e-12 " in coarse and " 0 2.96e-12 uic" in coarse
