import importlib.util
import pathlib
import subprocess
import sys

import pytest

TOOLS = pathlib.Path(__file__).resolve().parent.parent / "tools"


def load(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


costs = load("costs")


def write(folder, wall, cpu, code=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "usage.txt").write_text(f"wall_s {wall}\ncpu_s {cpu}\nexit {code}\n")


def test_sums_by_bench_and_fault(tmp_path):
    write(tmp_path / "spec/ring/tt", 60, 120)
    write(tmp_path / "spec/ring/ss", 180, 240)
    write(tmp_path / "spec/logic/tt", 30, 30)
    write(tmp_path / "faults/broken/run/spec/model/ff", 600, 1200)
    rows = dict(costs.table(tmp_path))
    assert [values["cpu_s"] for values in rows["ring"]] == [240, 120]
    assert sum(values["wall_s"] for values in rows["ring"]) == 240
    assert rows["fault broken"][0]["cpu_s"] == 1200
    assert set(rows) == {"ring", "logic", "fault broken"}


def test_printed_minutes(tmp_path, capsys):
    write(tmp_path / "spec/ring/tt", 60, 120)
    write(tmp_path / "spec/divider/tt", 600, 1800)
    assert costs.main([str(tmp_path)]) == 0
    lines = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()}
    assert lines["ring"][1:] == ["1", "1.0", "2.0"]
    assert lines["divider"][1:] == ["1", "10.0", "30.0"]
    assert lines["all"][-2:] == ["11.0", "32.0"]


def test_missing_usage_fails(tmp_path):
    write(tmp_path / "spec/ring/tt", 60, 120)
    (tmp_path / "spec/ring/ss").mkdir(parents=True)
    with pytest.raises(costs.CostError, match="no usage"):
        costs.table(tmp_path)
    assert costs.main([str(tmp_path)]) == 1


def test_garbled_usage_fails(tmp_path):
    folder = tmp_path / "spec/ring/tt"
    folder.mkdir(parents=True)
    (folder / "usage.txt").write_text("wall_s 60\ncpu_s lots\nexit 0\n")
    with pytest.raises(costs.CostError, match="unparsed"):
        costs.table(tmp_path)
    (folder / "usage.txt").write_text("wall_s 60\nexit 0\n")
    with pytest.raises(costs.CostError, match="no cpu_s"):
        costs.table(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(costs.CostError):
        costs.table(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(costs.CostError, match="no bench run"):
        costs.table(tmp_path)


def test_usage_counts_children(tmp_path):
    burner = tmp_path / "burn.py"
    burner.write_text("import subprocess, sys, time\n"
                      "subprocess.run([sys.executable, '-c', 'import time\\nend = time.process_time() + 0.6\\n"
                      "while time.process_time() < end: pass'])\n"
                      "time.sleep(0.4)\n"
                      "sys.exit(3)\n")
    result = subprocess.run([sys.executable, str(TOOLS / "usage.py"), str(burner)], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 3
    values = costs.read(tmp_path / "usage.txt")
    assert 0.6 <= values["cpu_s"] < 1.2
    assert 1.0 <= values["wall_s"] < 2.0
    assert values["exit"] == 3
