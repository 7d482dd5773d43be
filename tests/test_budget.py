import csv
import functools
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import budget  # noqa: E402

# G = K (1 + s tau) / s^2 with C2 = 0: unity gain at 1 MHz where omega tau = 1, so the margin is exactly 45 degrees
UNITY_HZ = 1e6
OMEGA = 2 * math.pi * UNITY_HZ
ICP = 100e-6
RATIO = 20
C1 = 100e-12
R = 1 / (OMEGA * C1)
KVCO = OMEGA ** 2 / math.sqrt(2) * RATIO * C1 / ICP


def textbook(ref_period=0.0, c2=0.0, kvco=KVCO):
    return functools.partial(budget.open_loop, icp=ICP, kvco_hz_per_v=kvco, ratio=RATIO, r=R, c1=C1, c2=c2,
                             ref_period=ref_period)


def test_unity_gain_and_margin_of_the_textbook_loop():
    loop = textbook()
    assert abs(loop(UNITY_HZ)) == pytest.approx(1, rel=1e-9)
    assert budget.unity_gain(loop) == pytest.approx(UNITY_HZ, rel=1e-6)
    assert budget.phase_margin(loop) == pytest.approx(45, abs=1e-6)


def test_open_loop_phase_has_the_type_2_sign():
    assert np.angle(textbook()(UNITY_HZ), deg=True) == pytest.approx(-135, abs=1e-6)


def test_doubled_gain_moves_unity_gain_and_margin():
    loop = textbook(kvco=2 * KVCO)
    # sqrt(2) (1 + x^2)^(1/2) = x^2 with x = omega tau: x^4 = 2 (1 + x^2), x^2 = 1 + sqrt(3)
    x = math.sqrt(1 + math.sqrt(3))
    assert budget.unity_gain(loop) == pytest.approx(x * UNITY_HZ, rel=1e-6)
    assert budget.phase_margin(loop) == pytest.approx(math.degrees(math.atan(x)), abs=1e-6)


def test_sampling_lag_takes_half_a_period_of_phase():
    lag = math.degrees(OMEGA * 4e-9 / 2)
    assert lag == pytest.approx(0.72, abs=0.01)
    assert budget.unity_gain(textbook(4e-9)) == pytest.approx(UNITY_HZ, rel=1e-6)
    assert budget.phase_margin(textbook(4e-9)) == pytest.approx(45 - lag, abs=1e-6)


def test_second_capacitor_takes_its_pole_from_the_margin():
    c2 = C1 / 10
    pole = math.degrees(math.atan(OMEGA * R * C1 * c2 / (C1 + c2)))
    loop = textbook(c2=c2)
    unity = budget.unity_gain(loop)
    expected = math.degrees(math.atan(2 * math.pi * unity * R * C1)
                            - math.atan(2 * math.pi * unity * R * C1 * c2 / (C1 + c2)))
    assert budget.phase_margin(loop) == pytest.approx(expected, abs=1e-6)
    assert budget.phase_margin(loop) < 45 - pole / 2


def test_closed_loop_bandwidth_of_the_second_order_loop():
    # H = (K tau s + K) / (s^2 + K tau s + K): wn^2 = K, 2 zeta wn = K tau
    gain = OMEGA ** 2 / math.sqrt(2)
    natural = math.sqrt(gain)
    zeta = gain / OMEGA / (2 * natural)
    spread = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    assert budget.closed_loop_bandwidth(textbook()) == pytest.approx(expected, rel=1e-6)
    assert expected / UNITY_HZ == pytest.approx(1.465, abs=0.001)


def test_filter_impedance_limits():
    assert abs(budget.filter_impedance(1e12, R, C1, C1 / 10)) == pytest.approx(1 / (2 * math.pi * 1e12 * C1 / 10),
                                                                               rel=1e-3)
    assert budget.filter_impedance(1e2, R, C1, C1 / 10).imag == pytest.approx(-1 / (2 * math.pi * 1e2 * 1.1 * C1),
                                                                              rel=1e-3)


def test_unstable_loop_has_a_negative_margin():
    loop = functools.partial(budget.open_loop, icp=ICP, kvco_hz_per_v=KVCO, ratio=RATIO, r=0.0, c1=C1, c2=0.0,
                             ref_period=4e-9)
    assert budget.phase_margin(loop) < 0


def test_unity_gain_outside_the_span_fails():
    with pytest.raises(budget.BudgetError):
        budget.unity_gain(lambda freq: 1e-9 / np.asarray(freq))


def above(count, ratio):
    """A frequency that counts count edges and a quarter over the trim window."""
    return (count + 0.25) * ratio * 250e6 / (2 * 64 * (ratio // 4))


def test_trim_code_nearest_the_gain():
    # N = 24, B = 6: a slope of 128 counts, and 684 * 6 / 128 = 32.06
    assert budget.trim_code_frequencies(above(704, 24), above(832, 24), 24) == 8
    # half the slope asks for twice the current, which the code cannot give
    assert budget.trim_code_frequencies(above(736, 24), above(800, 24), 24) == 31
    assert budget.trim_code_frequencies(above(832, 24), above(704, 24), 24) == 31


def test_trim_code_rounds_to_the_nearer_code():
    # N = 16, B = 4: 684 * 4 / 100 = 27.36, nearer 27 than 28; 684 * 4 / 110 = 24.87, nearer 25
    assert budget.trim_code_frequencies(above(512, 16), above(612, 16), 16) == 3
    assert budget.trim_code_frequencies(above(512, 16), above(622, 16), 16) == 1


def bands_with(tenth, eleventh):
    vmid = [4.0e9 * 1.074 ** (band - 10) for band in range(16)]
    vmid[10], vmid[11] = tenth, eleventh
    return vmid


def test_search_keeps_the_closer_of_the_last_two_bands():
    # N = 24: target 192 counts, 32 counts a GHz
    assert budget.search_band(bands_with(5.9e9, 6.3e9), 24) == 10
    assert budget.search_band(bands_with(5.9e9, 6.1e9), 24) == 11
    assert budget.search_band(bands_with(6.05e9, 6.5e9), 24) == 10


def test_search_ends_at_the_fastest_band():
    assert budget.search_band([1e9] * 16, 24) == 15


def test_tuning_curve_lock_point_and_gain():
    curve = np.array([2e9, 10e9, 2e9])
    volts = [0.224, 0.35, 0.476]
    fitted = budget.tuning_curve(volts, [np.polyval(curve, v) for v in volts])
    target = np.polyval(curve, 0.4)
    assert budget.lock_point(fitted, target, 0.224, 0.476) == pytest.approx(0.4, abs=1e-9)
    assert budget.gain(fitted, 0.4) == pytest.approx(2 * 2e9 * 0.4 + 10e9, rel=1e-9)


@pytest.mark.parametrize("frequencies", [[6e9, 5e9, 4e9], [5e9, float("nan"), 6e9], [5e9, 6e9]])
def test_tuning_curve_refuses_bad_bands(frequencies):
    with pytest.raises(budget.BudgetError):
        budget.tuning_curve([0.224, 0.35, 0.476][:len(frequencies)], frequencies)


def test_lock_point_outside_the_window_fails():
    curve = budget.tuning_curve([0.224, 0.35, 0.476], [5e9, 5.5e9, 6e9])
    with pytest.raises(budget.BudgetError):
        budget.lock_point(curve, 6.5e9, 0.224, 0.476)


def parameters():
    vdd = 0.7
    taps = np.array([0.32, 0.5, 0.68]) * vdd
    bands = [{f"{tap}_hz": 3e9 * 1.074 ** band * (1 + (volts - taps[1]))
              for tap, volts in zip(("vlo", "vmid", "vhi"), taps)} for band in range(16)]
    icp = [1.5e-6 * (24 + code) for code in range(32)]
    return dict(vdd=vdd, ladder={"VLO": 0.32, "VMID": 0.5, "VHI": 0.68}, bands=bands, icp_up_a=icp, icp_dn_a=icp,
                icp_slope_a={"0": icp[0], "31": icp[31]},
                iu_a=1.5e-6, r_ohm=3e3, c1_f=48e-12, c2_f=2e-12, c_parasitic_f=0.3e-12)


def test_budget_over_every_ratio():
    given = parameters()
    chosen = budget.chosen_codes(given)
    assert sorted(chosen) == list(range(16, 25))
    rows = budget.budget(given, chosen)
    for ratio, row in rows.items():
        band, code = chosen[ratio]
        # a gain of one f per volt: Kvco = N fref at lock
        assert row["kvco"] == pytest.approx(ratio * 250e6 / (1 + row["vctrl"] - 0.35) * 1, rel=1e-6)
        expected = row["icp"] * row["kvco"] * 3e3 / (2 * math.pi * ratio)
        assert row["unity"] == pytest.approx(expected, rel=0.15)
        assert 30 < row["margin"] < 90
        assert row["bandwidth"] > row["unity"]
        assert abs(row["gain_error"]) < 15


TRIM_TABLE = pathlib.Path(__file__).resolve().parent / "cases" / "trim_codes.csv"


def trim_rows():
    with TRIM_TABLE.open(newline="") as table:
        rows = list(csv.DictReader(table))
    assert rows and all(None not in row and row["reason"] for row in rows)
    return [(int(row["count_v1"]), int(row["count_v2"]), int(row["ratio"]), int(row["code"])) for row in rows]


@pytest.mark.parametrize("count_v1, count_v2, ratio, code", trim_rows())
def test_trim_code_table(count_v1, count_v2, ratio, code):
    assert budget.trim_code_counts(count_v1, count_v2, ratio) == code


def test_trim_table_covers_both_ends_and_every_b():
    rows = trim_rows()
    assert {row[3] for row in rows} >= {0, 31}
    assert {row[2] // 4 for row in rows} == {4, 5, 6}


def test_trim_code_is_the_nearest_code():
    for slope in range(72, 180):
        for ratio in (16, 20, 24):
            goal = budget.TRIM_GAIN * (ratio // 4)
            errors = [abs((24 + code) * slope - goal) for code in range(32)]
            assert errors[budget.trim_code_counts(100, 100 + slope, ratio)] == min(errors)


def test_trim_code_from_frequencies():
    # N = 24, B = 6: 128 counts a GHz over 64 periods, so 704.25 and 818.25 counts are 5.502 and 6.393 GHz
    assert budget.counts(above(704, 24), 24, 64) == 704
    assert budget.trim_code_frequencies(above(704, 24), above(818, 24), 24) == 12
    assert budget.trim_code_frequencies(above(818, 24), above(704, 24), 24) == 31
    # a quarter of the window counts 176 and 204 against a quarter of the goal: 1026 / 28 = 36.6
    assert budget.trim_code_frequencies(above(704, 24), above(818, 24), 24, periods=16) == 13


@pytest.mark.parametrize("values", [(600.0, 714, 24), (600, 714, 25), (600, 714, 15), (-1, 714, 24),
                                    (600, 4095, 24), (600, "714", 24), (True, 714, 24)])
def test_trim_code_refuses_garbled_counts(values):
    with pytest.raises(budget.BudgetError):
        budget.trim_code_counts(*values)


@pytest.mark.parametrize("low, high", [(float("nan"), 6e9), (5.5e9, float("inf")), (0.0, 6e9), (-5e9, 6e9)])
def test_trim_code_refuses_garbled_frequencies(low, high):
    with pytest.raises(budget.BudgetError):
        budget.trim_code_frequencies(low, high, 24)


def test_small_signal_ratio_between_and_beyond_the_measured_codes():
    given = parameters() | {"icp_slope_a": {"4": 1.5e-6 * 28 * 1.6, "8": 1.5e-6 * 32 * 1.2}}
    ratios = budget.gain_ratios(given)
    assert ratios[4] == pytest.approx(1.6) and ratios[8] == pytest.approx(1.2)
    assert ratios[6] == pytest.approx(1.4) and ratios[0] == pytest.approx(1.6) and ratios[31] == pytest.approx(1.2)
    swapped = parameters() | {"icp_slope_a": {"8": 1.5e-6 * 32 * 1.2, "4": 1.5e-6 * 28 * 1.6}}
    assert budget.gain_ratios(swapped) == pytest.approx(ratios)


def test_small_signal_gain_widens_the_loop():
    given = parameters()
    chosen = budget.chosen_codes(given)
    plain = budget.budget(given, chosen)
    faster = budget.budget(given | {"icp_slope_a": {"0": 1.5e-6 * 24 * 1.6, "31": 1.5e-6 * 55 * 1.6}}, chosen)
    for ratio in chosen:
        assert faster[ratio]["icp"] == pytest.approx(1.6 * plain[ratio]["icp"], rel=1e-9)
        assert faster[ratio]["bandwidth"] > 1.3 * plain[ratio]["bandwidth"]
        assert faster[ratio]["margin"] < plain[ratio]["margin"]


@pytest.mark.parametrize("slopes", [None, {}, {"3": 0.0}, {"40": 5e-5}, {"3": float("nan")}])
def test_missing_or_garbled_small_signal_current_fails(slopes):
    given = parameters()
    if slopes is None:
        del given["icp_slope_a"]
    else:
        given["icp_slope_a"] = slopes
    with pytest.raises(budget.BudgetError):
        budget.budget(given, budget.chosen_codes(given))
