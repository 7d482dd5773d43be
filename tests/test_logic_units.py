import shutil
import subprocess

import pytest

import logic

TB = logic.ROOT / "tb"


def run(name, top, sources, place, defines=()):
    text = logic.simulate(name, sources, top, place, 600, defines)
    return logic.parse(text, ("checks", "failures"))


def counter_bench(root, place):
    rtl = root / "rtl"
    return run("fcount", "fcount_tb", [TB / "fcount_tb.sv", rtl / "fwdclk_fcount.sv", rtl / "fwdclk_sync.sv"], place)


def detector_bench(root, place):
    rtl = root / "rtl"
    return run("lockdet", "lockdet_tb", [TB / "lockdet_tb.sv", rtl / "fwdclk_lockdet.sv", rtl / "fwdclk_sync.sv"],
               place)


def sequence_bench(root, place):
    return run("ideal", "logic_tb", [TB / "logic_tb.sv", TB / "ideal_ring.sv", *logic.rtl_sources(root)], place,
               ["IDEAL_RING"])


def test_counter(tmp_path):
    assert counter_bench(logic.ROOT, tmp_path) == {"checks": 10, "failures": 0}


def test_lock_detector(tmp_path):
    assert detector_bench(logic.ROOT, tmp_path) == {"checks": 12, "failures": 0}


def test_sequence_on_ideal_ring(tmp_path):
    figures = sequence_bench(logic.ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] >= 120


@pytest.fixture
def faulty(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    patch = logic.ROOT / "tests" / "faults" / "lock_hold_ignored.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy


def test_hold_fault_caught_by_detector_bench(faulty, tmp_path):
    assert detector_bench(faulty, tmp_path)["failures"] >= 1


def test_hold_fault_caught_on_ideal_ring(faulty, tmp_path):
    assert sequence_bench(faulty, tmp_path)["failures"] >= 1
