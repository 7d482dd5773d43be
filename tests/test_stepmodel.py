import numpy as np
import pytest

import modelsim
import spicerun
import stepmodel

SNIPPET = """// typical start
// second line
package fwdclk_params;
  localparam string CORNER = "tt";
  localparam real VDD_V = 0.70;
  localparam real TEMP_C = 25.0;
  localparam real RSCALE = 1.0;
  localparam real CSCALE = 1.0;
""" + "".join(f"""  function automatic real {name}(input int code);
    case (code)
""" + "".join(f"      {code:2d}: return {36.54 + 1.5225 * code:.3f};\n" for code in range(32)) + """      default: return 0.0;
    endcase
  endfunction
""" for name in ("cp_up_ua", "cp_dn_ua")) + """  function automatic real cp_gain(input int code);
    case (code)
""" + "".join(f"      {code:2d}: return 1.0000;\n" for code in range(32)) + """      default: return 0.0;
    endcase
  endfunction
  localparam real CP_SPAN_PS = 0.00;
""" + "".join(f"""  function automatic real {name}(input int band);
    case (band)
""" + "".join(f"      {band:2d}: return {base + 0.3 * band:.4f};\n" for band in range(16)) + """      default: return 0.0;
    endcase
  endfunction
""" for name, base in (("ring_vlo_ghz", 1.9), ("ring_vmid_ghz", 2.1), ("ring_vhi_ghz", 2.4))) + """  localparam real PFD_RESET_PS = 45.0;
endpackage
"""


def table(text, function):
    body = text.split(f"real {function}(")[1].split("endfunction")[0]
    entries = (row.strip().rstrip(";").split(": return ") for row in body.splitlines())
    return {int(entry[0]): float(entry[1]) for entry in entries if len(entry) == 2 and entry[0].isdigit()}


def test_set_parameter_known_answer():
    text = stepmodel.set_parameter(SNIPPET, "VDD_V", 0.665)
    assert "localparam real VDD_V = 0.665;" in text
    assert "localparam real TEMP_C = 25.0;" in text
    assert 'localparam string CORNER = "ss";' in stepmodel.set_parameter(SNIPPET, "CORNER", "ss")
    assert "localparam real TEMP_C = 105.0;" in stepmodel.set_parameter(SNIPPET, "TEMP_C", 105)


@pytest.mark.parametrize("text", [SNIPPET.replace("VDD_V", "VDDX"), SNIPPET + "  localparam real VDD_V = 1.0;\n"])
def test_set_parameter_needs_exactly_one_match(text):
    with pytest.raises(stepmodel.ModelError):
        stepmodel.set_parameter(text, "VDD_V", 0.7)


def test_set_case_changes_one_entry_of_one_function():
    text = stepmodel.set_case(SNIPPET, "ring_vmid_ghz", 14, 6.25)
    assert table(text, "ring_vmid_ghz")[14] == 6.25
    assert table(text, "ring_vmid_ghz")[13] == pytest.approx(2.1 + 0.3 * 13)
    assert table(text, "ring_vlo_ghz")[14] == pytest.approx(1.9 + 0.3 * 14)


def test_set_case_refuses_an_unknown_code_or_function():
    with pytest.raises(stepmodel.ModelError):
        stepmodel.set_case(SNIPPET, "ring_vmid_ghz", 16, 6.0)
    with pytest.raises(stepmodel.ModelError):
        stepmodel.set_case(SNIPPET, "ring_mid_ghz", 3, 6.0)


def test_parameters_from_the_bench_measurements():
    point = spicerun.corner("ss")
    # 6 GHz at 0.3 V, 5 GHz/V
    fit = np.array([5e9, 6e9 - 5e9 * 0.3])
    text = stepmodel.parameters(SNIPPET, point, 9, 50e-6, 51e-6, 14, fit, 1.45, 14e-12)
    assert 'CORNER = "ss";' in text and "VDD_V = 0.665;" in text and "TEMP_C = 105.0;" in text
    assert "RSCALE = 1.2;" in text and "CSCALE = 1.2;" in text
    assert table(text, "cp_up_ua")[9] == pytest.approx(50.0)
    assert table(text, "cp_dn_ua")[9] == pytest.approx(51.0)
    assert table(text, "cp_up_ua")[19] == pytest.approx(50.0 * 43 / 33, rel=1e-5)
    assert table(text, "ring_vmid_ghz")[14] == pytest.approx(6.0 + 5 * (0.5 * 0.665 - 0.3), rel=1e-5)
    assert table(text, "ring_vlo_ghz")[14] == pytest.approx(6.0 + 5 * (0.32 * 0.665 - 0.3), rel=1e-5)
    assert table(text, "ring_vhi_ghz")[13] == pytest.approx(2.4 + 0.3 * 13)
    assert "PFD_RESET_PS = 45.0;" in text
    assert table(text, "cp_gain")[9] == pytest.approx(1.45) and table(text, "cp_gain")[30] == pytest.approx(1.45)
    assert "CP_SPAN_PS = 14.0;" in text
    assert "typical start" not in text


def test_parameters_fit_the_committed_parameter_file():
    text = stepmodel.parameters(stepmodel.PARAMETERS.read_text(), spicerun.corner("ff"), 20, 70e-6, 69e-6, 7,
                                np.array([-1e9, 6e9, 4e9]), 1.2, 10e-12)
    assert 'CORNER = "ff";' in text
    assert table(text, "cp_dn_ua")[20] == pytest.approx(69.0)
    assert table(text, "ring_vmid_ghz")[7] == pytest.approx(np.polyval([-1, 6, 4], 0.3675), rel=1e-5)


@pytest.mark.parametrize("up, down, fit", [(0.0, 50e-6, [1e9, 5e9]), (50e-6, float("nan"), [1e9, 5e9]),
                                           (50e-6, 50e-6, [float("nan"), 5e9])])
def test_parameters_refuse_missing_measurements(up, down, fit):
    with pytest.raises(stepmodel.ModelError):
        stepmodel.parameters(SNIPPET, spicerun.corner("tt"), 16, up, down, 11, np.array(fit), 1.0, 0.0)


@pytest.mark.parametrize("gain, span", [(0.0, 10e-12), (float("nan"), 10e-12), (1.5, -1e-12), (1.5, float("nan"))])
def test_parameters_refuse_a_missing_pump_gain(gain, span):
    with pytest.raises(stepmodel.ModelError):
        stepmodel.parameters(SNIPPET, spicerun.corner("tt"), 16, 50e-6, 50e-6, 11, np.array([1e9, 5e9]), gain, span)


def printout(errors, done=None, violations=0):
    lines = ["corner ss band 14 trim 9 vctrl 0.3156 step_ps -150.0"]
    lines += [f"cycle {index} ref_ns {40 + 4 * index:.4f} error_ps {value:.3f}" for index, value in enumerate(errors)]
    lines.append(f"done cycles {len(errors) if done is None else done} violations {violations}")
    return lines


def test_model_errors_turn_the_sign_to_fdiv_minus_reference():
    errors = stepmodel.model_errors(printout([-150.0, -120.5, 10.0]), 3)
    assert errors == pytest.approx([150e-12, 120.5e-12, -10e-12])


@pytest.mark.parametrize("lines", [
    printout([-150.0, -120.0], done=3),
    [line.replace("cycle 1 ", "cycle 2 ") for line in printout([-150.0, -120.0])],
    [line.replace("error_ps -120.000", "error_ps nan") for line in printout([-150.0, -120.0])],
    printout([-150.0, -120.0], violations=1),
    printout([-150.0, -120.0])[:-1],
    printout([-150.0, -120.0, -90.0]),
    [],
])
def test_model_errors_refuse_short_garbled_or_violating_runs(lines):
    with pytest.raises(modelsim.ModelError):
        stepmodel.model_errors(lines, 2)


def test_step_response_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelsim.shutil, "which", lambda name: None)
    with pytest.raises(modelsim.ModelError, match="not installed"):
        stepmodel.step_response(tmp_path, SNIPPET, 14, 9, 0.3156, 150e-12, 4)
