import shutil
import subprocess

import pytest

import logic


def test_benches_without_the_model_pass(tmp_path):
    found = logic.unit_benches(tmp_path)
    assert (found["fcount"]["checks"], found["fcount"]["failures"]) == (12, 0)
    assert (found["lockdet"]["checks"], found["lockdet"]["failures"]) == (15, 0)
    assert (found["trim"]["checks"], found["trim"]["failures"]) == (logic.trim_rows(), 0)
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


def test_trim_tie_to_the_upper_code_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    rule = copy / "rtl" / "fwdclk_trim.sv"
    text = rule.read_text()
    assert text.count("2 * product + slope >= 2 * goal") == 1
    rule.write_text(text.replace("2 * product + slope >= 2 * goal", "2 * product + slope > 2 * goal"))
    # the four tie rows of the table
    assert logic.unit_benches(tmp_path, copy)["trim"]["failures"] == 4


@pytest.mark.parametrize("rows", ["count_v1,count_v2,ratio,code,reason\n600,714,24,twelve,exact\n",
                                  "count_v1,count_v2,ratio,code,reason\n"])
def test_garbled_trim_table_fails(monkeypatch, tmp_path, rows):
    table = tmp_path / "trim_codes.csv"
    table.write_text(rows)
    monkeypatch.setattr(logic, "TRIM_TABLE", table)
    with pytest.raises(logic.BenchError):
        logic.unit_benches(tmp_path)


def test_missing_trim_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "TRIM_TABLE", tmp_path / "none.csv")
    with pytest.raises(logic.BenchError, match="not found"):
        logic.unit_benches(tmp_path)
