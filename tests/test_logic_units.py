import shutil
import subprocess

import pytest

import logic


def test_benches_without_the_model_pass(tmp_path):
    found = logic.unit_benches(tmp_path)
    assert (found["fcount"]["checks"], found["fcount"]["failures"]) == (10, 0)
    assert (found["lockdet"]["checks"], found["lockdet"]["failures"]) == (12, 0)
    assert found["ideal"]["failures"] == 0
    assert found["ideal"]["checks"] >= 200


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "model")
    with pytest.raises(logic.BenchError, match="model files missing"):
        logic.model_sources()


@pytest.fixture
def faulty(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    patch = logic.ROOT / "tests" / "faults" / "lock_hold_ignored.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy


def test_hold_fault_caught_without_the_model(faulty, tmp_path):
    found = logic.unit_benches(tmp_path, faulty)
    assert found["fcount"]["failures"] == 0
    assert found["lockdet"]["failures"] >= 1
    assert found["ideal"]["failures"] >= 1
