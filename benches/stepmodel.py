"""The analog real-number model's phase-step response (tb/step_tb.sv in Icarus), with block parameters written
from the loop bench's own measurements at the corner."""

import pathlib
import re

import numpy as np

import modelsim

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "fwdclk_params.svh"
BENCH = ROOT / "tb" / "step_tb.sv"
TAPS = {"ring_vlo_ghz": 0.32, "ring_vmid_ghz": 0.50, "ring_vhi_ghz": 0.68}
CODES = 32
TIMEOUT = 900


class ModelError(modelsim.ModelError):
    pass


def set_parameter(text, name, value):
    """The text with one localparam set; the name must occur exactly once."""
    pattern = re.compile(rf"(localparam\s+(?:real|int|string)\s+{re.escape(name)}\s*=\s*)[^;]*;")
    if len(pattern.findall(text)) != 1:
        raise ModelError(f"parameter {name} is not in the parameter file exactly once")
    literal = f'"{value}"' if isinstance(value, str) else f"{value:.6g}"
    if not isinstance(value, str) and "." not in literal and "e" not in literal:
        literal += ".0"
    return pattern.sub(lambda found: f"{found[1]}{literal};", text)


def set_case(text, function, code, value):
    """The text with one entry of a case table set: 'code: return value;' inside the named function."""
    body = re.compile(rf"function\s+automatic\s+real\s+{re.escape(function)}\s*\(.*?endfunction", re.S)
    found = body.findall(text)
    if len(found) != 1:
        raise ModelError(f"function {function} is not in the parameter file exactly once")
    entry = re.compile(rf"^(\s*{code}:\s*return\s+)[^;]*;", re.M)
    if len(entry.findall(found[0])) != 1:
        raise ModelError(f"{function} has no single entry for code {code}")
    changed = entry.sub(lambda line: f"{line[1]}{value:.6g};", found[0])
    return text.replace(found[0], changed)


def parameters(typical, corner, trim, up_amps, down_amps, band, fit, gain, span_s):
    """The parameter file for one corner: corner, UP and DN current at the preset trim (other codes by the pump's
    units, 24 + TRIM), the pump's small-signal gain over its DC current near alignment and the span of lag it
    holds for (every code), and the chosen band's tuning from the fit (Hz against VCTRL). Every other value
    stays as the typical file has it."""
    if not (up_amps > 0 and down_amps > 0 and np.all(np.isfinite(fit))):
        raise ModelError("no pump current or tuning fit for the parameter file")
    if not (0.5 <= gain <= 3.0 and 0.0 <= span_s <= 1e-9):
        raise ModelError(f"pump gain {gain!r} or span {span_s!r} s is missing or out of range")
    lines = typical.splitlines()
    while lines and lines[0].startswith("//"):
        lines.pop(0)
    text = "\n".join([
        f"// model parameters for the step comparison at {corner.name}: corner, pump currents and gain at trim {trim} "
        f"and the tuning",
        f"// of band {band} are the loop bench's own; every other value is the typical file's",
        *lines]) + "\n"
    text = set_parameter(text, "CORNER", corner.name)
    text = set_parameter(text, "VDD_V", corner.vdd)
    text = set_parameter(text, "TEMP_C", corner.temp)
    text = set_parameter(text, "RSCALE", corner.rscale)
    text = set_parameter(text, "CSCALE", corner.cscale)
    for code in range(CODES):
        units = (24 + code) / (24 + trim)
        text = set_case(text, "cp_up_ua", code, up_amps * 1e6 * units)
        text = set_case(text, "cp_dn_ua", code, down_amps * 1e6 * units)
        text = set_case(text, "cp_gain", code, gain)
    text = set_parameter(text, "CP_SPAN_PS", span_s * 1e12)
    for function, tap in TAPS.items():
        text = set_case(text, function, band, np.polyval(fit, tap * corner.vdd) / 1e9)
    return text


def model_errors(lines, cycles):
    """Phase error per reference cycle from the step testbench's printout, FDIV minus reference in seconds. The
    model must print every cycle asked and end with no violation."""
    printed, _, errors, violations = modelsim.step_response(lines)
    if violations != 0:
        raise ModelError(f"the model reported {violations} violations in the step run")
    if printed.size != cycles:
        raise ModelError(f"{printed.size} cycles in the step response against {cycles} asked")
    return -errors


def step_response(place, text, band, trim, vctrl, step, cycles):
    """Compile the step testbench against the written parameter file and run it; the phase error per cycle."""
    place = pathlib.Path(place)
    place.mkdir(parents=True, exist_ok=True)
    (place / "fwdclk_params.svh").write_text(text)
    binary = modelsim.compile_model([*modelsim.ANALOG, BENCH], place / "step.vvp", params=place)
    # step_ps is reference minus FDIV, the opposite sign of the loop bench's error
    lines = modelsim.run(binary, [f"+band={band}", f"+trim={trim}", f"+vctrl={vctrl:.6f}", f"+step_ps={-step * 1e12:.3f}",
                                  f"+cycles={cycles}"], timeout=TIMEOUT)
    (place / "step.log").write_text("\n".join(lines) + "\n")
    return model_errors(lines, cycles)
