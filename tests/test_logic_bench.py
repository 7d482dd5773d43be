import shutil

import pytest

import logic

def test_figures_read():
    text = "VCD info\nreset_checks = 812\nreset_unknowns = 3\nother = 7\n"
    assert logic.parse(text, logic.RESET_FIGURES) == {"reset_checks": 812, "reset_unknowns": 3}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.parse("reset_checks = 812\n", logic.RESET_FIGURES)
    with pytest.raises(logic.BenchError):
        logic.parse("", logic.BENCH_FIGURES)


@pytest.mark.parametrize("value", ["x", "", "-1", "1.5", "3 of 40", "0x3"])
def test_garbled_figure_fails(value):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.parse(f"reset_checks = 10\nreset_unknowns = {value}\n", logic.RESET_FIGURES)


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse("reset_checks = 10\nreset_unknowns = 0\nreset_unknowns = 0\n", logic.RESET_FIGURES)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="missing tool: iverilog"):
        logic.reset_test(tmp_path)


def test_simulation_that_stops_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text('module stop; initial begin $display("reset_unknowns = 0"); $fatal(1, "stopped"); end\n'
                      'endmodule\n')
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.simulate("stop", [source], "stop", tmp_path, 60)


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial x = ; endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.simulate("broken", [source], "broken", tmp_path, 60)


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures["reset_checks"] > 10000
    assert figures["reset_unknowns"] == 0


def test_flop_without_reset_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    shutil.copytree(logic.ROOT / "tb", copy / "tb")
    sequencer = copy / "rtl" / "fwdclk_seq.sv"
    text = sequencer.read_text()
    assert text.count("      trim <= 5'd16;\n") == 1
    sequencer.write_text(text.replace("      trim <= 5'd16;\n", ""))
    # trim and status_trim, five bits each
    assert logic.reset_test(tmp_path, copy)["reset_unknowns"] == 10


def test_simulation_that_runs_on_fails(tmp_path):
    source = tmp_path / "endless.sv"
    source.write_text("module endless; logic clock = 0; always #1 clock = !clock; endmodule\n")
    with pytest.raises(logic.BenchError, match="timed out"):
        logic.simulate("endless", [source], "endless", tmp_path, 2)


def test_error_message_fails(tmp_path):
    source = tmp_path / "complains.sv"
    source.write_text('module complains; initial begin $error("out of range"); $display("failures = 0"); end\n'
                      'endmodule\n')
    with pytest.raises(logic.BenchError, match="ERROR"):
        logic.simulate("complains", [source], "complains", tmp_path, 60)
