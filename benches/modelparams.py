"""The real-number model's parameter include (model/fwdclk_params.svh), written from the model bench's block
measurements at one corner."""

import math

import numpy as np

# block figures the measurements do not give, at their typical values
DEFAULTS = {
    "pfd_clk_q_s": 15e-12,
    "vco_start_s": 3.4e-9,
    "force_vctrl_tau_s": 2e-9,
    "force_vz_tau_s": 20e-9,
    "cmp_hi_offset_v": 0.0,
    "cmp_lo_offset_v": 0.0,
    "psc_fp_delay_s": 45e-12,
    "psc_mc_sample_cycles": 2,
    "psc_reach_hz": 13.5e9,
    "psc_above": [],
    "mc_delay_hz": 6.6e9,
    "swc_fdiv_delay_s": 35e-12,
    "tap_delay_s": 25e-12,
    "retime_delay_s": 20e-12,
    "outbuf_delay_s": 25e-12,
}
# forcing taps of the ladder, where the bench gives only the window taps
LADDER = {"V1": 0.356, "V2": 0.644}
TAPS = ("vlo", "vmid", "vhi")
BANDS = 16
CODES = 32


class ParameterError(ValueError):
    pass


def _number(parameters, key, low=0.0, high=math.inf):
    try:
        value = float(parameters[key])
    except KeyError:
        raise ParameterError(f"{key} is missing") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not a number: {parameters[key]!r}") from None
    if not (math.isfinite(value) and low <= value <= high):
        raise ParameterError(f"{key} = {value!r} is outside {low:g} to {high:g}")
    return value


def _series(parameters, key, length):
    values = parameters.get(key)
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ParameterError(f"{key} needs {length} values")
    return [_number({key: value}, key, 1e-12) for value in values]


def _case(name, values, digits, unit_scale):
    lines = [f"  function automatic real {name}(input int code);", "    case (code)"]
    lines += [f"      {code:2d}: return {value * unit_scale:.{digits}f};" for code, value in enumerate(values)]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    return "\n".join(lines)


def prescaler_shares(given):
    """PSC_REACH_GHZ and the psc_share function: counted edges per input edge at each measured frequency above the
    reach (1 where it divides, 0 where it stops), each holding from the frequency below it up to its own, the last
    beyond it."""
    reach = _number(given, "psc_reach_hz", 0.0, 1e11) * 1e-9
    above = given.get("psc_above")
    if not isinstance(above, (list, tuple)):
        raise ParameterError("psc_above is not a list")
    points = []
    for entry in above:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ParameterError(f"psc_above entry {entry!r} is not (GHz, share)")
        points.append((_number({"ghz": entry[0]}, "ghz", 1.0, 100.0), _number({"share": entry[1]}, "share", 0.0, 2.0)))
    frequencies = [ghz for ghz, _ in points]
    if frequencies != sorted(set(frequencies)) or any(ghz <= reach for ghz in frequencies):
        raise ParameterError("psc_above must rise and lie above the reach")
    lines = ["  function automatic real psc_share(input real ghz);"]
    lines += [f"    if (ghz <= {ghz:.3f}) return {share:.4f};" for ghz, share in points[:-1]]
    lines += [f"    return {points[-1][1] if points else 1.0:.4f};", "  endfunction"]
    return f"  localparam real PSC_REACH_GHZ = {reach:.3f};\n" + "\n".join(lines)


def pump_sides(parameters):
    """UP and DN current of each code in amperes: measured sides where given, else the mean current split by the
    largest mismatch, DN taken as the larger side."""
    if "icp_up_a" in parameters or "icp_dn_a" in parameters:
        return _series(parameters, "icp_up_a", CODES), _series(parameters, "icp_dn_a", CODES)
    mean = _series(parameters, "icp_a", CODES)
    share = _number(parameters, "updn_mismatch_pct", 0.0, 50.0) / 200
    return [value * (1 - share) for value in mean], [value * (1 + share) for value in mean]


def pump_gains(parameters, up, dn):
    """Charge slope near alignment over the DC current of each code: measured at the codes of icp_slope_a (code to
    slope in amperes), straight between them and held beyond the ends."""
    slopes = parameters.get("icp_slope_a")
    if not isinstance(slopes, dict) or not slopes:
        raise ParameterError("icp_slope_a is missing")
    measured = []
    for code, slope in slopes.items():
        try:
            code = int(code)
        except ValueError:
            raise ParameterError(f"icp_slope_a has a code that is not a number: {code!r}") from None
        if not 0 <= code < CODES:
            raise ParameterError(f"icp_slope_a has code {code} outside 0 to {CODES - 1}")
        value = _number({"slope": slope}, "slope", 1e-9, 1e-3)
        measured.append((code, value / ((up[code] + dn[code]) / 2)))
    codes, ratios = zip(*sorted(measured))
    gains = np.interp(np.arange(CODES), codes, ratios).tolist()
    if not all(0.5 <= gain <= 3.0 for gain in gains):
        raise ParameterError("a pump's small-signal gain lies outside 0.5 to 3 times its DC current")
    return gains


def output_duty(parameters):
    """CLK_OUT's share of the period high at two frequencies, as (frequency, share) pairs, slower first."""
    points = parameters.get("output_duty")
    if (not isinstance(points, (list, tuple)) or len(points) != 2
            or not all(isinstance(point, (list, tuple)) and len(point) == 2 for point in points)):
        raise ParameterError("output_duty needs two [frequency, share] pairs")
    found = [(_number({"frequency": hz}, "frequency", 1e9, 2e10), _number({"share": share}, "share", 0.4, 0.6))
             for hz, share in points]
    if not found[0][0] < found[1][0]:
        raise ParameterError("output_duty needs its slower frequency first")
    return found


def render(parameters, note=None):
    """Text of fwdclk_params.svh for one corner. Every figure the bench measures must be present and in range."""
    given = {**DEFAULTS, **parameters}
    corner = given.get("corner")
    if not isinstance(corner, str) or not corner.isidentifier():
        raise ParameterError(f"corner is not a name: {corner!r}")
    vdd = _number(given, "vdd", 0.5, 1.0)
    rscale = _number(given, "rscale", 0.5, 2.0)
    cscale = _number(given, "cscale", 0.5, 2.0)
    if not isinstance(given.get("ladder"), dict):
        raise ParameterError("ladder is missing")
    ladder = {**LADDER, **given["ladder"]}
    taps = {name: _number(ladder, name.upper(), 0.0, 1.0) for name in TAPS}
    if not taps["vlo"] < taps["vmid"] < taps["vhi"]:
        raise ParameterError("ladder taps are out of order")
    bands = given.get("bands")
    if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
        raise ParameterError(f"bands needs {BANDS} entries")
    rings = {tap: [_number(band, f"{tap}_hz", 1e8, 1e11) for band in bands] for tap in TAPS}
    up, dn = pump_sides(given)
    gains = pump_gains(given, up, dn)
    (slow_hz, slow_duty), (fast_hz, fast_duty) = output_duty(given)
    mc_loop_s = _number(given, "mc_delay_cycles", 0.0, 10.0) / _number(given, "mc_delay_hz", 1e9, 2e10)
    fp_delay_s = _number(given, "psc_fp_delay_s", 0.0, 1e-9)
    if mc_loop_s < fp_delay_s:
        raise ParameterError(f"modulus-control loop {mc_loop_s * 1e12:.1f} ps is shorter than the FP delay")

    def ps(key):
        return f"{_number(given, key, 0.0, 1e-6) * 1e12:.2f}"

    def ns(key):
        return f"{_number(given, key, 0.0, 1e-5) * 1e9:.3f}"

    head = ["// Block parameters of the real-number model at one corner. The model bench writes a file of this form in",
            "// its run folder from the transistor block simulations at each corner."]
    if note:
        head.append(f"// {note}")
    text = f"""{chr(10).join(head)}
`ifndef FWDCLK_PARAMS_SVH
`define FWDCLK_PARAMS_SVH

package fwdclk_params;

  // corner
  localparam string CORNER = "{corner}";
  localparam real VDD_V = {vdd:.4f};
  localparam real TEMP_C = {_number(given, "temp", -60.0, 200.0):.1f};
  localparam real RSCALE = {rscale:.4f};
  localparam real CSCALE = {cscale:.4f};

  // bias
  localparam real BIAS_START_NS = {ns("bias_start_s")};

  // pfd
  localparam real PFD_CLK_Q_PS = {ps("pfd_clk_q_s")};
  localparam real PFD_RESET_PS = {ps("pfd_reset_s")};
  localparam real PFD_WIDE_PS = {ps("wide_window_s")};

  // cp: UP and DN current of each TRIM code, and the small-signal gain over the DC current near alignment
{_case("cp_up_ua", up, 3, 1e6)}

{_case("cp_dn_ua", dn, 3, 1e6)}

{_case("cp_gain", gains, 4, 1.0)}
  localparam real CP_SPAN_PS = {ps("cp_span_s")};

  // lpf: nominal passives, scaled by RSCALE and CSCALE in the model
  localparam real LPF_R_KOHM = {_number(given, "r_ohm", 1.0) / rscale * 1e-3:.4f};
  localparam real LPF_C1_PF = {_number(given, "c1_f", 1e-15) / cscale * 1e12:.4f};
  localparam real LPF_C2_PF = {_number(given, "c2_f", 1e-15) / cscale * 1e12:.4f};
  localparam real LPF_CPAR_PF = {_number(given, "c_parasitic_f") * 1e12:.4f};

  // ladder taps as fractions of VDD
  localparam real TAP_VLO = {taps["vlo"]:.4f};
  localparam real TAP_V1 = {_number(ladder, "V1", 0.0, 1.0):.4f};
  localparam real TAP_VMID = {taps["vmid"]:.4f};
  localparam real TAP_V2 = {_number(ladder, "V2", 0.0, 1.0):.4f};
  localparam real TAP_VHI = {taps["vhi"]:.4f};

  // comparators and forcing switches
  localparam real CMP_HI_DELAY_PS = {ps("holdup_delay_s")};
  localparam real CMP_LO_DELAY_PS = {ps("holddn_delay_s")};
  localparam real CMP_HI_OFFSET_MV = {_number(given, "cmp_hi_offset_v", -0.1, 0.1) * 1e3:.2f};
  localparam real CMP_LO_OFFSET_MV = {_number(given, "cmp_lo_offset_v", -0.1, 0.1) * 1e3:.2f};
  localparam real FORCE_VCTRL_TAU_NS = {ns("force_vctrl_tau_s")};
  localparam real FORCE_VZ_TAU_NS = {ns("force_vz_tau_s")};

  // vco: frequency of each band at the VLO, VMID and VHI taps of VDD_V
  localparam real VCO_START_NS = {ns("vco_start_s")};
{_case("ring_vlo_ghz", rings["vlo"], 4, 1e-9)}

{_case("ring_vmid_ghz", rings["vmid"], 4, 1e-9)}

{_case("ring_vhi_ghz", rings["vhi"], 4, 1e-9)}

  // prescaler: PSC_FP_DELAY_PS and SWC_MC_DELAY_PS make up the modulus-control loop
  localparam real PSC_FP_DELAY_PS = {fp_delay_s * 1e12:.2f};
  localparam real PSC_MC_SAMPLE_CYCLES = {_number(given, "psc_mc_sample_cycles", 1.0, 4.0):.1f};
{prescaler_shares(given)}

  // swallow counters
  localparam real SWC_MC_DELAY_PS = {(mc_loop_s - fp_delay_s) * 1e12:.2f};
  localparam real SWC_FDIV_DELAY_PS = {ps("swc_fdiv_delay_s")};

  // tap: CLK_OUT's share of the period high at two frequencies, the delay of OCK after CK
  localparam real OUT_DUTY_LOW_GHZ = {slow_hz * 1e-9:.4f};
  localparam real OUT_DUTY_LOW = {slow_duty:.4f};
  localparam real OUT_DUTY_HIGH_GHZ = {fast_hz * 1e-9:.4f};
  localparam real OUT_DUTY_HIGH = {fast_duty:.4f};
  localparam real TAP_DELAY_PS = {ps("tap_delay_s")};

  // retime and outbuf
  localparam real RETIME_DELAY_PS = {ps("retime_delay_s")};
  localparam real OUTBUF_DELAY_PS = {ps("outbuf_delay_s")};

endpackage

`endif
"""
    return text


def write(parameters, path, note=None):
    text = render(parameters, note)
    with open(path, "w") as handle:
        handle.write(text)
    return path
