import math
import pathlib

import numpy as np
import pytest

import spicerun

CASES = pathlib.Path(__file__).parent / "cases"


def test_rc_step_reaches_one_time_constant(tmp_path):
    spicerun.run((CASES / "rc_step.sp").read_text(), tmp_path, "rc")
    table = spicerun.waves(tmp_path / "rc_step.txt", until=5e-9)
    time, out = table["time"], table["v(out)"]
    at = np.interp(1.005e-9, time, out)
    assert at == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_short_waveform_fails(tmp_path):
    spicerun.run((CASES / "rc_step.sp").read_text(), tmp_path, "rc")
    with pytest.raises(spicerun.SimulationError):
        spicerun.waves(tmp_path / "rc_step.txt", until=6e-9)


def test_bad_deck_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.run((CASES / "bad_syntax.sp").read_text(), tmp_path, "bad")


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.run((CASES / "no_end_marker.sp").read_text(), tmp_path, "cut")


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.waves(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("time v(out)\n0 0\n1e-9 nan\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.waves(tmp_path / "garbled.txt")


def test_measured_values_and_failed_measures():
    text = "tp = 4.5e-11 targ= 1e-10\nbad = failed\n"
    assert spicerun.measured(text, "tp") == pytest.approx(4.5e-11)
    with pytest.raises(spicerun.SimulationError):
        spicerun.measured(text, "bad")
    with pytest.raises(spicerun.SimulationError):
        spicerun.measured(text, "absent")


def test_bench_driver_loads_its_input_node_only_where_asked():
    bare = spicerun.bench_driver("1k")
    loaded = spicerun.bench_driver("1k", input_load=True)
    assert "rin IN GATE 1k" in bare and "cgate" not in bare
    assert "cgate GATE VSS {0.15f*wire}" in loaded
    assert loaded.replace("\ncgate GATE VSS {0.15f*wire}", "") == bare
    assert "cgate" not in spicerun.bench_driver(input_load=True)


def test_pump_decks_take_the_loaded_driver_and_the_wide_deck_the_bare_one():
    import pfdcp
    assert "cgate GATE" in pfdcp.PUMP_DRIVER and "cgate" not in pfdcp.DRIVER
    assert list(pfdcp.RETRY_STEPS) == sorted(pfdcp.RETRY_STEPS, reverse=True)
    assert pfdcp.RETRY_STEPS[-1] == pfdcp.RETRY_STEP
