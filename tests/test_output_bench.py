import pathlib
import numpy as np
import pytest

import output


def bands(monkeypatch, measured):
    monkeypatch.setattr(output.ring_drift, "band_for", lambda point, place, target: (None, measured))


@pytest.mark.parametrize("target, measured, band", [
    (6e9, {10: 5.70e9, 11: 6.12e9}, 11),
    (6e9, {10: 5.85e9, 11: 6.30e9}, 10),
    (4e9, {5: 3.90e9, 6: 4.20e9}, 5),
    (4e9, {5: 3.70e9, 6: 4.05e9}, 6),
])
def test_search_band_takes_the_nearer_count_at_the_target(monkeypatch, target, measured, band):
    bands(monkeypatch, measured)
    assert output.search_band(None, None, target) == band


def test_search_band_counts_at_the_target_not_at_six_gigahertz(monkeypatch):
    bands(monkeypatch, {5: 3.9e9, 6: 4.2e9})
    assert output.search_band(None, None, 4e9) == 5
    bands(monkeypatch, {5: 5.9e9, 6: 6.3e9})
    assert output.search_band(None, None, 6e9) == 5


def stop_record(monkeypatch, edge_times, stop):
    """ring_stop's run replaced by a CLK_OUT record whose crossings of 0.35 V fall at edge_times."""
    time = np.arange(0.0, stop, 0.5e-12)
    level = np.zeros(time.size)
    high = False
    for moment in edge_times:
        high = not high
        level += (0.7 if high else -0.7) * np.clip((time - moment) / 12e-12 + 0.5, 0, 1)
    monkeypatch.setattr(output.ring, "deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(output.spicerun, "run", lambda deck, place, name: "done")
    monkeypatch.setattr(output.spicerun, "waves", lambda path, until=None: {"time": time, "v(out)": level})


def clock_until(first, last, period=166.2e-12, high=83.1e-12):
    edges = []
    moment = first
    while moment + high < last:
        edges += [moment, moment + high]
        moment += period
    return edges


def test_ring_stop_gives_the_cut_pulse(monkeypatch):
    point = output.spicerun.corner("tt")
    stop_at = output.DUTY_SETTLE + (output.STOP_AFTER + 1 / 8) * output.CK_PERIOD
    edges = clock_until(0.1e-9, stop_at - 0.2e-9)
    edges += [edges[-1] + 83.1e-12, edges[-1] + 123.1e-12]
    stop_record(monkeypatch, edges, stop_at + output.STOP_TAIL)
    assert output.ring_stop(point, pathlib.Path("."), 11, 0.37, 1 / 8) == pytest.approx(40e-12, abs=0.1e-12)


def test_ring_stop_without_a_cut_gives_the_ring_half_period(monkeypatch):
    point = output.spicerun.corner("tt")
    stop_at = output.DUTY_SETTLE + (output.STOP_AFTER + 5 / 8) * output.CK_PERIOD
    edges = clock_until(0.1e-9, stop_at)
    stop_record(monkeypatch, edges[:len(edges) // 2 * 2], stop_at + output.STOP_TAIL)
    width = output.ring_stop(point, pathlib.Path("."), 11, 0.37, 5 / 8)
    assert width == pytest.approx(83.1e-12, abs=0.1e-12)


def test_ring_stop_that_leaves_the_clock_running_fails(monkeypatch):
    point = output.spicerun.corner("tt")
    stop_at = output.DUTY_SETTLE + (output.STOP_AFTER + 1 / 8) * output.CK_PERIOD
    stop_record(monkeypatch, clock_until(0.1e-9, stop_at + output.STOP_TAIL), stop_at + output.STOP_TAIL)
    with pytest.raises(output.spicerun.SimulationError):
        output.ring_stop(point, pathlib.Path("."), 11, 0.37, 1 / 8)


def test_ring_stop_that_ends_high_fails(monkeypatch):
    point = output.spicerun.corner("tt")
    stop_at = output.DUTY_SETTLE + (output.STOP_AFTER + 1 / 8) * output.CK_PERIOD
    stop_record(monkeypatch, clock_until(0.1e-9, stop_at) + [stop_at + 10e-12], stop_at + output.STOP_TAIL)
    with pytest.raises(output.spicerun.SimulationError):
        output.ring_stop(point, pathlib.Path("."), 11, 0.37, 1 / 8)
