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


def test_listed_misses_read():
    text = ("checks = 240\nfailures = 0\nunreachable_flagged = 1\nlisted_checks = 29\nlisted_misses = 2\n"
            "miss: 276024000 ns [BAND_OVR band 14, N = 16] LOCK high for 8691 of 10000 ns\n"
            "miss: 276024000 ns [BAND_OVR band 14, N = 16] shortest CLK_OUT half-period 62.5 ps, limit 70 ps\n")
    figures = logic.parse(text, logic.BENCH_FIGURES)
    assert figures == {"checks": 240, "failures": 0, "unreachable_flagged": 1, "listed_misses": 2}
    assert len(logic.misses(text, figures)) == 2


@pytest.mark.parametrize("names", [logic.BENCH_FIGURES, logic.IDEAL_FIGURES])
def test_missing_listed_misses_fails(names):
    with pytest.raises(logic.BenchError, match="listed_misses"):
        logic.parse("checks = 240\nfailures = 0\nunreachable_flagged = 1\n", names)


def test_listed_misses_garbled_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.parse("checks = 240\nfailures = 0\nlisted_misses = two\n", logic.IDEAL_FIGURES)


@pytest.mark.parametrize("count", [0, 2])
def test_miss_lines_must_match_the_count(count):
    text = f"listed_misses = {count}\nmiss: 10 ns [case] LOCK high\n"
    with pytest.raises(logic.BenchError, match="miss lines"):
        logic.misses(text, logic.parse(text, ("listed_misses",)))


def test_miss_is_not_a_failure():
    text = "checks = 5\nfailures = 0\nlisted_misses = 1\nmiss: 10 ns [case] LOCK high\n"
    figures = logic.parse(text, logic.IDEAL_FIGURES)
    assert figures["failures"] == 0 and logic.misses(text, figures) == ["miss: 10 ns [case] LOCK high"]
