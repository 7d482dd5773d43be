import pytest

import clocks


@pytest.mark.parametrize("corner, band", [("tt", 11), ("ss", 14), ("ff", 7)])
def test_six_gigahertz_in_the_loop_bands(corner, band):
    found, fraction = clocks.ring_setting(corner, 6.0e9)
    assert found == band
    assert 0.40 < fraction < 0.60


def test_faster_input_never_lowers_the_setting():
    settings = [clocks.ring_setting("tt", ghz * 1e9) for ghz in (3.4, 3.6, 5.0, 6.6, 7.0, 7.5)]
    assert settings == sorted(settings)
    assert settings[0][0] < settings[-1][0]


def test_band_step_is_ten_percent():
    low, high = clocks.ring_setting("tt", 5.0e9), clocks.ring_setting("tt", 5.5e9)
    assert high[0] == low[0] + 1
    assert high[1] == pytest.approx(low[1], abs=0.01)


def test_beyond_reach_gives_the_end_taps():
    assert clocks.ring_setting("ss", 20e9) == (15, 0.68)
    assert clocks.ring_setting("ff", 0.5e9) == (0, 0.32)


def test_slow_corner_needs_a_higher_band():
    assert clocks.ring_setting("ss", 5.0e9)[0] > clocks.ring_setting("tt", 5.0e9)[0] > \
        clocks.ring_setting("ff", 5.0e9)[0]


def test_unknown_corner_or_frequency_fails():
    with pytest.raises(ValueError):
        clocks.ring_setting("sf", 5e9)
    with pytest.raises(ValueError):
        clocks.ring_setting("tt", 0.0)


def test_thermometer_code():
    assert clocks.thermometer(0) == [1] * 15
    assert clocks.thermometer(15) == [0] * 15
    assert clocks.thermometer(5) == [0] * 5 + [1] * 10
    with pytest.raises(ValueError):
        clocks.thermometer(16)
    with pytest.raises(ValueError):
        clocks.thermometer(-1)
