import numpy as np
import pytest

import edges
import pfdcp
import spicerun


def ramp(time, start, rising, vdd, edge=10e-12):
    level = np.clip((time - start) / edge + 0.5, 0.0, 1.0) * vdd
    return level if rising else vdd - level


def waves(up_delay, dn_delay, gate_up_rising=False):
    vdd = 0.7
    time = np.arange(0.0, 200e-12, 0.5e-12)
    return vdd, time, {"v(up)": ramp(time, 50e-12, True, vdd), "v(dn)": ramp(time, 60e-12, True, vdd),
                       "v(xcp.xsteer.guv)": ramp(time, 50e-12 + up_delay, gate_up_rising, vdd),
                       "v(xcp.xsteer.gdv)": ramp(time, 60e-12 + dn_delay, True, vdd)}


@pytest.mark.parametrize("up_delay, dn_delay", [(9e-12, 14e-12), (14e-12, 9e-12)])
def test_longer_switch_delay_in_both_orders(up_delay, dn_delay):
    vdd, time, table = waves(up_delay, dn_delay)
    found = pfdcp.switch_delays(spicerun.corner("tt", vdd=vdd), time, table)
    assert found == pytest.approx(14e-12, abs=0.2e-12)


def test_gate_moving_the_wrong_way_fails():
    vdd, time, table = waves(9e-12, 14e-12, gate_up_rising=True)
    with pytest.raises(edges.MeasureError):
        pfdcp.switch_delays(spicerun.corner("tt", vdd=vdd), time, table)


def test_missing_gate_wave_fails():
    vdd, time, table = waves(9e-12, 14e-12)
    del table["v(xcp.xsteer.gdv)"]
    with pytest.raises(KeyError):
        pfdcp.switch_delays(spicerun.corner("tt", vdd=vdd), time, table)


def test_lost_step_runs_again_at_each_shorter_step(tmp_path, monkeypatch):
    made = []
    lost = "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1.25e-23: trouble with node"

    def run(deck, place, name):
        made.append(deck)
        (place / f"{name}.log").write_text(lost if len(made) < 3 else "done")
        if len(made) < 3:
            raise spicerun.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(pfdcp.spicerun, "run", run)
    rises, stop = pfdcp.transient(lambda step: (f"step {step:g}", "rises", 1e-8), tmp_path, 10e-12)
    assert (rises, stop) == ("rises", 1e-8)
    assert made == ["step 1e-11", "step 5e-12", "step 2e-12"]


def test_other_failure_is_not_run_again(tmp_path, monkeypatch):
    made = []

    def run(deck, place, name):
        made.append(deck)
        (place / f"{name}.log").write_text("Error: unknown subckt pfd")
        raise spicerun.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(pfdcp.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        pfdcp.transient(lambda step: (f"step {step:g}", None, 1e-8), tmp_path, 10e-12)
    assert made == ["step 1e-11"]
