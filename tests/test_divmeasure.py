import numpy as np
import pytest

import divmeasure
from divmeasure import MeasureError

VDD = 0.7
STEP = 0.25e-12


def wave(stop, edge_times, ramp=20e-12, start_high=False):
    """A logic signal whose half-swing crossings fall exactly at edge_times, alternately rising and falling, each a
    straight ramp of the given length from rail to rail."""
    time = np.arange(0.0, stop, STEP)
    level = np.full(time.size, VDD if start_high else 0.0)
    state = start_high
    for moment in sorted(edge_times):
        state = not state
        slope = np.clip((time - moment) / ramp + 0.5, 0, 1)
        level = level + (VDD if state else -VDD) * slope
    return time, level


def test_lengths_in_input_periods():
    period = 150e-12
    rises = np.array([0, 16, 40, 59]) * period + 37e-12
    assert divmeasure.lengths(rises, period) == pytest.approx([16, 24, 19])
    assert divmeasure.lengths(rises, 2 * period) == pytest.approx([8, 12, 9.5])


def test_each_wrong_n_is_named_once():
    period = 150e-12
    rises = np.cumsum([0, 16, 24, 18, 22]) * period
    assert divmeasure.miscounted(rises, period, [24, 19, 22], 1) == {19}
    assert divmeasure.miscounted(rises, period, [24, 18, 22], 1) == set()
    assert divmeasure.miscounted(rises, period, [16, 24, 18, 22], 0) == set()


def test_a_quarter_period_off_is_wrong():
    period = 150e-12
    assert divmeasure.miscounted(np.array([0, 16.2]) * period, period, [16], 0) == set()
    assert divmeasure.miscounted(np.array([0, 16.3]) * period, period, [16], 0) == {16}


def test_a_period_that_never_ends_is_miscounted():
    period = 150e-12
    rises = np.cumsum([0, 16, 24]) * period
    assert divmeasure.miscounted(rises, period, [24, 19], 1) == {19}
    assert divmeasure.miscounted(rises[:1], period, [16], 0) == {16}


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        divmeasure.lengths([0.0, np.nan, 3e-9], 150e-12)
    with pytest.raises(MeasureError):
        divmeasure.lengths([0.0, 3e-9, 2e-9], 150e-12)
    with pytest.raises(MeasureError):
        divmeasure.lengths([0.0, 3e-9], 0.0)


def test_divide_code_reads_b_then_a():
    time = np.linspace(0, 1e-9, 11)
    high, low = np.full(11, VDD), np.zeros(11)
    # B = 5 and A = 2 is 22; with NB and NA swapped it would read B = 2, A = 1, or 9
    assert divmeasure.divide_codes(time, [high, low, high, high, low], [0.5e-9], VDD) == [22]
    assert divmeasure.divide_codes(time, [high, high, low, low, low], [0.2e-9, 0.9e-9], VDD) == [24, 24]


def test_divide_code_between_levels_or_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    high, low = np.full(11, VDD), np.zeros(11)
    with pytest.raises(MeasureError):
        divmeasure.divide_codes(time, [high, low, np.full(11, VDD / 2), low, low], [0.5e-9], VDD)
    with pytest.raises(MeasureError):
        divmeasure.divide_codes(time, [high, low, low, low, low], [2e-9], VDD)
    with pytest.raises(MeasureError):
        divmeasure.divide_codes(time, [high, low, low, low], [0.5e-9], VDD)


def test_settling_adds_the_tail_of_the_ramp():
    time, value = wave(1e-9, [300e-12, 700e-12], ramp=20e-12)
    found = divmeasure.settled(time, value, VDD, 0.0)
    # a straight ramp of 20 ps reaches 90% (or 10%) 8 ps after half swing
    assert [middle for middle, _ in found] == pytest.approx([300e-12, 700e-12], abs=0.1e-12)
    assert [end - middle for middle, end in found] == pytest.approx([8e-12, 8e-12], abs=0.1e-12)


def loop(mc_delays, period=150e-12):
    """CK at the given period; Q1 falls 20 ps after the CK rises at cycles 4 and 12 and rises at cycles 6 and 14;
    FP rises 30 ps after each fall of Q1 and falls 30 ps after each rise; MC swings mc_delays after each FP rise."""
    stop = 18 * period
    ck = [cycle * period + offset for cycle in range(18) for offset in (0, period / 2)]
    q1 = [cycle * period + 20e-12 for cycle in (4, 6, 12, 14)]
    fp = [moment + 30e-12 for moment in q1]
    mc = [fp[0] + mc_delays[0], fp[2] + mc_delays[1]]
    time, ck_wave = wave(stop, ck, ramp=10e-12)
    return (time, ck_wave, wave(stop, q1, start_high=True)[1], wave(stop, fp)[1], wave(stop, mc)[1])


def test_loop_delay_known_answer():
    time, ck, q1, fp, mc = loop([25e-12, 25e-12])
    # 20 ps CK to Q1, 30 ps to FP, 25 ps to MC at half swing, 8 ps more to settle
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 0.0) == pytest.approx(83e-12, abs=0.2e-12)


def test_loop_delay_takes_the_worst_in_either_order():
    time, ck, q1, fp, mc = loop([25e-12, 40e-12])
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 0.0) == pytest.approx(98e-12, abs=0.2e-12)
    time, ck, q1, fp, mc = loop([40e-12, 25e-12])
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 0.0) == pytest.approx(98e-12, abs=0.2e-12)


def test_loop_delay_only_counts_swings_after_start():
    time, ck, q1, fp, mc = loop([60e-12, 25e-12])
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 1.5e-9) == pytest.approx(83e-12, abs=0.2e-12)


def test_loop_delay_without_a_swing_or_a_launch_fails():
    time, ck, q1, fp, mc = loop([25e-12, 25e-12])
    with pytest.raises(MeasureError):
        divmeasure.loop_delay(time, ck, q1, fp, np.zeros(time.size), VDD, 0.0)
    with pytest.raises(MeasureError):
        divmeasure.loop_delay(time, ck, q1, np.zeros(time.size), mc, VDD, 0.0)
    garbled = mc.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        divmeasure.loop_delay(time, ck, q1, fp, garbled, VDD, 0.0)


def clocks(period, stop, low_gap=0.0, high_gap=0.0, ramp=10e-12):
    """CK rising at k periods and falling half a period later, with CKB falling high_gap after CK rises (both high)
    and rising low_gap after CK falls (both low)."""
    ck = [cycle * period + offset for cycle in range(1, int(stop / period)) for offset in (0, period / 2)]
    ckb = [cycle * period + offset for cycle in range(1, int(stop / period))
           for offset in (high_gap, period / 2 + low_gap)]
    time, ck_wave = wave(stop, ck, ramp=ramp)
    return time, ck_wave, wave(stop, ckb, ramp=ramp, start_high=True)[1]


def test_overlap_both_low_known_answer():
    time, ck, ckb = clocks(150e-12, 2e-9, low_gap=2.5e-12)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) == pytest.approx(2.5e-12, abs=0.05e-12)
    # slower edges leave the half-swing overlap alone
    time, ck, ckb = clocks(150e-12, 2e-9, low_gap=2.5e-12, ramp=30e-12)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) == pytest.approx(2.5e-12, abs=0.05e-12)


def test_overlap_takes_the_worse_of_both_high_and_both_low():
    time, ck, ckb = clocks(150e-12, 2e-9, low_gap=1.0e-12, high_gap=3.0e-12)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) == pytest.approx(3.0e-12, abs=0.05e-12)
    time, ck, ckb = clocks(150e-12, 2e-9, low_gap=3.0e-12, high_gap=1.0e-12)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) == pytest.approx(3.0e-12, abs=0.05e-12)
    # the names of the two clocks do not matter
    assert divmeasure.clock_overlap(time, ckb, ck, VDD) == pytest.approx(3.0e-12, abs=0.05e-12)


def test_overlap_of_clean_complements_is_small():
    time, ck, ckb = clocks(150e-12, 2e-9)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) < 0.05e-12
    # CKB rising early holds both high, not both low
    time, ck, ckb = clocks(150e-12, 2e-9, low_gap=-2e-12)
    assert divmeasure.clock_overlap(time, ck, ckb, VDD) == pytest.approx(2e-12, abs=0.05e-12)


def test_overlap_only_after_start():
    time, ck, ckb = clocks(150e-12, 2e-9)
    late = ckb.copy()
    late[time < 0.6e-9] = np.interp(time[time < 0.6e-9] - 4e-12, time, ckb)
    assert divmeasure.clock_overlap(time, ck, late, VDD) == pytest.approx(4e-12, abs=0.1e-12)
    assert divmeasure.clock_overlap(time, ck, late, VDD, 0.7e-9) < 0.1e-12


def test_overlap_of_a_stopped_or_garbled_clock_fails():
    time, ck, ckb = clocks(150e-12, 2e-9)
    with pytest.raises(MeasureError):
        divmeasure.clock_overlap(time, ck, np.full(time.size, VDD), VDD)
    with pytest.raises(MeasureError):
        divmeasure.clock_overlap(time, ck, ckb, VDD, 3e-9)
    garbled = ckb.copy()
    garbled[300] = np.nan
    with pytest.raises(MeasureError):
        divmeasure.clock_overlap(time, ck, garbled, VDD)


def fp_rises(period, ratios, start=1e-9):
    return start + np.concatenate(([0], np.cumsum(ratios))) * period


def test_keeps_dividing_by_four_or_five():
    period = 1 / 7.5e9
    rises = fp_rises(period, [4, 5, 4, 4, 5])
    assert divmeasure.keeps_dividing(rises, period, rises[-1] + 3 * period)
    # a period of 3, or of 8 (an edge lost), is not a toggle by 4 or 5
    rises = fp_rises(period, [4, 5, 3, 4])
    assert not divmeasure.keeps_dividing(rises, period, rises[-1] + period)
    rises = fp_rises(period, [4, 8, 5])
    assert not divmeasure.keeps_dividing(rises, period, rises[-1] + period)
    # the same edges against an input at half the frequency divide by 2 or 2.5
    rises = fp_rises(period, [4, 5, 4])
    assert not divmeasure.keeps_dividing(rises, 2 * period, rises[-1] + period)


def test_a_prescaler_that_stops_does_not_keep_dividing():
    period = 1 / 7.5e9
    rises = fp_rises(period, [4, 5, 4, 5])
    assert not divmeasure.keeps_dividing(rises, period, rises[-1] + 20 * period)
    assert not divmeasure.keeps_dividing(rises[:2], period, rises[1] + period)
    with pytest.raises(MeasureError):
        divmeasure.keeps_dividing(rises[::-1], period, rises[0])


def test_loop_delay_stops_at_stop():
    time, ck, q1, fp, mc = loop([25e-12, 60e-12])
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 0.0, 1.5e-9) == pytest.approx(83e-12, abs=0.2e-12)
    assert divmeasure.loop_delay(time, ck, q1, fp, mc, VDD, 0.0) == pytest.approx(118e-12, abs=0.2e-12)
