import re

import pytest

import divider
import divider_mismatch
import pfdcp_mismatch
import spicerun


@pytest.fixture
def deck(tmp_path):
    control = ["alter @n.xsplit.n1[delvtrand] = 1.0e-02"]
    return divider.deck(spicerun.corner("tt"), tmp_path, "check", 6.6e9, 2e-9, control)


def test_every_transistor_instance_of_the_deck_draws_mismatch(deck):
    instances = {line.split()[0].lower(): line.split()[-1] for line in deck.splitlines() if re.match(r"x\w+ ", line)}
    assert instances == divider.PARTS


def test_offsets_are_set_before_the_transient(deck):
    lines = deck.splitlines()
    assert lines.index("alter @n.xsplit.n1[delvtrand] = 1.0e-02") < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "v(ck) v(ckb)" in deck


def test_the_walk_reaches_ring_splitter_and_counter_devices():
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in ("prescaler", "swallow"))]
    names = pfdcp_mismatch.devices(paths, divider.PARTS)
    assert len(names) == len(set(names))
    for name in ("n.xring2.n1", "n.xring3.n7", "n.xsplit.n1", "n.xpsc.xl1.n1", "n.xnb2.n2"):
        assert name in names
    assert sum(name.startswith("n.xswc.") for name in names) > 50


def test_the_mismatch_sweep_holds_the_locked_counts():
    assert len(divider_mismatch.SEEDS) >= 20 and len(set(divider_mismatch.SEEDS)) == len(divider_mismatch.SEEDS)
    assert sorted(divider_mismatch.FREQUENCIES) == [3.6e9, 6.6e9]
    assert divider_mismatch.WORKERS <= 3


def test_worst_overlap_in_either_order():
    first = {(1, 3.6e9): ([], 0.8e-12, 10.0), (2, 6.6e9): ([], 1.7e-12, 10.0)}
    second = dict(reversed(list(first.items())))
    assert divider_mismatch.worst_overlap(first) == ((2, 6.6e9), 1.7e-12)
    assert divider_mismatch.worst_overlap(second) == ((2, 6.6e9), 1.7e-12)
    with pytest.raises(divider_mismatch.edges.MeasureError):
        divider_mismatch.worst_overlap({})
