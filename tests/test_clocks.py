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


def test_selected_ring_setting_follows_the_select_lines(tmp_path, monkeypatch):
    # PB and NB of the converter at 0.3 and 0.36 of the supply, so that each frequency's bias is known
    monkeypatch.setattr(clocks, "ring_bias", lambda point, place, fraction: (0.3 * fraction, 0.36 * fraction))
    point = clocks.spicerun.corner("tt")
    lines, bias, code = clocks.ring_select(point, tmp_path, [7.0e9, 3.4e9], ["sel0", "sel1"])
    fast, slow = clocks.ring_setting("tt", 7.0e9), clocks.ring_setting("tt", 3.4e9)
    source = {line.split()[0]: line for line in lines.splitlines() if line.startswith("b")}
    assert f"{0.36 * fast[1]:.6g}*v(sel0) + {0.36 * slow[1]:.6g}*v(sel1)" in source["bringnb"]
    assert f"{point.vdd - 0.3 * fast[1]:.6g}*v(sel0)" in source["bringpb"]
    # a segment switched in at the slow band alone follows sel1, one switched in at both is a constant
    line = fast[0]
    assert source[f"bringt{line}"].endswith(f"v=({0.0:.6g}*v(sel0) + {point.vdd:.6g}*v(sel1))/{{vdd}}")
    assert source["bringt15"].endswith(f"v={point.vdd:.6g}") or "v(sel" in source["bringt15"]
    assert bias == "ringpb ringnb" and code.split()[0] == "ringt15" and code.split()[-1] == "ringt1"


def test_select_lines_must_match_the_frequencies(tmp_path):
    with pytest.raises(ValueError):
        clocks.stepped_sine([7.0e9, 3.4e9], ["sel0"])
    with pytest.raises(ValueError):
        clocks.ring_select(clocks.spicerun.corner("tt"), tmp_path, [7.0e9], ["sel0", "sel1"])


def test_stepped_sine_phase_counts_cycles_of_the_selected_frequency():
    text = clocks.stepped_sine([6.6e9, 3.6e9], ["sel0", "sel1"])
    assert "cphase ring1_phase 0 1e-12" in text
    assert "bphase 0 ring1_phase i=1e-12*(6.6e+09*v(sel0) + 3.6e+09*v(sel1))/{vdd}" in text
    assert "bring1 ring1 0 v={vdd}/2*(1+cos(2*pi*v(ring1_phase)))" in text


def test_stretches_known_answer():
    found = clocks.stretches((5e9, 2e9), 10, first_extra=5)
    assert found[0] == pytest.approx((5e9, 0.0, 3e-9))
    assert found[1] == pytest.approx((2e9, 3e-9, 8e-9))
