"""Closed loop at N = 24: find the band and VCTRL for 6 GHz on transistors, trim the pump as the logic would,
preset them, and run the loop. By default the settling run has a behavioural ring and divider fitted to the
transistor ring at the corner, a second run, all transistors, starts near lock and shows the count and the sign of
the correction, and the real-number model's step response is compared with the settling run. With --full one run
of the whole transistor loop settles from the start error."""

import argparse
import concurrent.futures
import dataclasses
import re
import sys
from time import monotonic

import numpy as np

import clocks
import converter
import edges
import modelsim
import pfdcp
import pumpmeasure
import ring
import spicerun
import stepmodel

sys.path.insert(0, str(spicerun.ROOT / "model"))
import budget  # noqa: E402

REF_PERIOD = 4e-9
RATIO = 24
TARGET_HZ = RATIO / REF_PERIOD
START_ERROR = 150e-12
LOCK_ERROR = 30e-12
LOCK_TOLERANCE = 20e-12
SETTLE_CYCLES = 60
LOCK_CYCLES = 10
POWER_LOCK_CYCLES = 8
RING_STOP = 10.5e-9
BAND_STEP = 1.074
GAIN_GUESS = 1.2
POWER_CYCLES = 20
RELEASE_CYCLE = 3

# The V-I converter's floor filter takes over 100 ns to settle from power-up, so every deck with the transistor ring
# presets the converter's filter and amplifier nodes from its own operating point at the deck's VCTRL. The rest of
# the ring starts within a few nanoseconds; FDIV edges before 8 ns, one during the supply ramp included, are not used.
STARTED = 8e-9
# The open-loop run stops this long after STARTED, which has held the first FDIV edge at every corner (8.05 to
# 8.13 ns), and runs again to STARTED plus 1.25 reference periods when it has not. Both decks agree up to the
# shorter stop, so the edge is the same.
OPEN_SPAN = 1.5e-9
# the lock run stops this long after its last reference edge, which leaves the last FDIV edge and the power window
LOCK_TAIL = 0.5e-9

# behavioural settling run: FB edges at FB_FIRST + k REF_PERIOD, pump released two cycles later. The first edges
# wait for the bias block to start, as in the pfdcp bench, because detector edges before that stop the time step
# ("timestep too small").
FB_FIRST = 24e-9
SETTLE_RELEASE = FB_FIRST + 2.5 * REF_PERIOD
# with the pump trimmed the error undershoots by 30 to 36 ps and is back within 20 ps after about 50 cycles at ff
# and 67 at ss, where it returns at the rate of the filter zero, R C1 (207 ns or 52 reference periods). The run
# lasts two R C1 and at least 96 cycles, which leaves about 30 locked cycles at each corner in about 30 minutes.
FILTER_R = 3e3
FILTER_C1 = 48e-12
SETTLE_ZERO_SPANS = 2.0
SETTLE_CYCLES_LEAST = 96
# the detector's reset on-time for the model, from the settling run's last cycles in lock
ON_TIME_CYCLES = 16
# Model parameters in the step run's path that no bench run here measures, each with the change that the
# comparison is repeated with: the parasitic on VCTRL by half either way, and the detector's clock-to-Q and the
# divider's delays doubled. The rest of the typical file (comparators, force, start-up, prescaler reach, output
# path) lies outside the step run's path.
LEFT_TYPICAL = (("LPF_CPAR_PF", (0.5, 1.5)), ("PFD_CLK_Q_PS", (2.0,)), ("PSC_FP_DELAY_PS", (2.0,)),
                ("SWC_FDIV_DELAY_PS", (2.0,)))
# the sine-driven FB crosses about 27 ps later than a PWL edge through the same driver, so the reference source is
# set this far ahead of FB for a start error of about 150 ps
SETTLE_OFFSET = 125e-12
# trap stops soon after the first FB edge at any step above a few picoseconds ("timestep too small"), so this
# run takes gear at 10 ps, which passes at tt and costs a third of trap at 3.3 ps. At ff gear stopped the same way
# at 10 ps, and at tt at 25 ps, so a run that stops is repeated at the next smaller step.
SETTLE_STEPS = (10e-12, 5e-12, 2.5e-12)
SETTLE_METHOD = "gear"
# Between detector edges the settling deck is quiet, so its first try takes SETTLE_QUIET_STEP there and holds the
# step small only near the edges, through breakpoints a grid spacing apart from SETTLE_BEFORE ahead of each REF edge
# and nominal FB edge to SETTLE_AFTER behind it, set by a zero-volt PWL source. ngspice restarts at a tenth of the gap
# after each breakpoint and at most doubles each step, so a 25 ps grid holds the step near the edges to about 10 ps.
# At ff that try stalls on a REF edge at 39.9 ns and the run is repeated at SETTLE_STEPS throughout. A second try on
# a 12.5 ps grid carried ff but moved its model agreement by 0.8 points, so it is left out.
SETTLE_QUIET_STEP = 50e-12
SETTLE_GRIDS = (25e-12,)
SETTLE_BEFORE = 150e-12
SETTLE_AFTER = 150e-12
SETTLE_TRIES = (*((SETTLE_QUIET_STEP, grid) for grid in SETTLE_GRIDS), *((step, None) for step in SETTLE_STEPS))

# pump trim as the logic chooses it, from its whole-edge counts at the V1 and V2 taps of the band
TRIM_UNITS = 24
TRIM_MID = 16
TRIM_TAPS = (budget.TAP_V1, budget.TAP_V2)

# 50 steps a ring cycle at the target; at 2 ps the whole-transistor loop took twice as long for the same edges
LONGEST_STEP = 1 / TARGET_HZ / 50
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "prescaler", "swallow", "retime", "outbuf")
STAND_INS = {"prescaler": "divider", "swallow": "divider", "retime": "output", "outbuf": "output"}

# XSPICE stand-ins slow every transistor in the deck by an order of magnitude, so decks with stand-ins take
# series-resistor drivers instead of inverters
RC_DRIVER = """
.subckt bench_driver IN OUT VDD VSS
rout IN OUT 1k
cout OUT VSS 5f
.ends bench_driver
"""
DRIVER = spicerun.bench_driver()


# the IP has no unique operating point (dynamic latches, flops without reset), so every run starts from zero with
# the supplies ramping
SUPPLIES = """
vdd VDD 0 pwl(0 0 200p {vdd})
vbench VDDB 0 pwl(0 0 200p {vdd})
"""


@dataclasses.dataclass
class Setup:
    band: int
    vctrl: float
    ref_delay: float = 0.0
    extra_pulse: float = None
    release: float = 0.0
    dump: bool = False
    tuning: list = dataclasses.field(default_factory=list)
    trim: int = None


def files(behavioural):
    """The block files of the loop: transistors, or stand-ins from dev/behavioural for the named blocks."""
    chosen = []
    for block in BLOCKS:
        path = f"dev/behavioural/{STAND_INS.get(block, block)}.sp" if block in behavioural else f"blocks/{block}.sp"
        if path not in chosen:
            chosen.append(path)
    return [*chosen, "blocks/fwdclk.sp"]


def bits(value, width):
    if value is None or not 0 <= value < 2 ** width:
        raise ValueError(f"{value} is no {width}-bit code")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_codes(codes, vdd):
    """Codes that stay put during a run come from DC sources through 1 kOhm, a real source impedance that costs no
    transistors in the deck."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v{name.lower()} {name}_in 0 pwl(0 0 200p {vdd if level else 0})")
        lines.append(f"r{name.lower()} {name}_in {name} 1k")
    return lines


def reference_pulses(setup, stop):
    """Start and width of every reference pulse, the extra one included, in order."""
    pulses = [(setup.ref_delay + k * REF_PERIOD, REF_PERIOD / 2) for k in range(int(stop / REF_PERIOD) + 2)]
    if setup.extra_pulse is not None:
        pulses.append((setup.extra_pulse, REF_PERIOD / 8))
    return sorted(pulses)


def reference_wave(setup, stop, vdd, edge=20e-12):
    """PWL points of the reference. An extra narrow pulse before the first paired edges sets the detector's state,
    because a feedback edge caught before any reference edge would make it pair each reference edge with the
    feedback edge before it, a whole period away."""
    points = []
    for start, width in reference_pulses(setup, stop):
        if start < 0 or (points and start <= points[-1][0]):
            raise ValueError(f"reference pulse at {start:.4e} s overlaps the one before")
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(point, place, blocks, setup, stop, record=()):
    """One deck of the whole IP with static codes through bench drivers on their own supply."""
    vdd = point.vdd
    codes = {"EN": 1, "NB2": 1, "NB1": 1, "NB0": 0, "NA1": 0, "NA0": 0, "FORCE": 0, "SEL1": 0, "SEL0": 0,
             "WCLR": 0, "OUTEN": 1, "BYPASS": 0}
    codes |= dict(zip(("BAND3", "BAND2", "BAND1", "BAND0"), bits(setup.band, 4)))
    codes |= dict(zip(("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"), bits(setup.trim, 5)))
    lines = [f"* fwdclk loop at {point.name}", spicerun.includes(point, place)]
    lines += [f'.include "{spicerun.ROOT / path}"' for path in blocks]
    lines += [RC_DRIVER if any("dev/behavioural" in path for path in blocks) else DRIVER]
    lines += [SUPPLIES]

    lines += static_codes(codes, vdd)

    lines += dump_and_reference(setup, stop, vdd)

    lines.append("xip REF EN BAND3 BAND2 BAND1 BAND0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB2 NB1 NB0 NA1 NA0 FORCE SEL1 SEL0 DUMP "
                 "WCLR OUTEN BYPASS CLK_OUT FDIV FP WIDE HOLDUP HOLDDN VCTRL VDD 0 fwdclk")
    lines.append("cload CLK_OUT 0 20f")
    lines.append(f".ic v(VCTRL)={setup.vctrl:.6f} v(xip.VZ)={setup.vctrl:.6f}")
    if "blocks/vco.sp" in blocks:
        lines.append(converter.settled(point, place, setup.vctrl, "xip.xvco.xvi"))
    lines += control(("REF", "FDIV", "xip.CK", "VCTRL", *record), stop)
    return "\n".join(lines)


def dump_and_reference(setup, stop, vdd):
    """DUMP held until the release (or throughout), and the reference, each through its pad driver."""
    if setup.dump:
        dump = f"vdump DUMP_in 0 {vdd}"
    else:
        dump = f"vdump DUMP_in 0 pwl(0 {vdd} {setup.release:.6e} {vdd} {setup.release + 20e-12:.6e} 0)"
    return [dump, "xdump DUMP_in DUMP VDDB 0 bench_driver", f"vref REF_in 0 pwl({reference_wave(setup, stop, vdd)})",
            "xref REF_in REF VDDB 0 bench_driver"]


def control(nodes, stop, step=LONGEST_STEP, method="trap"):
    saved = " ".join(f"v({name})" for name in nodes)
    return [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"save {saved} i(vdd)",
        f"tran 0.5p {stop:.6e} 0 {step:.3e} uic",
        f"wrdata waves.txt {saved} i(vdd)",
        "echo run_complete",
        ".endc",
        f".option method={method}",
        ".end",
    ]


def ring_deck(point, place, blocks, band, vctrl):
    """The ring with the top level's clock loads, VCTRL held by a source."""
    vdd = point.vdd
    lines = [f"* fwdclk ring at {point.name}", spicerun.includes(point, place)]
    lines += [f'.include "{spicerun.ROOT / path}"' for path in blocks if "fwdclk" not in path]
    lines += [RC_DRIVER if any("dev/behavioural" in path for path in blocks) else DRIVER, SUPPLIES]
    codes = {"EN": 1, "CLR": 0} | dict(zip(("BAND3", "BAND2", "BAND1", "BAND0"), bits(band, 4)))
    lines += static_codes(codes, vdd)
    lines += [f"vctrl VCTRL 0 {vctrl:.6f}", "xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN 0 CK CKB OCK VDD 0 vco",
              ring.clock_loads("CLR")]
    if "blocks/vco.sp" in blocks:
        lines.append(converter.settled(point, place, vctrl, "xvco.xvi"))
    lines += control(("CK",), RING_STOP)
    return "\n".join(lines)


def ring_frequency(point, place, blocks, band, vctrl):
    """Steady CK frequency of the ring with its real loads, VCTRL held by a source."""
    folder = place / f"ring_b{band}_v{vctrl:.4f}"
    folder.mkdir(exist_ok=True)
    spicerun.run(ring_deck(point, folder, blocks, band, vctrl), folder, "ring")
    table = spicerun.waves(folder / "waves.txt", until=RING_STOP)
    rises = edges.crossings(table["time"], table["v(ck)"], point.vdd / 2)
    rises = rises[rises > STARTED]
    if rises.size < 5:
        raise spicerun.SimulationError(f"the ring gave {rises.size} edges in band {band} at {vctrl:.3f} V")
    return 1 / edges.period(rises)


def find_setup(point, place, blocks, log):
    """The band whose VMID frequency lies within half a band step of 6 GHz, then VCTRL for 6 GHz by the secant rule.
    Every frequency measured in that band is kept for the behavioural ring."""
    vmid, low, high = 0.5 * point.vdd, 0.32 * point.vdd, 0.68 * point.vdd
    try:
        band = clocks.ring_setting(point.name, TARGET_HZ)[0]
    except ValueError:
        band = 8
    tried = {}
    for _ in range(5):
        tried[band] = ring_frequency(point, place, blocks, band, vmid)
        step = int(np.clip(np.round(np.log(TARGET_HZ / tried[band]) / np.log(BAND_STEP)), -15, 15))
        following = int(np.clip(band + step, 0, 15))
        if following == band or following in tried:
            break
        band = following
    band = min(tried, key=lambda one: abs(np.log(tried[one] / TARGET_HZ)))
    guess = vmid + float(np.clip(np.log(TARGET_HZ / tried[band]) / GAIN_GUESS, -0.1, 0.1))
    guess = guess if abs(guess - vmid) > 0.005 else vmid + 0.02
    points = [(vmid, tried[band]), (guess, ring_frequency(point, place, blocks, band, guess))]
    for _ in range(4):
        if abs(points[-1][1] / TARGET_HZ - 1) < 2e-4:
            break
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise spicerun.SimulationError(f"the ring does not tune in band {band}")
        vnext = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), low, high))
        points.append((vnext, ring_frequency(point, place, blocks, band, vnext)))
    vctrl, frequency = points[-1]
    log.write(f"bands at VMID (GHz): { {key: round(value / 1e9, 4) for key, value in sorted(tried.items())} }\n")
    log.write(f"band {band}, VCTRL {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz\n")
    if abs(frequency / TARGET_HZ - 1) > 2e-3:
        raise spicerun.SimulationError(f"no VCTRL in the window gives 6 GHz in band {band}")
    return Setup(band, vctrl, tuning=points)


def trim_code(low_hz, high_hz, ratio=RATIO):
    """The pump code the logic takes from the ring at the V1 and V2 taps, by the loop budget's rule on whole FP-edge
    counts. A ring that does not speed up from V1 to V2 is refused rather than trimmed to the end code."""
    low_hz, high_hz = float(low_hz), float(high_hz)
    if not (np.isfinite(low_hz) and np.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise edges.MeasureError(f"no trim from ring frequencies {low_hz:.4g} and {high_hz:.4g} Hz")
    try:
        return budget.trim_code_frequencies(low_hz, high_hz, ratio, 1 / REF_PERIOD)
    except budget.BudgetError as error:
        raise edges.MeasureError(str(error)) from None


def choose_trim(point, place, blocks, setup, log):
    """The ring at the V1 and V2 taps of the chosen band, both runs at once, and the trim the logic would pick."""
    taps = [fraction * point.vdd for fraction in TRIM_TAPS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda vctrl: ring_frequency(point, place, blocks, setup.band, vctrl), taps)
    code = trim_code(low, high)
    ratio = (TRIM_UNITS + code) / (TRIM_UNITS + TRIM_MID)
    log.write(f"V1 {taps[0]:.4f} V gives {low / 1e9:.4f} GHz, V2 {taps[1]:.4f} V gives {high / 1e9:.4f} GHz\n")
    print(f"note: trim code {code} from {low / 1e9:.4f} GHz at V1 and {high / 1e9:.4f} GHz at V2 in band "
          f"{setup.band}, Icp {ratio:.3f} of mid code", flush=True)
    return dataclasses.replace(setup, trim=code)


def tuning_fit(points):
    """Ring frequency against VCTRL through the measured points: a parabola from three points on, else a line."""
    controls = np.array([control for control, _ in points], dtype=float)
    frequencies = np.array([frequency for _, frequency in points], dtype=float)
    distinct = np.unique(np.round(controls, 6)).size
    if distinct < 2 or not np.all(np.isfinite(frequencies)):
        raise edges.MeasureError("a tuning curve needs two distinct VCTRL points")
    return np.polyfit(controls, frequencies, min(2, distinct - 1))


def place_reference(point, place, blocks, setup, error, log):
    """Open-loop run with the pump dumped, long enough for the first FDIV edge once the ring has started: the
    reference delay that gives the wanted phase error, and a narrow reference pulse half a period before it that
    clears whatever the detector caught while the ring started."""
    folder = place / "open"
    folder.mkdir(exist_ok=True)
    level = point.vdd / 2
    for stop in (STARTED + OPEN_SPAN, STARTED + 1.25 * REF_PERIOD):
        spicerun.run(deck(point, folder, blocks, dataclasses.replace(setup, dump=True), stop), folder, "open")
        table = spicerun.waves(folder / "waves.txt", until=stop)
        feedback = edges.crossings(table["time"], table["v(fdiv)"], level)
        reference = edges.crossings(table["time"], table["v(ref)"], level)
        feedback, reference = feedback[feedback > STARTED], reference[reference > STARTED]
        if feedback.size and reference.size:
            break
    if feedback.size < 1 or reference.size < 1:
        raise spicerun.SimulationError("no FDIV or REF edge after power-up in the open-loop run")
    # the reference source starts its pulses at whole periods here, so the rest is its latency to the crossing
    latency = reference[0] - np.ceil(STARTED / REF_PERIOD) * REF_PERIOD
    delay = feedback[0] - error - latency
    log.write(f"first FDIV edge {feedback[0] * 1e9:.4f} ns, reference latency {latency * 1e12:.1f} ps\n")
    return dataclasses.replace(setup, ref_delay=delay, extra_pulse=feedback[0] - REF_PERIOD / 2)


def phase_record(point, folder, table, release, feedback_node):
    """Reference edges after the release, feedback edges and the phase error at each reference edge, also written
    to phase_error.txt."""
    time, level = table["time"], point.vdd / 2
    reference = edges.crossings(time, table["v(ref)"], level)
    feedback = edges.crossings(time, table[f"v({feedback_node})"], level)
    reference = reference[reference > release]
    times, error = edges.phase_errors(reference, feedback)
    np.savetxt(folder / "phase_error.txt", np.column_stack((times, error)), header="reference_edge_s phase_error_s")
    return reference, feedback, times, error


def transistor_errors(point, folder, table, release):
    """Reference edges after the release, phase errors, feedback and CK edges of a transistor run."""
    reference, feedback, times, error = phase_record(point, folder, table, release, "fdiv")
    clock = edges.crossings(table["time"], table["v(xip.ck)"], point.vdd / 2)
    return reference, feedback, clock, times, error


def supply_power(point, table, since):
    time = table["time"]
    window = time >= since
    if np.count_nonzero(window) < 2:
        raise edges.MeasureError("no samples in the power window")
    current = np.trapezoid(table["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    return -current * point.vdd


def lock_run(point, place, blocks, setup, log):
    """All transistors, started LOCK_ERROR from lock: the count in every FDIV period, how much of the error is gone
    after LOCK_CYCLES, the reference edges and phase errors, and the supply power in lock."""
    folder = place / "lock"
    folder.mkdir(exist_ok=True)
    release = setup.ref_delay + 0.5 * REF_PERIOD
    stop = setup.ref_delay + LOCK_CYCLES * REF_PERIOD + LOCK_TAIL
    spicerun.run(deck(point, folder, blocks, dataclasses.replace(setup, release=release), stop), folder, "lock")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    reference, feedback, clock, times, error = transistor_errors(point, folder, table, release)
    if times.size < LOCK_CYCLES - 1:
        raise spicerun.SimulationError(f"{times.size} reference cycles with a feedback edge after the release")
    counted = feedback[(feedback > release - REF_PERIOD) & (feedback < stop)]
    counts = edges.clock_counts(counted, clock)
    log.write(f"lock run: phase error by cycle (ps) {np.round(error * 1e12, 1).tolist()}, CK edges per FDIV period "
              f"{counts}\n")
    power = supply_power(point, table, reference[-POWER_LOCK_CYCLES - 1])
    return sum(count != RATIO for count in counts), edges.correction_pct(error), times, error, power


def settle_cycles(point):
    """Reference cycles of the settling run after the release, from the filter zero at the corner."""
    zero = FILTER_R * point.rscale * FILTER_C1 * point.cscale
    if not zero > 0:
        raise edges.MeasureError(f"no filter zero from rscale {point.rscale} and cscale {point.cscale}")
    return max(SETTLE_CYCLES_LEAST, int(np.ceil(SETTLE_ZERO_SPANS * zero / REF_PERIOD)))


def reference_edges(setup, stop):
    """Start times of the reference's rising and falling ramps up to stop, in order."""
    found = sorted(time for start, width in reference_pulses(setup, stop) for time in (start, start + width))
    return np.array([time for time in found if 0 <= time < stop])


def step_grid(centres, stop, spacing, before=SETTLE_BEFORE, after=SETTLE_AFTER):
    """Breakpoint times spacing apart from before ahead of each centre to after behind it, inside (0, stop). Windows
    less than a spacing apart are merged, so that no two times lie closer than a spacing."""
    if not (spacing > 0 and before >= 0 and after >= 0 and stop > 0):
        raise ValueError("the step grid needs a positive spacing and stop and no negative window")
    windows = sorted((centre - before, centre + after) for centre in np.asarray(centres, dtype=float))
    merged = []
    for start, end in windows:
        if merged and start <= merged[-1][1] + spacing:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    times = []
    for start, end in merged:
        count = int(np.floor((end - start) / spacing + 1e-9))
        times += [start + index * spacing for index in range(count + 1)]
    return np.array([time for time in times if 0 < time < stop])


def settle_grid(setup, stop, spacing):
    """The PWL source whose breakpoints hold the settling run's step near the REF and FB edges."""
    fb = FB_FIRST + REF_PERIOD * np.arange(int(np.ceil((stop - FB_FIRST) / REF_PERIOD)) + 1)
    times = step_grid(np.concatenate([reference_edges(setup, stop), fb, fb + REF_PERIOD / 2]), stop, spacing)
    return ["vgrid GRID 0 pwl(0 0 " + " ".join(f"{time:.6e} 0" for time in times) + ")", "rgrid GRID 0 1k"]


def settle_deck(point, place, setup, stop, step, grid=None):
    """Bias, detector, pump and filter on transistors; the ring and divider as one phase integrator fitted to the
    transistor ring, whose FB edges come at FB_FIRST + k REF_PERIOD while VCTRL gives 6 GHz. With a grid spacing,
    step is the quiet step and the grid holds the step near the edges."""
    vdd = point.vdd
    fit = tuning_fit(setup.tuning)
    frequency = " + ".join(f"({coefficient:.9e})*pow(V(VCTRL), {power})"
                           for power, coefficient in zip(range(len(fit) - 1, -1, -1), fit))
    codes = {"EN": 1, "FORCE": 0, "SEL1": 0, "SEL0": 0, "WCLR": 0}
    codes |= dict(zip(("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"), bits(setup.trim, 5)))
    lines = [f"* fwdclk settling run at {point.name}, behavioural ring and divider", spicerun.includes(point, place)]
    lines += [f'.include "{spicerun.ROOT / "blocks" / block}.sp"' for block in ("bias", "pfd", "cp", "lpf")]
    # as in the pfdcp bench: a shunt for the stacks and a charge tolerance that suits node charges near 1e-17 C
    lines += [".option rshunt=1e10 chgtol=1e-16", DRIVER, SUPPLIES]
    lines += static_codes(codes, vdd)
    lines += dump_and_reference(dataclasses.replace(setup, dump=False), stop, vdd)
    lines += [
        "xbias EN NBIAS PBIAS VDD 0 bias",
        "xpfd REF FB UP UPB DN DNB WIDE WCLR VDD 0 pfd",
        "xcp UP UPB DN DNB HOLDUP HOLDDN DUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD 0 cp",
        "xlpf VCTRL VZ FORCE SEL1 SEL0 HOLDUP HOLDDN NBIAS VDD 0 lpf",
        "* the ring's own V-I converter loads VCTRL",
        "xvi VCTRL EN PB NB VDD 0 vco_vi",
        "* FDIV phase lead in cycles, integrated from the fitted ring frequency",
        f"bphase 0 LEAD I = 1e-9*({frequency} - {TARGET_HZ:.6e})/{RATIO}",
        "cphase LEAD 0 1n",
        "rphase LEAD 0 1e15",
        "* a sine held low until a quarter period before its first rise; the driver squares it, since a B-source",
        "* edge at the detector stops the time step",
        f"bfeedback FB_in 0 V = {vdd / 4:.6g}*(1 + sin(6.283185307179586*(time*{1 / REF_PERIOD:.6e} + V(LEAD) - "
        f"{FB_FIRST / REF_PERIOD:.6g})))*(1 + tanh((time - {FB_FIRST - REF_PERIOD / 4:.6e})/50e-12))",
        "xfb FB_in FB VDDB 0 bench_driver",
        f".ic v(VCTRL)={setup.vctrl:.6f} v(VZ)={setup.vctrl:.6f} v(LEAD)=0",
    ]
    if grid:
        lines += settle_grid(setup, stop, grid)
    lines += control(("REF", "FB", "VCTRL", "UP", "DN"), stop, step, SETTLE_METHOD)
    return "\n".join(lines)


def settle_run(point, place, setup, log):
    """The settling run with the behavioural ring and divider: locked cycles, reference edges and phase errors."""
    folder = place / "settle"
    folder.mkdir(exist_ok=True)
    setup = dataclasses.replace(setup, ref_delay=FB_FIRST - SETTLE_OFFSET, release=SETTLE_RELEASE,
                                extra_pulse=FB_FIRST - SETTLE_OFFSET + 0.55 * REF_PERIOD)
    cycles = settle_cycles(point)
    stop = SETTLE_RELEASE + cycles * REF_PERIOD
    began = monotonic()
    for number, (step, grid) in enumerate(SETTLE_TRIES):
        try:
            spicerun.run(settle_deck(point, folder, setup, stop, step, grid), folder, "settle")
            break
        except spicerun.SimulationError as error:
            stalled = "timestep too small" in (folder / "settle.log").read_text(errors="replace").lower()
            if not stalled or number == len(SETTLE_TRIES) - 1:
                raise
            kind = f"quiet step on a {grid * 1e12:g} ps grid" if grid else "step throughout"
            log.write(f"settling run stopped at a {step * 1e12:g} ps {kind}: {error}\n")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    log.write(f"settling run: {table['time'].size} time points\n")
    reference, feedback, times, error = phase_record(point, folder, table, SETTLE_RELEASE, "fb")
    log.write(f"settling run: {cycles} cycles in {(monotonic() - began) / 60:.1f} min\n")
    if times.size < cycles - 2:
        raise spicerun.SimulationError(f"{times.size} reference cycles with a feedback edge after the release")
    log.write(f"settling run: phase error by cycle (ps) {np.round(error * 1e12, 1).tolist()}\n")
    on_time = pumpmeasure.locked_on_time(table["time"], table["v(up)"], table["v(dn)"], point.vdd / 2,
                                         reference[-ON_TIME_CYCLES - 1:-1], REF_PERIOD)
    log.write(f"settling run: reset on-time {on_time * 1e12:.1f} ps over its last {ON_TIME_CYCLES} cycles\n")
    # the behavioural divider counts exactly RATIO ring cycles by construction, so only the phase is judged
    return edges.locked_cycles(reference, feedback, None, RATIO, LOCK_TOLERANCE), times, error, on_time


def pump_deck(point, place, setup):
    """Operating points of bias and pump at the preset trim, UP and then DN steered onto VCTRL held at lock."""
    vdd = point.vdd
    steer = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    trim = [f"vtrim{bit} TRIM{bit} 0 {vdd * level:g}" for bit, level in zip((4, 3, 2, 1, 0), bits(setup.trim, 5))]
    lines = [f"* pump current at {point.name}", spicerun.includes(point, place, ["cp", "bias"]),
             ".option rshunt=1e10", "vdd VDD 0 {vdd}", "xbias VDD NBIAS PBIAS VDD 0 bias",
             "vup UP 0 0", "vupb UPB 0 {vdd}", "vdn DN 0 0", "vdnb DNB 0 {vdd}", *trim,
             f"vctrl VCTRL 0 {setup.vctrl:.6f}",
             "xcp UP UPB DN DNB 0 0 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD 0 cp", ".control"]
    for side, levels in steer.items():
        lines += [f"alter {name} dc={level:g}" for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
        lines += ["op", "let icp = i(vctrl)", f"echo icp_{side} = $&icp"]
    lines += ["echo run_complete", ".endc", ".end"]
    return "\n".join(lines)


def pump_current(point, place, setup):
    """UP and DN currents of the pump at the preset trim and the lock VCTRL, each in amperes."""
    folder = place / "pump"
    folder.mkdir(exist_ok=True)
    text = spicerun.run(pump_deck(point, folder, setup), folder, "pump")
    # current into the source's plus node reads positive, so UP charging VCTRL does and DN does not
    up, down = spicerun.measured(text, "icp_up"), -spicerun.measured(text, "icp_dn")
    if not (up > 0 and down > 0):
        raise spicerun.SimulationError(f"pump currents {up:.4g} A up and {down:.4g} A down have the wrong sign")
    return up, down


def pump_gain(point, place, setup):
    """UP and DN currents at the preset trim and the lock VCTRL, the charge slope near alignment over their mean and
    the span of lag it holds for (pfdcp.charge_slope)."""
    up, down = pump_current(point, place, setup)
    current = (up + down) / 2
    folder = place / "slope"
    folder.mkdir(exist_ok=True)
    slope, span = pfdcp.charge_slope(point, folder, setup.trim, setup.vctrl, current)
    return up, down, slope / current, span


def model_error_pct(model, transistor, start):
    """Largest difference of two phase-error sequences, cycle by cycle, in percent of the start error."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.size < 2 or model.shape != transistor.shape:
        raise edges.MeasureError(f"phase errors of {model.shape} and {transistor.shape} cycles do not pair up")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and np.isfinite(start) and start != 0):
        raise edges.MeasureError("a phase error or the start error is missing or not finite")
    return float(100 * np.max(np.abs(model - transistor)) / abs(start))


def typical_value(text, name):
    found = re.findall(rf"localparam\s+real\s+{re.escape(name)}\s*=\s*([^;]+);", text)
    if len(found) != 1:
        raise stepmodel.ModelError(f"parameter {name} is not in the parameter file exactly once")
    return float(found[0])


def model_comparison(point, place, setup, runs, on_time, pump, log):
    """The model's response to the start error of each transistor run in runs (name to reference edges and phase
    errors), from this bench's own pump currents and small-signal gain, tuning fit and reset on-time at the
    corner, against that run cycle by cycle. The comparison with the settling run is repeated with each
    parameter left typical moved as LEFT_TYPICAL says, and the results are printed beside the figure."""
    for name, (times, _) in runs.items():
        if times.size < 2 or np.any(np.abs(np.diff(times) - REF_PERIOD) > REF_PERIOD / 4):
            raise edges.MeasureError(f"the {name} run skips reference cycles, so it cannot be paired with the model")
    up, down, gain, span = pump
    if not stepmodel.PARAMETERS.exists():
        raise stepmodel.ModelError(f"missing file {stepmodel.PARAMETERS}")
    text = stepmodel.parameters(stepmodel.PARAMETERS.read_text(), point, setup.trim, up, down, setup.band,
                                tuning_fit(setup.tuning), gain, span)
    text = text.replace("are the loop bench's own; every other value", "and the reset on-time are the loop bench's "
                        "own; every other value")
    text = stepmodel.set_parameter(text, "PFD_RESET_PS", on_time * 1e12)

    def compared(folder, changed, error):
        began = monotonic()
        model = stepmodel.step_response(place / folder, changed, setup.band, setup.trim, setup.vctrl, error[0],
                                        error.size)
        log.write(f"model step run {folder} in {(monotonic() - began) / 60:.1f} min: phase error by cycle (ps) "
                  f"{np.round(model * 1e12, 1).tolist()}\n")
        return model_error_pct(model, error, error[0])

    results = {name: compared("model" if name == "settling" else f"model_{name}", text, error)
               for name, (_, error) in runs.items()}
    moved = []
    error = runs["settling"][1]
    for name, factors in LEFT_TYPICAL:
        typical = typical_value(text, name)
        for factor in factors:
            found = compared(f"model_{name.lower()}_{factor:g}", stepmodel.set_parameter(text, name, typical * factor),
                             error)
            moved.append(f"{name} x{factor:g} {found:.2f}%")
    print(f"note: model step runs with Icp {up * 1e6:.2f} uA up and {down * 1e6:.2f} uA down at trim {setup.trim}, "
          f"{gain:.3f} times that near alignment for {span * 1e12:.1f} ps of lag, band {setup.band} fitted to this "
          f"bench's ring runs, the corner's passive scales and the settling run's reset on-time "
          f"{on_time * 1e12:.1f} ps; left typical: " + ", ".join(name for name, _ in LEFT_TYPICAL)
          + f"; against the settling run {results['settling']:.2f}%, which moves to " + ", ".join(moved)
          + " with them; " + ", ".join(f"against the {name} run {value:.2f}%" for name, value in results.items()
                                        if name != "settling"), flush=True)
    return results


def full_run(point, place, blocks, setup, log):
    """The whole transistor loop from the start error; returns (locked cycles, initial phase error, power)."""
    folder = place / "closed"
    folder.mkdir(exist_ok=True)
    release = setup.ref_delay + RELEASE_CYCLE * REF_PERIOD + REF_PERIOD / 2
    stop = release + SETTLE_CYCLES * REF_PERIOD
    spicerun.run(deck(point, folder, blocks, dataclasses.replace(setup, release=release), stop), folder, "closed")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    reference, feedback, clock, times, error = transistor_errors(point, folder, table, release)
    if times.size < POWER_CYCLES + 2:
        raise spicerun.SimulationError("too few reference cycles with a feedback edge after the release")
    log.write(f"phase error by cycle (ps): {np.round(error * 1e12, 1).tolist()}\n")
    locked = edges.locked_cycles(reference, feedback, clock, RATIO, LOCK_TOLERANCE)
    return locked, abs(error[0]), supply_power(point, table, reference[-POWER_CYCLES - 1])


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to take from dev/behavioural")
    parser.add_argument("--full", action="store_true", help="settle the whole transistor loop in one run")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(arguments)
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    point = spicerun.corner(args.corner)
    place = spicerun.folder("loop", point)
    blocks = files(behavioural)
    with open(place / "loop.log", "w", buffering=1) as log:
        began = monotonic()
        setup = find_setup(point, place, blocks, log)
        setup = choose_trim(point, place, blocks, setup, log)
        log.write(f"band, VCTRL and trim in {(monotonic() - began) / 60:.1f} min\n")
        if args.full:
            setup = place_reference(point, place, blocks, setup, START_ERROR, log)
            locked, initial, power = full_run(point, place, blocks, setup, log)
        else:
            # the two runs share nothing but the setup, so they run side by side, each in its own folder
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                settling = pool.submit(settle_run, point, place, setup, log)
                setup_lock = place_reference(point, place, blocks, setup, LOCK_ERROR, log)
                miscounts, correction, lock_times, lock_error, power = lock_run(point, place, blocks, setup_lock, log)
                log.write(f"open and lock runs done at {(monotonic() - began) / 60:.1f} min\n")
                pump = pump_gain(point, place, setup)
                log.write(f"pump gain near alignment done at {(monotonic() - began) / 60:.1f} min\n")
                locked, times, error, on_time = settling.result()
                initial = abs(error[0])
    spicerun.figure("locked_cycles", locked)
    spicerun.figure("initial_phase_ps", initial * 1e12)
    spicerun.figure("power_mw", power * 1e3)
    if not args.full:
        spicerun.figure("lock_run_miscounts", miscounts)
        spicerun.figure("lock_run_start_ps", lock_error[0] * 1e12)
        spicerun.figure("lock_run_correction_pct", correction)
        spicerun.figure("kvco_ghz_per_v", np.polyval(np.polyder(tuning_fit(setup.tuning)), setup.vctrl) / 1e9)
    spicerun.figure("band", setup.band)
    spicerun.figure("trim", setup.trim)
    spicerun.figure("vctrl_v", setup.vctrl)
    if not args.full:
        with open(place / "loop.log", "a", buffering=1) as log:
            runs = {"settling": (times, error), "lock": (lock_times, lock_error)}
            found = model_comparison(point, place, setup, runs, on_time, pump, log)
            spicerun.figure("model_error_pct", found["settling"])
            spicerun.figure("model_error_small_pct", found["lock"])
            spicerun.figure("pump_gain_ratio", pump[2], digits=4)
            log.write(f"loop bench in {(monotonic() - began) / 60:.1f} min\n")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError, modelsim.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
