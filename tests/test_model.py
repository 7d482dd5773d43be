import json
import re
import shutil
import subprocess

import numpy as np
import pytest

import modelparams
import modelsim
from modelsim import ModelError

PARAMS = modelsim.MODEL / "fwdclk_params.svh"
TB = modelsim.ROOT / "tb"
SEGMENT = modelsim.MODEL / "fwdclk_segment.sv"
VCO = modelsim.MODEL / "fwdclk_vco.sv"
DIVIDER = [VCO, modelsim.MODEL / "fwdclk_prescaler.sv", modelsim.MODEL / "fwdclk_swallow.sv"]
CHECKED = [modelsim.MODEL / f"fwdclk_{name}.sv" for name in ("pfd", "cp", "lpf", "swallow", "outbuf", "slips")]
STEP = ["+band=11", "+trim=16", "+vctrl=0.3580", "+step_ps=-150", "+cycles=100"]


def table(function):
    """Values by code of one case function in the parameter file."""
    text = PARAMS.read_text()
    body = re.search(rf"function automatic real {function}\(.*?endfunction", text, re.S)
    assert body, f"{function} is not in {PARAMS}"
    return {int(band): float(value) for band, value in re.findall(r"(\d+): return ([\d.]+);", body[0])}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")

    def compiled(name, sources):
        return modelsim.compile_model([SEGMENT, *sources], folder / name)

    return compiled


@pytest.fixture(scope="module")
def step(build):
    return build("step", [*modelsim.ANALOG, TB / "step_tb.sv"])


def test_iverilog_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model tests need Icarus Verilog"


def test_missing_tool_is_an_error(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ModelError):
        modelsim.tool("iverilog")


@pytest.mark.parametrize("band, tap, function", [(11, 0.50, "ring_vmid_ghz"), (0, 0.32, "ring_vlo_ghz"),
                                                 (15, 0.68, "ring_vhi_ghz")])
def test_ring_frequency_matches_the_table(build, band, tap, function):
    binary = build("ring", [VCO, TB / "ring_tb.sv"])
    lines = modelsim.run(binary, [f"+band={band}", f"+vctrl={tap * 0.70:.4f}"])
    found = [float(line.split()[1]) for line in lines if line.startswith("frequency_ghz ")]
    assert len(found) == 1
    assert found[0] == pytest.approx(table(function)[band], rel=0.01)


def test_ring_between_taps_lies_between_their_frequencies(build):
    binary = build("ring", [VCO, TB / "ring_tb.sv"])
    lines = modelsim.run(binary, ["+band=11", "+vctrl=0.30"])
    found = float(next(line for line in lines if line.startswith("frequency_ghz ")).split()[1])
    assert table("ring_vlo_ghz")[11] < found < table("ring_vmid_ghz")[11]


def test_drift_set_while_running_scales_the_ring(build):
    binary = build("ring", [VCO, TB / "ring_tb.sv"])
    lines = modelsim.run(binary, ["+band=11", "+vctrl=0.3500", "+drift=0.95"])
    found = float(next(line for line in lines if line.startswith("frequency_ghz ")).split()[1])
    assert found == pytest.approx(0.95 * table("ring_vmid_ghz")[11], rel=1e-4)


@pytest.mark.parametrize("ratio", [24, 17])
def test_divider_counts_n_ring_cycles(build, ratio):
    binary = build("divider", [*DIVIDER, TB / "divider_tb.sv"])
    lines = modelsim.run(binary, ["+band=11", "+vctrl=0.35", f"+n={ratio}", "+periods=5"])
    counts = [int(line.split()[3]) for line in lines if line.startswith("period ")]
    assert counts == [ratio] * 5
    assert "violations 0" in lines


def reach_params(folder, reach_hz, above):
    folder.mkdir()
    typical = json.loads((modelsim.ROOT / "tests/cases/model_params_tt.json").read_text())
    modelparams.write(typical | {"psc_reach_hz": reach_hz, "psc_above": above}, folder / "fwdclk_params.svh")
    return folder


@pytest.mark.parametrize("reach_hz, above, low, high", [(7.5e9, [[20.0, 0.5]], 47, 49), (7.5e9, [[20.0, 0.8]], 29, 31),
                                                        (13.5e9, [], 24, 24)])
def test_divider_beyond_its_reach_counts_the_measured_share(tmp_path, reach_hz, above, low, high):
    params = reach_params(tmp_path / "params", reach_hz, above)
    binary = modelsim.compile_model([SEGMENT, *DIVIDER, TB / "divider_tb.sv"], tmp_path / "divider", params=params)
    lines = modelsim.run(binary, ["+band=15", "+vctrl=0.35", "+n=24", "+periods=3"])
    counts = [int(line.split()[3]) for line in lines if line.startswith("period ")]
    assert len(counts) == 3 and all(low <= count <= high for count in counts)


def test_a_lock_at_twice_the_ring_frequency_is_a_locked_slip(tmp_path):
    params = reach_params(tmp_path / "params", 3e9, [[20.0, 0.5]])
    sources = [SEGMENT, *modelsim.TOP, *modelsim.LOGIC, TB / "model_tb.sv"]
    binary = modelsim.compile_model(sources, tmp_path / "model_tb", params=params)
    lines = modelsim.run(binary, ["+case=cold", "+n=16"])
    assert any("fwdclk_model: " in line and "while LOCK is high" in line for line in lines)
    summary = next(line for line in lines if line.startswith("summary "))
    assert int(summary.split()[4]) >= 1


def test_phase_step_settles(step):
    cycles, references, errors, violations = modelsim.step_response(modelsim.run(step, STEP))
    assert violations == 0
    assert errors[0] == pytest.approx(-150e-12, abs=2e-12)
    assert np.allclose(np.diff(references), 4e-9, atol=1e-15)
    assert np.max(errors) > 0, "the response should overshoot zero"
    assert np.all(np.abs(errors[references - references[0] > 300e-9]) < 20e-12)


def test_phase_step_of_the_other_sign_settles_alike(step):
    _, _, positive, _ = modelsim.step_response(modelsim.run(step, [*STEP[:3], "+step_ps=150", "+cycles=40"]))
    _, _, negative, _ = modelsim.step_response(modelsim.run(step, [*STEP[:4], "+cycles=40"]))
    assert positive[0] == pytest.approx(150e-12, abs=2e-12)
    assert np.allclose(positive, -negative, atol=3e-12)


def test_swapped_pump_sign_diverges(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(modelsim.MODEL, copy / "model")
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(modelsim.ROOT / "tests/faults/model_pump_sign.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    sources = [copy / "model" / path.name for path in modelsim.ANALOG]
    binary = modelsim.compile_model(sources + [TB / "step_tb.sv"], tmp_path / "step", params=copy / "model")
    _, _, errors, _ = modelsim.step_response(modelsim.run(binary, STEP))
    assert np.max(np.abs(errors[20:])) > 500e-12


def test_step_bench_refuses_missing_arguments(step):
    with pytest.raises(ModelError):
        modelsim.run(step, STEP[:-1])


def test_step_bench_refuses_a_step_beyond_a_quarter_period(step):
    with pytest.raises(ModelError):
        modelsim.run(step, [*STEP[:3], "+step_ps=1200", "+cycles=4"])


@pytest.mark.parametrize("lines", [
    ["cycle 0 ref_ns 1.0000 error_ps -1.000"],
    ["cycle 0 ref_ns 1.0000 error_ps -1.000", "cycle 2 ref_ns 9.0000 error_ps 0.500", "done cycles 2 violations 0"],
    ["cycle 0 ref_ns 1.0000 error_ps -1.000", "cycle 0 ref_ns garbled", "done cycles 1 violations 0"],
])
def test_step_reader_refuses_incomplete_output(lines):
    with pytest.raises(ModelError):
        modelsim.step_response(lines)


def test_step_reader_reads_units():
    cycles, references, errors, violations = modelsim.step_response(
        ["cycle 0 ref_ns 27.5000 error_ps -150.000", "cycle 1 ref_ns 31.5000 error_ps 12.500",
         "done cycles 2 violations 3"])
    assert list(cycles) == [0, 1] and violations == 3
    assert references == pytest.approx([27.5e-9, 31.5e-9])
    assert errors == pytest.approx([-150e-12, 12.5e-12])


@pytest.mark.parametrize("case, expected", [
    ("pulse_short_first", "shortest_half_ps 60.0 violations 1"),
    ("pulse_short_last", "shortest_half_ps 60.0 violations 1"),
    ("pulse_long", "shortest_half_ps 90.0 violations 0"),
    ("n_24", "violations 0"),
    ("n_15", "violations 4"),
    ("b_below_a", "violations 5"),
    ("n_unknown", "violations 2"),
    ("vctrl_inside", "violations 0"),
    ("vctrl_above", "violations 1"),
    ("vctrl_below", "violations 1"),
    ("slip_locked", "slips 1 locked_slips 1"),
    ("slip_unlocked", "slips 1 locked_slips 0"),
    ("aligned_locked", "slips 0 locked_slips 0"),
])
def test_model_checks(build, case, expected):
    binary = build("checks", [*CHECKED, TB / "checks_tb.sv"])
    assert expected in modelsim.run(binary, [f"+case={case}"])


def hold_time_ps(start, level):
    """Time for a pump held on at TRIM = 16 to carry VCTRL from start to level, plus the comparator delay, from
    the closed form of the filter with the typical parameters. The pump's first CP_SPAN_PS at cp_gain times its
    current bring the crossing forward by (cp_gain - 1) CP_SPAN_PS."""
    text = PARAMS.read_text()

    def value(name):
        return float(re.search(rf"{name} = ([\d.]+);", text)[1])

    current = table("cp_up_ua")[16] if level > start else -table("cp_dn_ua")[16]
    ca, cb = value("LPF_C2_PF") + value("LPF_CPAR_PF"), value("LPF_C1_PF")
    total, resistance = ca + cb, value("LPF_R_KOHM")
    tau = resistance * ca * cb / total * 1e3
    settled = current * resistance * cb / total * 1e-3

    def beyond(time):
        volts = start + current / total * 1e-6 * time + cb / total * settled * (1 - np.exp(-time / tau))
        return (volts - level) * np.sign(current) > 0

    low, high = 0.0, 1e6
    for _ in range(100):
        low, high = (low, (low + high) / 2) if beyond((low + high) / 2) else ((low + high) / 2, high)
    early = (table("cp_gain")[16] - 1) * value("CP_SPAN_PS")
    return high - early + value("CMP_HI_DELAY_PS" if level > start else "CMP_LO_DELAY_PS")


@pytest.mark.parametrize("case, start, level", [("clamp_high", 0.40, 0.68 * 0.70), ("clamp_low", 0.30, 0.32 * 0.70)])
def test_comparator_holds_the_pump_at_the_window(build, case, start, level):
    binary = build("checks", [*CHECKED, TB / "checks_tb.sv"])
    lines = modelsim.run(binary, [f"+case={case}"])
    hold = float(next(line for line in lines if line.startswith("hold_ps ")).split()[1])
    assert hold == pytest.approx(hold_time_ps(start, level), abs=0.5)
    words = next(line for line in lines if line.startswith("vctrl_min ")).split()
    assert abs(float(words[1]) - level) < 0.01 and abs(float(words[3]) - level) < 0.01
    assert words[5] == "0"


@pytest.mark.parametrize("case, up, dn, wide", [
    ("ref_leads_200", 245.0, 45.0, "0"), ("ref_leads_300", 345.0, 45.0, "1"),
    ("fb_leads_200", 45.0, 245.0, "0"), ("fb_leads_300", 45.0, 345.0, "1"),
])
def test_detector_widths_and_wide_flag(build, case, up, dn, wide):
    # widths are the lead plus the 45 ps reset on-time; WIDE needs a pulse over the 250 ps window
    binary = build("checks", [*CHECKED, TB / "checks_tb.sv"])
    lines = modelsim.run(binary, [f"+case={case}"])
    words = next(line for line in lines if line.startswith("up_ps ")).split()
    assert (float(words[1]), float(words[3]), words[5]) == (pytest.approx(up), pytest.approx(dn), wide)
    assert "wide after wclr 0" in lines


@pytest.mark.parametrize("case, lead", [("ref_leads_5", 5.0), ("fb_leads_5", -5.0), ("ref_leads_60", 60.0)])
def test_pump_gives_its_small_signal_gain_near_alignment(build, case, lead):
    # the lone part of a pulse carries cp_gain times the current for CP_SPAN_PS, then the current alone; both
    # pulses together for the reset on-time carry the UP/DN mismatch
    binary = build("checks", [*CHECKED, TB / "checks_tb.sv"])
    words = next(line for line in modelsim.run(binary, [f"+case={case}"]) if line.startswith("charge_fc ")).split()
    charge, gain, span, up, dn, reset = (float(word) for word in words[1::2])
    assert gain > 1.2 and span > 5.0
    side = up if lead > 0 else -dn
    boosted = min(abs(lead), span)
    expected = side * (gain * boosted + abs(lead) - boosted) * 1e-3 + (up - dn) * reset * 1e-3
    assert charge == pytest.approx(expected, rel=1e-3)


def test_checks_bench_refuses_an_unknown_case(build):
    binary = build("checks", [*CHECKED, TB / "checks_tb.sv"])
    with pytest.raises(ModelError):
        modelsim.run(binary, ["+case=unknown"])


def test_cold_start_locks_with_the_logic(tmp_path):
    binary = modelsim.compile_model([*modelsim.TOP, *modelsim.LOGIC, TB / "cold_start_tb.sv"], tmp_path / "cold")
    lines = modelsim.run(binary, ["+stop_us=6"])
    summary = dict(zip(*[iter(" ".join(line for line in lines if not modelsim.FINISH.match(line)).split())] * 2))
    assert 0.0 < float(summary["lock_us"]) < 6.0
    assert summary["err"] == "0000"
    assert summary["violations"] == "0" and summary["locked_slips"] == "0"
    assert float(summary["shortest_half_ps"]) >= 70.0
    assert abs(float(summary["phase_error_ps"])) < 20.0
