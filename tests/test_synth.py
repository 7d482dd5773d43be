import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def synthesise(tree):
    return subprocess.run(["bash", str(tree / "tools" / "synth.sh")], capture_output=True, text=True, timeout=600)


def copy_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "tools", tree / "tools")
    return tree


def test_logic_synthesises_without_latches(tmp_path):
    done = synthesise(copy_tree(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "latches = 0" in done.stdout
    cells = int(re.search(r"^cells = (\d+)$", done.stdout, re.M).group(1))
    assert 1000 < cells < 5000


def test_latch_fails(tmp_path):
    tree = copy_tree(tmp_path)
    gate = tree / "rtl" / "fwdclk_gate.sv"
    text = gate.read_text()
    old = "      if (!bypass_req) bypass <= 1'b0;"
    assert text.count(old) == 1
    text = text.replace("  logic [GAP_BITS-1:0] quiet;",
                        "  logic [GAP_BITS-1:0] quiet;\n  logic held;\n\n  always_latch if (clk) held = bypass_req;")
    gate.write_text(text.replace(old, "      if (!held) bypass <= 1'b0;"))
    done = synthesise(tree)
    assert done.returncode != 0
    assert "synthesis failed" in done.stdout


def test_source_that_does_not_parse_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "rtl" / "fwdclk_gate.sv").write_text("module fwdclk_gate (\n")
    done = synthesise(tree)
    assert done.returncode != 0
    assert "cells =" not in done.stdout
