import copy
import json
import math

import pytest

import modelparams
import modelsim
from modelparams import ParameterError

TYPICAL = json.loads((modelsim.ROOT / "tests/cases/model_params_tt.json").read_text())
NOTE = ("Written by benches/modelparams.py from hand-written values at tt (25 C, 0.70 V, schematic) kept in\n"
        "// tests/test_modelparams.py, for the testbenches run by hand, the logic bench and the loop bench's step\n"
        "// comparison.")

PROBE = """`timescale 1ps/1fs
`include "fwdclk_params.svh"
module probe;
  import fwdclk_params::*;
  initial begin
    $display("%s %.4f %.4f %.4f %.3f %.3f", CORNER, ring_vmid_ghz(11), LPF_R_KOHM * RSCALE, LPF_C1_PF * CSCALE,
             cp_up_ua(16), cp_dn_ua(16));
    $display("%.2f %.2f %.2f", SWC_MC_DELAY_PS, CMP_HI_DELAY_PS, TAP_V1);
  end
endmodule
"""


def probe(parameters, folder):
    modelparams.write(parameters, folder / "fwdclk_params.svh")
    (folder / "probe.sv").write_text(PROBE)
    binary = modelsim.compile_model([folder / "probe.sv"], folder / "probe", params=folder)
    return [line.split() for line in modelsim.run(binary)]


def test_committed_file_is_the_typical_rendering():
    assert (modelsim.MODEL / "fwdclk_params.svh").read_text() == modelparams.render(TYPICAL, NOTE)


def test_typical_values_reach_the_model(tmp_path):
    first, second = probe(TYPICAL, tmp_path)
    assert first[0] == "tt"
    assert [float(value) for value in first[1:]] == pytest.approx([5.9559, 3.0, 48.0, 60.9, 60.9], abs=1e-3)
    # 0.65 cycles at 6.6 GHz less the 45 ps FP delay
    assert [float(value) for value in second] == pytest.approx([53.48, 300.0, 0.36], abs=0.01)


def test_scaled_passives_are_not_scaled_twice(tmp_path):
    slow = copy.deepcopy(TYPICAL) | {"corner": "ss", "rscale": 1.2, "cscale": 1.2, "r_ohm": 3600.0,
                                     "c1_f": 57.6e-12, "c2_f": 2.4e-12}
    first, _ = probe(slow, tmp_path)
    assert float(first[2]) == pytest.approx(3.6, abs=1e-3)
    assert float(first[3]) == pytest.approx(57.6, abs=1e-3)


def test_mismatch_puts_dn_above_up():
    parameters = TYPICAL | {"updn_mismatch_pct": 4.0}
    up, dn = modelparams.pump_sides(parameters)
    assert up[16] == pytest.approx(60.9e-6 * 0.98)
    assert dn[16] == pytest.approx(60.9e-6 * 1.02)


def test_measured_sides_are_used_as_given():
    up = [1e-6 * (30 + code) for code in range(32)]
    dn = [1e-6 * (31 + code) for code in range(32)]
    assert modelparams.pump_sides(TYPICAL | {"icp_up_a": up, "icp_dn_a": dn}) == (up, dn)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("pfd_reset_s"),
    lambda p: p["bands"].pop(),
    lambda p: p["bands"][3].update(vmid_hz=math.nan),
    lambda p: p["bands"][3].pop("vhi_hz"),
    lambda p: p["icp_a"].pop(),
    lambda p: p.update(icp_a=[0.0] * 32),
    lambda p: p["ladder"].update(VLO=0.6),
    lambda p: p.update(corner="t t"),
    lambda p: p.update(vdd="0.7 V"),
    lambda p: p.update(mc_delay_cycles=0.1),
])
def test_missing_or_garbled_figures_are_refused(change):
    parameters = copy.deepcopy(TYPICAL)
    change(parameters)
    with pytest.raises(ParameterError):
        modelparams.render(parameters)


def test_small_signal_gain_between_and_beyond_the_measured_codes():
    up = [1.5e-6 * (24 + code) for code in range(32)]
    gains = modelparams.pump_gains({"icp_slope_a": {"10": up[10] * 1.2, "4": up[4] * 1.6}}, up, up)
    assert gains[4] == pytest.approx(1.6) and gains[10] == pytest.approx(1.2)
    assert gains[7] == pytest.approx(1.4) and gains[0] == pytest.approx(1.6) and gains[31] == pytest.approx(1.2)


def test_small_signal_gain_reaches_the_model(tmp_path):
    parameters = copy.deepcopy(TYPICAL) | {"icp_slope_a": {"4": 2 * TYPICAL["icp_a"][4]}, "cp_span_s": 12e-12}
    modelparams.write(parameters, tmp_path / "fwdclk_params.svh")
    (tmp_path / "probe.sv").write_text(PROBE.replace('$display("%.2f %.2f %.2f", SWC_MC_DELAY_PS',
                                                     '$display("%.4f %.2f", cp_gain(4), CP_SPAN_PS);\n'
                                                     '    $display("%.2f %.2f %.2f", SWC_MC_DELAY_PS'))
    binary = modelsim.compile_model([tmp_path / "probe.sv"], tmp_path / "probe", params=tmp_path)
    lines = [line.split() for line in modelsim.run(binary)]
    assert float(lines[1][0]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines[1][1]) == pytest.approx(12.0)


def assert_refused(key, value):
    """The typical parameters with key dropped (value None) or set to value must be refused."""
    parameters = copy.deepcopy(TYPICAL)
    if value is None:
        parameters.pop(key)
    else:
        parameters[key] = value
    with pytest.raises(ParameterError):
        modelparams.render(parameters)


@pytest.mark.parametrize("slopes", [None, {}, {"x": 5e-5}, {"32": 5e-5}, {"4": 0.0}, {"4": 1.0}])
def test_missing_or_garbled_small_signal_current_is_refused(slopes):
    assert_refused("icp_slope_a", slopes)


def test_missing_span_is_refused():
    assert_refused("cp_span_s", None)


DUTY_PROBE = """`timescale 1ps/1fs
`include "fwdclk_params.svh"
module probe;
  logic ck = 1'b0, ock;
  real rise, high;
  fwdclk_tap tap (.ck(ck), .ock(ock));
  always @(posedge ock) rise = $realtime;
  always @(negedge ock) high = $realtime - rise;
  task run(input real half);
    repeat (6) begin
      #(half) ck = 1'b1;
      #(half) ck = 1'b0;
    end
    #100 $display("%.2f", high);
  endtask
  initial begin
    run(125.0);
    run(83.333);
    run(100.0);
    run(250.0);
  end
endmodule
"""


@pytest.mark.parametrize("slow, fast", [(0.47, 0.56), (0.56, 0.47)])
def test_tap_gives_the_measured_duty_at_either_end(tmp_path, slow, fast):
    parameters = TYPICAL | {"output_duty": [[4e9, slow], [6e9, fast]]}
    modelparams.write(parameters, tmp_path / "fwdclk_params.svh")
    (tmp_path / "probe.sv").write_text(DUTY_PROBE)
    binary = modelsim.compile_model([modelsim.MODEL / "fwdclk_tap.sv", tmp_path / "probe.sv"], tmp_path / "probe",
                                    params=tmp_path)
    highs = [float(line) for line in modelsim.run(binary)]
    # 4 and 6 GHz, halfway between (5 GHz), and flat below 4 GHz
    assert highs == pytest.approx([250 * slow, 166.667 * fast, 200 * (slow + fast) / 2, 500 * slow], abs=0.02)


@pytest.mark.parametrize("duty", [
    None, [[4e9, 0.5]], [[6e9, 0.5], [4e9, 0.5]], [[4e9, 0.5], [6e9, 0.7]], [[4e9, 0.5], [6e9, "half"]],
    [[4e9, 0.5], 6e9]])
def test_output_duty_missing_or_garbled_fails(duty):
    assert_refused("output_duty", duty)
