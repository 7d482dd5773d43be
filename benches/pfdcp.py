"""Bench of the phase detector and charge pump with the loop filter."""

import sys

import numpy as np

import clocks
import converter
import edges
import pulses
import pumpmeasure
import ring
import spicerun

REF_PERIOD = 4e-9
FB_WIDTH = 600e-12
EDGE = 30e-12
START_UP = 24e-9
# the detector alone needs no bias, so the WIDE sweeps start after the supply ramp and one clear
WIDE_START = 4e-9
SETTLE = 5e-9
SETTLE_ROUNDS = 3
PRESET_WAIT = 1e-9
STATE_SPAN = 100e-12
LEAD = 0.5e-9
TRIM = 16
DN_FIRST_TRIM = 31
DN_FIRST_LEADS = (0.5e-9, 1e-9, 1.5e-9, 2e-9)
WINDOW = (0.32, 0.68)
GUARD = 0.02
SWEEP = (-16e-12, 16e-12)
MAX_STEP = 5e-12
SWEEP_STEP = 10e-12
RETRY_STEP = 2e-12
RETRY_STEPS = (5e-12, RETRY_STEP)
SETTLED = 1e-3
# a loop in lock sits within a few ps of alignment, where both pulses last about the reset on-time; at 40 ps the
# DC current holds again
SLOPE_OFFSETS = (-6e-12, -3e-12, 0.0, 3e-12, 6e-12, 40e-12)
MEASURED_CODES = (0, 1, 2, 4, 8, 16, 31)
TARGET_HZ = 6e9
KVCO_STEP = 0.04
BAND_STEP = 0.074
WIDE_COARSE = np.arange(100e-12, 461e-12, 40e-12)
WIDE_FINE = 5

# the ring's V-I converter starts about 3.4 ns after power-up at tt and later at ss
RING_SETTLED = 6e-9
# 50 steps a cycle at 6 GHz, as in the loop bench; both Kvco points take the same step
RING_STEP = 1 / TARGET_HZ / 50

DRIVER = spicerun.bench_driver("1k")

# A bare node behind the 1 kOhm resistor lost the step at 10 and 5 ps at the first REF edge at ff, so the pump
# decks load it as any local net.
PUMP_DRIVER = spicerun.bench_driver("1k", input_load=True)

LOAD = """
.subckt bench_load A Y VDD VSS
nn1 Y A VSS VSS nmos_rvt l=20n nfin=1
np1 Y A VDD VDD pmos_rvt l=20n nfin=1
cy Y VSS {0.15f*wire}
.ends bench_load
"""

BIAS = "xbias VDD NBIAS PBIAS VDD 0 bias"

# ASAP7 stacks find no operating point at 0 and 25 C without a shunt, and 10 GOhm a node adds at most 74 pA.
# The charge tolerance is cut to suit node charges near 1e-17 C, or the step control fails at clock edges.
OPTIONS = ".option method=trap rshunt=1e10 chgtol=1e-16"

# The detector has no unique operating point, and ASAP7 devices turn to nan on the way to one at some corners,
# so one run from power-up with the detector clear and the filter and dump node preset waits for the bias block
# to start. Each pump transient then starts from an operating point with every node held at its end.
RAMP = 100e-12
SUPPLIES = "vdd VDD 0 pwl(0 0 {ramp:g} {{vdd}})\nvbench VDDB 0 pwl(0 0 {ramp:g} {{vdd}})".format(ramp=RAMP)
STEADY_SUPPLIES = "vdd VDD 0 {vdd}\nvbench VDDB 0 {vdd}"
PFD_CLEAR = ".ic v(UP)=0 v(DN)=0"


def points(vdd):
    """VCTRL presets of the static phase runs: 20 mV inside either clamp and VMID, by label."""
    low, high = (fraction * vdd for fraction in WINDOW)
    return {"vlo+20mV": low + GUARD, "vmid": vdd / 2, "vhi-20mV": high - GUARD}


def pwl(times, levels):
    points = " ".join(f"{time:.6e} {level:.6g}" for time, level in zip(times, levels))
    return f"pwl({points})"


def clock_source(name, node, rises, width, vdd):
    times, levels = [0.0], [0.0]
    for rise in rises:
        for start, low, high in ((rise, 0.0, vdd), (rise + width, vdd, 0.0)):
            times += [start - EDGE / 2, start + EDGE / 2]
            levels += [low, high]
    return f"v{name} {node}_in 0 {pwl(times, levels)}\nx{name} {node}_in {node} VDDB 0 bench_driver"


def analog_lines(code=TRIM):
    """Bias, pump and filter of the pump transient, with an ammeter between pump and filter."""
    trim = " ".join("VDD" if (code >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))
    return [BIAS, f"xcp UP UPB DN DNB HOLDUP HOLDDN 0 {trim} NBIAS PUMP VDD 0 cp", "vmeter PUMP VCTRL 0",
            "xlpf VCTRL VZ 0 0 0 HOLDUP HOLDDN NBIAS VDD 0 lpf"]


def pump_circuit(point, place, rises, offsets, code=TRIM):
    """Bench drivers, detector, pump, filter and bias, REF rising at each of rises and FB offsets later."""
    vdd = point.vdd
    return [spicerun.includes(point, place, ["pfd", "cp", "lpf", "bias"]), PUMP_DRIVER, LOAD, OPTIONS,
            clock_source("ref", "REF", rises, REF_PERIOD / 2, vdd),
            clock_source("fb", "FB", rises + np.asarray(offsets), FB_WIDTH, vdd),
            "xpfd REF FB UP UPB DN DNB WIDE 0 VDD 0 pfd", "xwide WIDE WIDEB VDD 0 bench_load", *analog_lines(code)]


def preset_lines(vctrl, preset):
    """.ic lines that hold every node of the preset through the operating point, with the detector clear and
    the filter at vctrl."""
    held = dict(preset, up=0.0, dn=0.0, vctrl=vctrl, vz=vctrl)
    return [f".ic v({node})={value:.6f}" for node, value in held.items()]


def start_up_deck(point, place, vctrl, preset=None, control=(), max_step=SWEEP_STEP, code=TRIM):
    """The pump circuit with both clocks low, from power-up or from the preset node voltages, every node voltage
    written near the end."""
    if preset is None:
        stop, start, uic = START_UP, [SUPPLIES, PFD_CLEAR, f".ic v(VCTRL)={vctrl:.6f} v(VZ)={vctrl:.6f} "
                                                           f"v(xcp.DMP)={vctrl:.6f}"], " uic"
    else:
        stop, start, uic = SETTLE, [STEADY_SUPPLIES, *preset_lines(vctrl, preset)], ""
    lines = [f"* pfdcp start-up at {point.name}, VCTRL preset to {vctrl:.4f} V",
             *pump_circuit(point, place, np.zeros(0), np.zeros(0), code), *start,
             ".control", *control, "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop:.6e} {stop - STATE_SPAN:.6e} {max_step:g}{uic}", "wrdata state.txt all",
             "echo run_complete", ".endc", ".end"]
    return "\n".join(lines), np.zeros(0), stop


def pump_deck(point, place, offsets, vctrl, preset, control=(), max_step=MAX_STEP, code=TRIM):
    """Detector, pump and filter from the preset node voltages, one reference period for each feedback offset.
    Lines in control run before the transient."""
    rises = PRESET_WAIT + REF_PERIOD * np.arange(len(offsets))
    stop = rises[-1] + REF_PERIOD - LEAD + 10e-12
    lines = [f"* pfdcp at {point.name}, VCTRL preset to {vctrl:.4f} V",
             *pump_circuit(point, place, rises, offsets, code), STEADY_SUPPLIES, *preset_lines(vctrl, preset)]
    saved = ("v(REF) v(FB) v(UP) v(DN) v(VCTRL) v(NBIAS) v(xcp.DMP) v(xcp.xsteer.GUV) v(xcp.xsteer.GDV) i(vmeter) "
             "i(vdd)")
    lines += [".control", *control, "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran 1p {stop:.6e} 0 {max_step:g}", f"wrdata waves.txt {saved}", "echo run_complete",
              ".endc", ".end"]
    return "\n".join(lines), rises, stop


def transient(deck, folder, first_step=MAX_STEP):
    """Run the deck that deck(max_step) writes. The step can collapse at a clock edge after a quiet stretch, so
    a run that loses it is repeated with each shorter maximum step in turn."""
    steps = [first_step] + [step for step in RETRY_STEPS if step < first_step]
    for max_step in steps:
        text, rises, stop = deck(max_step)
        try:
            spicerun.run(text, folder, "run")
            return rises, stop
        except spicerun.SimulationError:
            log = (folder / "run.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or max_step == steps[-1]:
                raise
            print(f"note: {folder.name}: step lost at {max_step:g} s, run again with a shorter step", file=sys.stderr)


def start_up(point, place, vctrl, label, preset=None, control=(), code=TRIM):
    """Every node voltage of the pump circuit with the clocks low, by node name: once the bias has started from
    power-up, or once the circuit has settled from the preset. A slow dump amplifier at low bias can need
    more than one settling run, each from the end of the last. Device-internal nodes and branch currents are
    left out."""
    folder = place / (f"start_{label}" if preset is None else f"settle_{label}")
    folder.mkdir(exist_ok=True)
    for attempt in range(1 if preset is None else SETTLE_ROUNDS):
        _, stop = transient(lambda step: start_up_deck(point, folder, vctrl, preset, control, step, code), folder,
                            SWEEP_STEP)
        table = spicerun.waves(folder / "state.txt", until=stop)
        for node in ("nbias", "xcp.dmp", "vctrl", "holdup", "holddn"):
            if node not in table:
                raise spicerun.SimulationError(f"{folder.name}: no voltage of {node}")
        time = table["time"]
        moving = [node for node in ("nbias", "xcp.dmp")
                  if abs(table[node][-1] - table[node][0]) > SETTLED * (time[-1] - time[0]) / 1e-9]
        preset = {node: float(values[-1]) for node, values in table.items() if node != "time" and "#" not in node}
        if not moving:
            break
    if moving:
        node = moving[0]
        raise spicerun.SimulationError(f"{folder.name}: {node} still moves after {attempt + 1} runs, "
                                       f"{table[node][-1]:.4f} V with VCTRL at {vctrl:.4f} V")
    for node in ("holdup", "holddn"):
        if table[node][-1] > point.vdd / 2:
            raise spicerun.SimulationError(f"{folder.name}: {node.upper()} is set with VCTRL at {vctrl:.4f} V")
    return preset


def run_offsets(point, place, name, offsets, vctrl, preset, control=(), first_step=MAX_STEP, code=TRIM):
    """One transient: per period the measured REF-to-FB offset and the charge into the filter, and the waves."""
    folder = place / name
    folder.mkdir(exist_ok=True)
    rises, stop = transient(lambda step: pump_deck(point, folder, offsets, vctrl, preset, control, step, code),
                            folder, first_step)
    table = spicerun.waves(folder / "waves.txt", until=stop)
    time = table["time"]
    ref = edges.crossings(time, table["v(ref)"], point.vdd / 2)
    fb = edges.crossings(time, table["v(fb)"], point.vdd / 2)
    if ref.size != len(offsets) or fb.size != len(offsets):
        raise spicerun.SimulationError(f"{name}: {ref.size} REF and {fb.size} FB edges for {len(offsets)} periods")
    bounds = np.concatenate((rises - LEAD, [rises[-1] + REF_PERIOD - LEAD]))
    for node in ("v(nbias)", "v(xcp.dmp)"):
        drift = (np.interp(bounds[0], time, table[node]) - table[node][0]) / (bounds[0] / 1e-9)
        if abs(drift) > SETTLED:
            raise spicerun.SimulationError(f"{name}: {node} still moves by {drift * 1e3:.2f} mV/ns at the first edge")
    charge = pumpmeasure.charges(time, table["i(vmeter)"], bounds)
    return fb - ref, charge, table, bounds


def charge_slope(point, place, code, vctrl, current):
    """Pump current that the loop sees in lock and the span of lag over which it holds (pumpmeasure.gain_span),
    from the charge into the filter at each of SLOPE_OFFSETS, at one code and VCTRL whose DC current is current,
    the circuit started from power-up."""
    label = f"slope_{code}"
    state = start_up(point, place, vctrl, label, code=code)
    offsets, charges, _, _ = run_offsets(point, place, label, SLOPE_OFFSETS, vctrl, state, code=code)
    slope, span = pumpmeasure.gain_span(offsets, charges, current)
    print(f"note: {label}: charge slope {slope * 1e6:.2f} uA against {current * 1e6:.2f} uA DC at code {code} and "
          f"{vctrl:.4f} V, span {span * 1e12:.1f} ps", file=sys.stderr)
    return slope, span


def static_point(point, place, vctrl, label, preset, control=(), switches=False):
    """Zero-charge offset at one VCTRL preset: two offsets that bracket the usual zero, then one period at the
    zero so found, which gives the ripple. The sweep only aims the second run, so it takes a longer step. With
    switches, also the turn-on delay of the VCTRL switches, whose gates a runt pulse at a mismatch seed can leave
    below half the supply."""
    offsets, charges, _, _ = run_offsets(point, place, f"sweep_{label}", SWEEP, vctrl, preset, control, SWEEP_STEP)
    guess = pumpmeasure.secant_zero(offsets, charges)

    measured, charge, table, bounds = run_offsets(point, place, f"zero_{label}", [guess], vctrl, preset, control)
    offsets, charges = [*offsets, measured[-1]], [*charges, charge[-1]]
    try:
        zero = pumpmeasure.zero_offset(offsets, charges)
    except edges.MeasureError:
        zero = pumpmeasure.secant_zero(offsets, charges)

    time = table["time"]
    start, stop = bounds[-2], bounds[-1]
    inside = (time >= start) & (time <= stop)
    ripple = pumpmeasure.fundamental(time, table["v(vctrl)"], start, stop - start)
    up = pumpmeasure.pulse_widths(time[inside], table["v(up)"][inside], point.vdd / 2)
    dn = pumpmeasure.pulse_widths(time[inside], table["v(dn)"][inside], point.vdd / 2)
    if up.size != 1 or dn.size != 1:
        raise spicerun.SimulationError(f"{label}: {up.size} UP and {dn.size} DN pulses in the last period")
    power = -np.trapezoid(table["i(vdd)"][inside], time[inside]) / (stop - start) * point.vdd
    found = dict(zero=zero, ripple=ripple, up=up[0], dn=dn[0], power=power)
    if switches:
        found["switch_on"] = switch_delays(point, time[inside], {name: table[name][inside] for name in table})
    return found


def switch_delays(point, time, table):
    """Delay from UP and DN rising to the gates of their VCTRL switches crossing half the supply, the longer of
    the two."""
    half = point.vdd / 2
    delays = []
    for pulse, gate, edge in (("v(up)", "v(xcp.xsteer.guv)", "fall"), ("v(dn)", "v(xcp.xsteer.gdv)", "rise")):
        delays.append(pulses.follow(edges.crossings(time, table[pulse], half, "rise"),
                                    edges.crossings(time, table[gate], half, edge)).max())
    return float(max(delays))


def dn_first(point, place):
    """DMP minus VCTRL as UP's current moves back onto VCTRL, with DN leading by each of DN_FIRST_LEADS at
    VLO + 20 mV and the largest pump current. Until UP rises, the dump amplifier sinks the whole UP current."""
    vctrl = points(point.vdd)["vlo+20mV"]
    preset = start_up(point, place, vctrl, "dn_first", code=DN_FIRST_TRIM)
    folder = place / "dn_first"
    folder.mkdir(exist_ok=True)
    offsets = -np.asarray(DN_FIRST_LEADS)
    _, stop = transient(lambda step: pump_deck(point, folder, offsets, vctrl, preset, (), step, DN_FIRST_TRIM),
                        folder)
    table = spicerun.waves(folder / "waves.txt", until=stop)
    time, half = table["time"], point.vdd / 2
    up = edges.crossings(time, table["v(up)"], half, "rise")
    dn = edges.crossings(time, table["v(dn)"], half, "rise")
    if up.size != offsets.size or dn.size != offsets.size:
        raise spicerun.SimulationError(f"dn_first: {up.size} UP and {dn.size} DN pulses for {offsets.size} periods")
    leads = pulses.follow(dn, up)
    if np.any(np.abs(leads - DN_FIRST_LEADS) > 0.1e-9):
        raise spicerun.SimulationError("dn_first: DN does not lead UP by the set times")
    errors = pumpmeasure.error_at(time, table["v(xcp.dmp)"], table["v(vctrl)"], up)
    for lead, error in zip(DN_FIRST_LEADS, errors):
        print(f"note: DN first by {lead * 1e9:g} ns: DMP - VCTRL {error * 1e3:+.2f} mV as UP rises", file=sys.stderr)
    return pumpmeasure.worst_magnitude(errors)


def trim_deck(point, place):
    """Operating points of bias and pump alone: Icp at the codes that set one bit each, at code 31 as a check,
    and at both ends of the VCTRL window with 50 mV margin at TRIM = 16."""
    vdd = point.vdd
    steer = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    lines = [f"* pump current at {point.name}", spicerun.includes(point, place, ["cp", "bias"]),
             OPTIONS, "vdd VDD 0 {vdd}", BIAS,
             "vup UP 0 0", "vupb UPB 0 {vdd}", "vdn DN 0 0", "vdnb DNB 0 {vdd}",
             *(f"vtrim{bit} TRIM{bit} 0 0" for bit in (4, 3, 2, 1, 0)),
             "vctrl VCTRL 0 {vdd/2}",
             "xcp UP UPB DN DNB 0 0 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD 0 cp",
             ".control"]
    for side, levels in steer.items():
        lines += [f"alter {name} dc={level:g}" for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
        for code in MEASURED_CODES:
            lines += [f"alter vtrim{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0)]
            lines += ["op", "let icp = abs(i(vctrl))", f"echo icp_{side}_{code} = $&icp"]

    lines += [f"alter vtrim{bit} dc={vdd * ((TRIM >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0)]
    low, high = 0.32 * vdd - 0.05, 0.68 * vdd + 0.05
    for side, levels in steer.items():
        lines += [f"alter {name} dc={level:g}" for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
        lines += [f"dc vctrl {low:.6f} {high:.6f} {(high - low) / 2:.6f}", "let icp = abs(i(vctrl))"]
        for index, name in enumerate(("low", "mid", "high")):
            lines += [f"let point = icp[{index}]", f"echo window_{side}_{name} = $&point"]
    lines += ["echo run_complete", ".endc", ".end"]
    return "\n".join(lines)


def trim_figures(point, place):
    """Icp at TRIM = 16, the largest step between codes and the droop of either side at the window ends.
    Every code is built from the single-bit currents, since the units add, and code 31 must agree within 1%."""
    folder = place / "trim"
    folder.mkdir(exist_ok=True)
    log = spicerun.run(trim_deck(point, folder), folder, "trim")
    currents = {}
    for side in ("up", "dn"):
        found = {code: spicerun.measured(log, f"icp_{side}_{code}") for code in MEASURED_CODES}
        weights = np.array([found[1 << bit] - found[0] for bit in range(5)])
        currents[side] = found[0] + ((np.arange(32)[:, None] >> np.arange(5)) & 1) @ weights
        if abs(currents[side][31] / found[31] - 1) > 0.01:
            raise spicerun.SimulationError(f"{side} current at code 31 is {found[31]:.4g} A, the bits add to "
                                           f"{currents[side][31]:.4g} A")
    with open(folder / "icp.csv", "w") as out:
        out.write("trim,up_ua,dn_ua\n")
        for code in range(32):
            out.write(f"{code},{currents['up'][code] * 1e6:.4f},{currents['dn'][code] * 1e6:.4f}\n")
    icp = (currents["up"] + currents["dn"]) / 2
    steps = 100 * (icp[1:] / icp[:-1] - 1)
    if np.any(steps <= 0):
        raise spicerun.SimulationError("pump current does not rise with every trim code")
    window = {(side, name): spicerun.measured(log, f"window_{side}_{name}")
              for side in ("up", "dn") for name in ("low", "mid", "high")}
    droop = max(100 * (1 - window[side, name] / window[side, "mid"]) for side in ("up", "dn") for name in ("low", "high"))
    return icp[TRIM], float(steps.max()), droop


def wide_deck(point, place, offsets, max_step=MAX_STEP):
    """The detector alone, the feedback lag stepped once a period and WIDE cleared between periods."""
    vdd = point.vdd
    rises = WIDE_START + REF_PERIOD * np.arange(offsets.size)
    stop = rises[-1] + REF_PERIOD
    clear = rises + REF_PERIOD / 2
    lines = [f"* pfd WIDE window at {point.name}", spicerun.includes(point, place, ["pfd"]), DRIVER, LOAD, OPTIONS,
             SUPPLIES,
             clock_source("ref", "REF", rises, REF_PERIOD / 2, vdd),
             clock_source("fb", "FB", rises + offsets, FB_WIDTH, vdd),
             clock_source("clr", "WCLR", np.concatenate(([WIDE_START / 2], clear)), 400e-12, vdd),
             "xpfd REF FB UP UPB DN DNB WIDE WCLR VDD 0 pfd", PFD_CLEAR,
             "xwide WIDE WIDEB VDD 0 bench_load",
             *(f"xload{name} {name} {name}L VDD 0 bench_load" for name in ("UP", "UPB", "DN", "DNB")),
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(UP) v(WIDE)",
             f"tran 1p {stop:.6e} 0 {max_step:g} uic", "wrdata waves.txt v(UP) v(WIDE)", "echo run_complete",
             ".endc", ".end"]
    return "\n".join(lines), rises, stop


def wide_flags(point, place, name, offsets):
    """UP pulse widths, and the first period in which WIDE was set."""
    folder = place / name
    folder.mkdir(exist_ok=True)
    rises, stop = transient(lambda step: wide_deck(point, folder, offsets, step), folder)
    table = spicerun.waves(folder / "waves.txt", until=stop)
    time = table["time"]
    widths = pumpmeasure.pulse_widths(time, table["v(up)"], point.vdd / 2)
    sets = edges.crossings(time, table["v(wide)"], point.vdd / 2)
    if widths.size != rises.size:
        raise spicerun.SimulationError(f"{name}: {widths.size} UP pulses for {rises.size} periods")
    flagged = np.array([edges.count_between(sets, rise, rise + REF_PERIOD / 2) > 0 for rise in rises])
    if flagged.all() or not flagged.any():
        raise spicerun.SimulationError(f"{name}: the WIDE threshold lies outside the swept pulse widths")
    first = int(np.argmax(flagged))
    if first == 0 or not flagged[first:].all():
        raise spicerun.SimulationError(f"{name}: WIDE does not switch once from clear to set as UP widens")
    return widths, first


def wide_window(point, place):
    """Shortest UP pulse that sets WIDE, midway between the longest that does not and it, from a coarse and a
    fine sweep of the feedback lag, and the reset on-time from the coarse lags that leave WIDE clear."""
    widths, first = wide_flags(point, place, "wide_coarse", WIDE_COARSE)
    on_time = pumpmeasure.reset_on_time(WIDE_COARSE[:first], widths[:first])
    fine = np.linspace(WIDE_COARSE[first - 1], WIDE_COARSE[first], WIDE_FINE + 2)
    widths, first = wide_flags(point, place, "wide_fine", fine)
    return (widths[first - 1] + widths[first]) / 2, on_time


def ring_frequency(point, place, band, vctrl):
    """Steady CK frequency of the ring with VCTRL held through the filter resistor and the top level's clock loads."""
    folder = place / f"ring_b{band}_{vctrl:.4f}"
    folder.mkdir(exist_ok=True)
    bits = " ".join("VDD" if (band >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    stop = RING_SETTLED + 2.5e-9
    blocks = ["vco", "prescaler", "bias", "retime", "outbuf"]
    lines = [f"* ring at {point.name}, band {band}", spicerun.includes(point, folder, blocks),
             LOAD, OPTIONS, "vdd VDD 0 {vdd}", BIAS,
             f"vctrl VCTRL_in 0 {vctrl:.6f}", "rctrl VCTRL_in VCTRL {3k*rscale}",
             f"xvco VCTRL {bits} VDD NBIAS CK CKB OCK VDD 0 vco", ring.clock_loads("0"),
             converter.settled(point, folder, vctrl, "xvco.xvi")]

    # a ring has no operating point to start from, and the converter's floor filter would take over 100 ns to
    # settle, so the converter is preset from its own operating point
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(CK)",
              f"tran 0.5p {stop:.6e} 0 {RING_STEP:.4g} uic", "wrdata waves.txt v(CK)", "echo run_complete", ".endc",
              ".end"]
    spicerun.run("\n".join(lines), folder, "ring")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    rises = edges.crossings(table["time"], table["v(ck)"], point.vdd / 2)
    rises = rises[rises > RING_SETTLED]
    if rises.size < 5:
        raise spicerun.SimulationError(f"the ring gave {rises.size} edges in band {band}")
    return 1 / edges.period(rises)


def ring_gain(point, place):
    """Kvco at 6 GHz: the band whose VMID frequency lies nearest 6 GHz, then two VCTRL values in it. The search
    starts from the band that the corner's typical tuning gives and takes the nominal band step."""
    vmid = point.vdd / 2
    measured = {}

    def frequency(band, vctrl=vmid):
        if (band, vctrl) not in measured:
            measured[band, vctrl] = ring_frequency(point, place, band, vctrl)
        return measured[band, vctrl]

    try:
        start = clocks.ring_setting(point.name, TARGET_HZ)[0]
    except ValueError:
        start = 8
    band = int(np.clip(round(start + np.log(TARGET_HZ / frequency(start)) / np.log(1 + BAND_STEP)), 0, 15))
    slow = frequency(band) < TARGET_HZ
    step = 1 if slow else -1
    while 0 <= band + step <= 15 and (frequency(band + step) < TARGET_HZ) == slow:
        band += step
    candidates = [candidate for candidate in (band, band + step) if 0 <= candidate <= 15]
    band = min(candidates, key=lambda candidate: abs(frequency(candidate) - TARGET_HZ))
    high, low = frequency(band, vmid + KVCO_STEP), frequency(band, vmid - KVCO_STEP)
    if high <= low:
        raise spicerun.SimulationError(f"the ring slows as VCTRL rises in band {band}")
    print(f"note: Kvco taken in band {band}", file=sys.stderr)
    return (high - low) / (2 * KVCO_STEP)


def main():
    point = spicerun.corner()
    place = spicerun.folder("pfdcp", point)
    kvco = ring_gain(point, place)
    spicerun.figure("kvco_ghz_per_v", kvco / 1e9)

    results = []
    for label, vctrl in points(point.vdd).items():
        found = static_point(point, place, vctrl, label, start_up(point, place, vctrl, label), switches=True)
        results.append(found)
        print(f"note: {label}: zero at {found['zero'] * 1e12:.2f} ps, ripple {found['ripple'] * 1e6:.2f} uV, "
              f"UP {found['up'] * 1e12:.1f} ps, DN {found['dn'] * 1e12:.1f} ps", file=sys.stderr)

    icp, step, droop = trim_figures(point, place)
    window, on_time = wide_window(point, place)
    switch_on = max(r["switch_on"] for r in results)
    print(f"note: reset on-time {on_time * 1e12:.1f} ps, VCTRL switches on {switch_on * 1e12:.1f} ps after UP or DN",
          file=sys.stderr)
    dmp_error = dn_first(point, place)

    spicerun.figure("static_phase_ps", abs(pumpmeasure.worst_magnitude([r["zero"] for r in results])) * 1e12)
    spicerun.figure("spur_dbc", max(pumpmeasure.spur_dbc(r["ripple"], kvco, 1 / REF_PERIOD) for r in results))
    spicerun.figure("pulse_ps", min(min(r["up"], r["dn"]) for r in results) * 1e12)
    spicerun.figure("power_uw", max(r["power"] for r in results) * 1e6)
    spicerun.figure("icp_ua", icp * 1e6)
    spicerun.figure("trim_step_pct", step)
    spicerun.figure("window_droop_pct", droop)
    spicerun.figure("wide_window_ps", window * 1e12)
    spicerun.figure("reset_on_ps", on_time * 1e12)
    spicerun.figure("dead_zone_margin_ps", (on_time - switch_on) * 1e12)
    spicerun.figure("dn_first_dmp_mv", abs(dmp_error) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
