import re

import numpy as np
import pytest

import divider
import divider_mismatch
import pfdcp_mismatch
import spicerun


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setattr(divider.clocks, "ring_bias", lambda point, place, fraction: (0.30, 0.36))
    control = ["alter @n.xsplit.n1[delvtrand] = 1.0e-02"]
    return divider.deck(spicerun.corner("tt"), tmp_path, "check", (6.6e9, 3.6e9), 2e-9, control)


def test_every_transistor_instance_of_the_deck_draws_mismatch(deck):
    instances = {line.split()[0].lower(): line.split()[-1] for line in deck.splitlines() if re.match(r"x\w+ ", line)}
    assert instances == divider.PARTS


def test_the_overlap_deck_holds_the_clock_parts_of_the_counting_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(divider.clocks, "ring_bias", lambda point, place, fraction: (0.30, 0.36))
    text = divider.overlap_deck(spicerun.corner("tt"), tmp_path, "check", divider.overlap_schedule((6.6e9, 3.6e9)))
    instances = {line.split()[0].lower(): line.split()[-1] for line in text.splitlines() if re.match(r"x\w+ ", line)}
    assert {name: cell for name, cell in instances.items() if name in divider.CLOCK_PARTS} == {
        name: divider.PARTS[name] for name in divider.CLOCK_PARTS}
    assert set(instances) - set(divider.CLOCK_PARTS) == {"xfpload", "xmcff", "xmcd"}
    assert "xsplit ring2 ck ckb vdd 0 vco_split" in text and "xpsc ck ckb mc fp vdd 0 prescaler" in text


def test_offsets_are_set_before_the_transient(deck):
    lines = deck.splitlines()
    assert lines.index("alter @n.xsplit.n1[delvtrand] = 1.0e-02") < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "v(ck)" in deck and "v(fdiv)" in deck


def test_the_walk_reaches_ring_splitter_and_counter_devices():
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in ("prescaler", "swallow"))]
    names = pfdcp_mismatch.devices(paths, divider.PARTS)
    assert len(names) == len(set(names))
    for name in ("n.xring2.n1", "n.xring3.n7", "n.xsplit.n1", "n.xpsc.xl1.n1", "n.xnb2.n2"):
        assert name in names
    assert sum(name.startswith("n.xswc.") for name in names) > 50


def test_clock_offsets_keep_the_clock_parts_alone():
    lines = ["alter @n.xring2.n1[delvtrand] = 1e-3", "alter @n.xswc.xm.n1[delvtrand] = 2e-3",
             "alter @n.xsplit.n4[delvtrand] = 3e-3", "alter @n.xnb2.n1[delvtrand] = 4e-3",
             "alter @n.xpsc.xl1.n1[delvtrand] = 5e-3"]
    assert divider_mismatch.clock_offsets(lines) == [lines[0], lines[2], lines[4]]


def test_the_mismatch_sweep_holds_the_locked_counts():
    assert len(divider_mismatch.SEEDS) >= 20 and len(set(divider_mismatch.SEEDS)) == len(divider_mismatch.SEEDS)
    assert sorted(divider_mismatch.FREQUENCIES) == [3.6e9, 6.6e9]
    assert divider_mismatch.WORKERS <= 2


def test_worst_overlap_in_either_order():
    first = {(1, 3.6e9): ([], 0.8e-12, 10.0), (2, 6.6e9): ([], 1.7e-12, 10.0)}
    second = dict(reversed(list(first.items())))
    assert divider_mismatch.worst_overlap(first) == ((2, 6.6e9), 1.7e-12)
    assert divider_mismatch.worst_overlap(second) == ((2, 6.6e9), 1.7e-12)
    with pytest.raises(divider_mismatch.edges.MeasureError):
        divider_mismatch.worst_overlap({})


def test_state_table_writes_each_sequence_at_its_own_frequency():
    frequencies = (7.0e9, 3.4e9, 7.5e9)
    found = divider.values(frequencies)
    assert found[:divider.SETTLE] == [(divider.START, 0)] * divider.SETTLE
    for index in range(len(frequencies)):
        start = divider.SETTLE + index * (len(divider.SEQUENCE) + 1) - (1 if index else 0)
        chunk = found[start:start + len(divider.SEQUENCE) + 1]
        if index:
            assert chunk[0] == (divider.START, index)
            chunk = chunk[1:]
        assert chunk[:len(divider.SEQUENCE)] == [(n, index) for n in divider.SEQUENCE]


def test_state_table_codes_are_inverted_b_then_a_then_one_select():
    lines = divider.state_table((6.6e9, 3.6e9)).splitlines()[1:]
    # state 2 is N = 24 (B = 6, A = 0) at the first frequency: inverted 0 0 1 1 1, then select 1 0
    assert lines[4] == "2 0s 0s 1s 1s 1s 1s 0s 0 -> 3"
    # the change-over state after the first sequence is N = 16 (B = 4, A = 0) at the second frequency
    change = divider.SETTLE + len(divider.SEQUENCE)
    assert lines[2 * change] == f"{change} 0s 1s 1s 1s 1s 0s 1s 0 -> {change + 1}"


def test_stop_covers_every_sequence():
    frequencies = (6.6e9, 3.6e9)
    needed = sum(divider.SEQUENCE) * (1 / 6.6e9 + 1 / 3.6e9)
    assert divider.stop_time(frequencies) > divider.RELEASE + needed
    assert divider.stop_time(frequencies) < divider.RELEASE + needed + 80 / 6.6e9 + 20 / 3.6e9


def test_overlap_schedule_gives_each_frequency_whole_periods_of_4_and_5():
    stretches = divider.overlap_schedule((7.0e9, 3.4e9))
    assert stretches[0][1] == 0.0 and stretches[1][1] == pytest.approx(stretches[0][2])
    for frequency, start, stop in stretches[1:]:
        assert (stop - start) * frequency - divider.OVERLAP_SKIP >= 4 + 5 + 4
    assert np.diff([start for _, start, _ in stretches]).min() > 0


def test_a_run_that_loses_convergence_runs_again_at_the_next_step(tmp_path, scripted_runs):
    lost = "doAnalyses: TRAN:  Timestep too small; time = 9.30723e-11, timestep = 7.5e-24: trouble with node"
    made = scripted_runs([lost, "done"])
    assert divider.converged(lambda step: f"step {step:g}", tmp_path, "count", (5e-12, 4e-12)) == "done"
    assert made == ["step 5e-12", "step 4e-12"]
    assert (tmp_path / "count_lost_5ps.log").read_text() == lost


def test_any_other_failure_or_the_last_step_stands(tmp_path, scripted_runs):
    scripted_runs(["Error: unknown subckt"])
    with pytest.raises(spicerun.SimulationError):
        divider.converged(lambda step: "deck", tmp_path, "count", (5e-12, 4e-12))
    lost = "Timestep too small; time = 1e-10, timestep = 1e-23"
    scripted_runs([lost, lost])
    with pytest.raises(spicerun.SimulationError):
        divider.converged(lambda step: "deck", tmp_path, "count", (5e-12, 4e-12))


def test_the_toggle_stretch_ends_after_every_swallow_count():
    counted = (6.6e9, 3.6e9)
    shorter = divider.stop_time(counted + (divider.TOGGLE,)) - divider.stop_time(counted)
    kept = divider.SEQUENCE[:divider.TOGGLE_PERIODS]
    assert {n % 4 for n in kept} == {0, 1, 2, 3}
    assert shorter == pytest.approx((divider.START + sum(kept)) / divider.TOGGLE + 2 / divider.TOGGLE
                                    - 2 / 3.6e9, rel=1e-4)
    assert divider.stop_time((divider.TOGGLE,)) < divider.stop_time((7.4e9,))
