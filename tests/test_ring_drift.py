import math

import pytest

from ring_drift import control_for, first_guesses, guard, spread, worst_drift
from ringbands import MeasureError

TAPS = {"VLO": 0.32, "V1": 0.356, "VMID": 0.5, "V2": 0.644, "VHI": 0.68}


def curve(vdd, scale, centre=6e9, gain=1.0, gain_below=None):
    """A band at one point: frequency in straight lines from VMID, gain in f per volt above it and gain_below
    under it."""
    middle = TAPS["VMID"] * vdd
    below = gain if gain_below is None else gain_below
    return {tap: (ratio * vdd, scale * centre * (1 + (gain if ratio * vdd > middle else below) * (ratio * vdd - middle)))
            for tap, ratio in TAPS.items()}


def test_spread_of_a_known_pair():
    assert spread([5e9, 5.5e9]) == pytest.approx(10.0)
    assert spread([5.5e9, 5e9, 5.2e9]) == pytest.approx(10.0)


def test_worst_drift_wherever_it_lies():
    small = {"a": 6e9, "b": 6.06e9}
    large = {"a": 6e9, "b": 6.3e9}
    assert worst_drift({(9, "VLO"): small, (9, "VHI"): large}) == pytest.approx((5.0, 9, "VHI"))
    assert worst_drift({(9, "VLO"): large, (9, "VHI"): small}) == pytest.approx((5.0, 9, "VLO"))


def test_control_between_and_beyond_taps():
    taps = curve(0.7, 1.0)
    middle = TAPS["VMID"] * 0.7
    assert control_for(taps.values(), 6e9 * 1.1) == pytest.approx(middle + 0.1)
    assert control_for(taps.values(), 6e9 * 0.9) == pytest.approx(middle - 0.1)
    assert control_for(taps.values(), 6e9 * 1.2) == pytest.approx(middle + 0.2)
    assert control_for(list(taps.values())[::-1], 6e9 * 0.8) == pytest.approx(middle - 0.2)


def test_guard_of_a_known_drift():
    # the same band 4% slower at the second point: a target 4.5% above VMID at the first needs
    # 1.045 / 0.96 - 1 above VMID there, at 1 f per volt
    curves = {"fast": curve(0.7, 1.0), "slow": curve(0.7, 0.96)}
    room, chosen, held, ratio = guard(curves)
    needed = 1.045 / 0.96 - 1
    assert room == pytest.approx((TAPS["VHI"] - TAPS["VMID"]) * 0.7 - needed)
    assert (chosen, held, ratio) == ("fast", "slow", pytest.approx(1.045))


def test_guard_in_both_orders_and_on_both_sides():
    first = guard({"fast": curve(0.7, 1.0), "slow": curve(0.7, 0.96)})
    second = guard({"slow": curve(0.7, 0.96), "fast": curve(0.7, 1.0)})
    assert first == second
    # half the gain below VMID: the target 4.5% under VMID, chosen at the slow point, runs past VLO at the fast one
    curves = {"fast": curve(0.7, 1.04, gain_below=0.5), "slow": curve(0.7, 1.0, gain_below=0.5)}
    room, chosen, held, ratio = guard(curves)
    assert (chosen, held, ratio) == ("slow", "fast", pytest.approx(0.955))
    assert room == pytest.approx((TAPS["VMID"] - TAPS["VLO"]) * 0.7 + (0.955 / 1.04 - 1) / 0.5)


def test_guard_follows_the_taps_of_the_held_point():
    # equal frequency at each tap, so the guard is the same share of each window
    curves = {"low": curve(0.665, 1.0, gain=0.7 / 0.665), "high": curve(0.735, 1.0, gain=0.7 / 0.735)}
    room, *_ = guard(curves)
    expected = min((TAPS["VHI"] - TAPS["VMID"]) * vdd - 0.045 * vdd / 0.7 for vdd in (0.665, 0.735))
    assert room == pytest.approx(expected)


def test_target_beyond_the_clamp_gives_a_negative_guard():
    room, *_ = guard({"fast": curve(0.7, 1.0), "slow": curve(0.7, 0.8)})
    assert room < 0


def test_garbled_or_missing_input_fails():
    with pytest.raises(MeasureError):
        spread([6e9])
    with pytest.raises(MeasureError):
        spread([6e9, math.nan])
    with pytest.raises(MeasureError):
        spread([6e9, "x"])
    with pytest.raises(MeasureError):
        worst_drift({})
    with pytest.raises(MeasureError):
        worst_drift({(9, "VLO"): {"a": 6e9, "b": 6.1e9}, (9, "VHI"): {"a": 6e9}})
    with pytest.raises(MeasureError):
        control_for([(0.3, 6e9), (0.4, 5e9)], 5.5e9)
    with pytest.raises(MeasureError):
        control_for([(0.3, 6e9), (0.3, 6.5e9)], 6.2e9)
    with pytest.raises(MeasureError):
        control_for([(0.3, 6e9)], 6e9)
    taps = curve(0.7, 1.0)
    del taps["VHI"]
    with pytest.raises(MeasureError, match="VHI"):
        guard({"a": curve(0.7, 1.0), "b": taps})
    with pytest.raises(MeasureError):
        guard({"a": curve(0.7, 1.0)})


def test_first_guesses_from_the_measured_bands():
    guesses = first_guesses({10: 6e9, 11: 6.6e9}, [15, 10, 0])
    assert guesses[15] == pytest.approx(6.6e9 * 1.1 ** 4)
    assert guesses[10] == pytest.approx(6e9)
    assert guesses[0] == pytest.approx(6e9 / 1.1 ** 10)
    assert first_guesses({11: 6.6e9, 9: 6e9 / 1.1}, [0])[0] == pytest.approx(6e9 / 1.1 ** 10)
    with pytest.raises(MeasureError):
        first_guesses({}, [15])
