#!/usr/bin/env python3
"""Random jitter of the locked clock, 1 to 125 MHz, estimated from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so no simulation gives this
figure directly, and every result here is an estimate.
"""

import argparse
import concurrent.futures
import functools
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import edges  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 250e6
BAND = (1e6, 125e6)
GRID_POINTS = 400
SOURCES = ("ring", "pump", "resistor", "pfd_divider")

# kick transient
KICKS = 24
# two cycles between kicks gave 3.701 ps at tt against 3.700 ps with four (band 11, VCTRL 0.3767 V)
KICK_CYCLES = 2
KICK_SKIP = 1.5
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
STEPS = 200
FREQUENCY_TOLERANCE = 0.02
STAGES = 3
SCATTER = 0.1
RING_NODES = ("xvco.ring1", "xvco.ring2", "xvco.ring3")

# The ring starts from the stage levels of ring.START and runs at its steady period from its second cycle (the
# first period up to 1.7% off, the next ones within 2 fs, the waveform repeating within 0.1 mV from 0.2 ns on at tt,
# ss and ff), so every measure leaves out the first START_RISES rising edges and the runs start after LEAD.
LEAD = 0.5e-9
START_RISES = 2

# The kicks keep the phases that a first kick at ANCHOR gave, moved earlier by whole free-running periods to
# LEAD or just after it.
ANCHOR = 2e-9

# Free runs before the kicks give the period that spaces the kicks and the ring gain from VCTRL. Cut from 2 ns and
# 16 cycles to LEAD and 8, the free period moved by at most 2.3 ppm and the gain by at most 0.01% at tt, ss and ff.
FREE_CYCLES = 8
GAIN_STEP = 0.01
GAIN_CYCLES = 4

# The kicks step 1/24 of a cycle only if they are spaced by the ring's own period: 0.56% off the lock period,
# 24 kicks four cycles apart cover half the cycle. A gap of 2.5 steps between kick phases allows one step for
# the ring's drift over the run.
PHASE_GAP = 2.5

# The ISF gain came within 4% of the measured gain at tt, ss and ff on the quiet converter and on the one with a
# 1 MOhm filter, while a sensitivity that sampled half the cycle gave less than half, so 15% keeps clear of both.
GAIN_TOLERANCE = 0.15

# .noise sweeps, shared by every deck
NOISE_SWEEP = "dec 10 1e6 2e10"
CAPACITANCE_HZ = 1e9

# NB and PB are driven together in one small-signal run, PB at 90 degrees, so that the real and imaginary parts of
# the held current are the two slopes
SLOPE_HZ = 1e3

# bounds on one state of the stage against the median of all, and on its current slopes (A/V)
SPREAD = 3.0
SLOPE_LIMIT = 0.1

# gates an FDIV or REF edge passes from CK or the pad to UP and DN: prescaler 3, swallow counter 3, detector 2 a side
EDGE_GATES = 10

# pump bench options, as in the pfdcp bench: ASAP7 stacks need the shunt to find an operating point
PUMP_OPTIONS = ".option rshunt=1e10 chgtol=1e-16"


class EstimateError(RuntimeError):
    pass


# spectra and integration

def frequency_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def interpolate(frequency, density, at):
    """A positive density at other frequencies, straight in log-log between the given points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape[-1:] or frequency.size < 2:
        raise EstimateError("a spectrum needs at least two frequencies and one density for each")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise EstimateError("spectrum frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise EstimateError("a noise density is zero, negative or not finite")
    at = np.asarray(at, float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise EstimateError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    logs = np.log(density).reshape(-1, frequency.size)
    found = np.array([np.interp(np.log(at), np.log(frequency), row) for row in logs])
    return np.exp(found).reshape(density.shape[:-1] + at.shape)


def rms_jitter(frequency, phase_density, carrier_hz):
    """RMS jitter in seconds of a one-sided phase noise density in rad^2/Hz over the frequencies given."""
    frequency, phase_density = np.asarray(frequency, float), np.asarray(phase_density, float)
    if frequency.size < 2 or frequency.shape != phase_density.shape:
        raise EstimateError("jitter needs a density at two or more frequencies")
    if not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise EstimateError("a phase noise density is negative or not finite")
    return math.sqrt(np.trapezoid(phase_density, frequency)) / (2 * math.pi * carrier_hz)


def loop_shapes(open_loop, frequency):
    """|1/(1+G)|^2, which the ring's own noise sees, and |G/(1+G)|^2, which the loop's input sources see."""
    gain = np.array([complex(open_loop(float(f))) for f in frequency])
    if not np.all(np.isfinite(gain)):
        raise EstimateError("the open-loop gain is not finite")
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def output_jitter(frequency, carrier_hz, open_loop, ratio, icp, ring_phase, pump_current, filter_current,
                  edge_phase):
    """Jitter in ps rms over the frequencies given of each source after the loop, and their root sum of squares.
    ring_phase and edge_phase are phase densities at the output (rad^2/Hz) of the free-running ring and of the
    edge noise, pump_current and filter_current (the resistor) current densities into VCTRL (A^2/Hz)."""
    own, passed = loop_shapes(open_loop, frequency)
    to_phase = (2 * math.pi * ratio / icp) ** 2
    shaped = {"ring": ring_phase * own, "pump": pump_current * to_phase * passed,
              "resistor": filter_current * to_phase * passed, "pfd_divider": edge_phase * passed}
    found = {name: 1e12 * rms_jitter(frequency, density, carrier_hz) for name, density in shaped.items()}
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found


def resistor_current(frequency, resistance, capacitance, temp_c):
    """The filter resistor's 4kTR as a current density into VCTRL, in A^2/Hz. The R-C1 branch with its noise
    voltage is the same as a current v/(R + 1/sC1) beside the pump."""
    omega = 2 * math.pi * np.asarray(frequency, float)
    kelvin = temp_c + 273.15
    return 4 * BOLTZMANN * kelvin * resistance * np.abs(1j * omega * capacitance / (1 + 1j * omega * resistance *
                                                                                      capacitance)) ** 2


def gated_current(density, reference_density, duty):
    """Pump noise that reaches the filter only while both sources are on. The mean of the gate passes the noise at
    the offset itself (duty squared), and the gate's harmonics fold the noise near multiples of the reference,
    taken at the reference frequency, by the rest of the duty."""
    if not 0 < duty < 1:
        raise EstimateError(f"duty {duty:g} is outside 0 to 1")
    return duty ** 2 * np.asarray(density, float) + (duty - duty ** 2) * reference_density


def timing_phase(sigma, carrier_hz, reference_hz=REFERENCE_HZ):
    """One-sided phase density at the output, rad^2/Hz, of white edge noise of sigma seconds on every
    reference edge, before the loop's shaping."""
    return (2 * math.pi * carrier_hz) ** 2 * 2 * sigma ** 2 / reference_hz


def cycle_jitter_variance(white_phase, offset, carrier_hz):
    """Variance of one period of a free-running oscillator with white phase noise white_phase (rad^2/Hz,
    one-sided) at offset."""
    return white_phase / 2 * offset ** 2 / carrier_hz ** 3


# impulse sensitivity

def cycle_mean(phase, values):
    """Mean over one cycle of samples at phases in radians, in any order, by the trapezoid rule around the cycle."""
    phase = np.mod(np.asarray(phase, float), 2 * math.pi)
    values = np.asarray(values, float)
    if phase.ndim != 1 or phase.size < 3 or values.shape[-1] != phase.size:
        raise EstimateError("a cycle mean needs three or more phases and a value at each")
    order = np.argsort(phase)
    phase, values = phase[order], values[..., order]
    width = np.diff(np.append(phase, phase[0] + 2 * math.pi))
    if np.any(width <= 0):
        raise EstimateError("two samples share one phase")
    following = np.roll(values, -1, axis=-1)
    return np.sum((values + following) / 2 * width, axis=-1) / (2 * math.pi)


def isf_figures(phase, gamma):
    """Gamma rms and Gamma dc (the mean) of an impulse sensitivity function sampled at phases in radians."""
    gamma = np.asarray(gamma, float)
    return math.sqrt(cycle_mean(phase, gamma ** 2)), float(cycle_mean(phase, gamma))


def stage_rate_density(phase, sensitivity, baseband, carrier):
    """Density of d(phi)/dt, rad^2/s^2/Hz, from one stage's noise current frozen at each phase of the cycle, after
    A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998).

    sensitivity is the phase step per injected charge (rad/C) at each phase, baseband the current noise density
    (A^2/Hz) at each phase and offset (phases x offsets), carrier that at the oscillation frequency. The noise at
    each phase is taken as one source scaled over the cycle. The mean of sensitivity times noise amplitude passes
    the noise at the offset (flicker and white); the other harmonics fold the white noise at the carrier and
    above, which is taken at the carrier."""
    sensitivity = np.asarray(sensitivity, float)
    baseband, carrier = np.asarray(baseband, float), np.asarray(carrier, float)
    if baseband.ndim != 2 or baseband.shape[0] != sensitivity.size or carrier.shape != sensitivity.shape:
        raise EstimateError("noise densities do not match the phases of the sensitivity")
    if np.any(baseband < 0) or np.any(carrier < 0):
        raise EstimateError("a noise density is negative")
    direct = cycle_mean(phase, sensitivity * np.sqrt(baseband).T) ** 2
    folded = cycle_mean(phase, sensitivity ** 2 * carrier) - cycle_mean(phase, sensitivity * np.sqrt(carrier)) ** 2
    return direct + max(folded, 0.0)


def phase_from_rate(frequency, rate_density):
    """Phase density (rad^2/Hz) of a phase whose rate has the given density."""
    return np.asarray(rate_density, float) / (2 * math.pi * np.asarray(frequency, float)) ** 2


def kick_shifts(reference, kicked, kicks, period, skip=KICK_SKIP, guard=KICK_WIDTH):
    """Time shift of later edges caused by each kick, in seconds, positive where edges come late.

    reference and kicked are lists of edge-time arrays, one for each node and direction, from runs that differ
    only by the kicks. The shift of a kick is the mean offset of the edges from skip periods after it to guard
    before the next kick, less the mean offset after the kick before (or before the first kick). The largest standard deviation
    of the offsets between two kicks comes back too, as a check that the ring has settled."""
    kicks = np.asarray(kicks, float)
    if kicks.size < 3 or np.any(np.diff(kicks) <= skip * period):
        raise EstimateError("kicks must rise, more than the settling time apart")
    offsets, times = [], []
    for base, moved in zip(reference, kicked, strict=True):
        base, moved = np.asarray(base, float), np.asarray(moved, float)
        if base.size != moved.size or base.size == 0:
            raise EstimateError(f"{base.size} reference edges against {moved.size} kicked edges")
        if np.any(np.abs(moved - base) > period / 4):
            raise EstimateError("a kicked edge moved more than a quarter period; the kick is too large")
        offsets.append(moved - base)
        times.append(base)
    offsets, times = np.concatenate(offsets), np.concatenate(times)
    starts = np.concatenate(([-np.inf], kicks + skip * period))
    stops = np.concatenate((kicks - guard, [times.max() + period]))
    levels, scatter = [], 0.0
    for start, stop in zip(starts, stops):
        inside = (times >= start) & (times < stop)
        if np.count_nonzero(inside) < 2:
            raise EstimateError("too few edges between two kicks")
        levels.append(offsets[inside].mean())
        scatter = max(scatter, float(offsets[inside].std()))
    return np.diff(levels), scatter


def kick_phases(kicks, rises, period):
    """Phase in radians of each kick after the latest rising edge before it."""
    rises = np.asarray(rises, float)
    found = []
    for kick in kicks:
        before = rises[rises <= kick]
        if before.size == 0:
            raise EstimateError("a kick comes before the first rising edge")
        found.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(found)


# ngspice output

def read_noise(path):
    """Frequency and one-sided noise density (squared, per Hz) of a wrdata file of onoise_spectrum."""
    table = spicerun.waves(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise EstimateError(f"{path} holds no noise spectrum")
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise EstimateError(f"{path} is not a rising spectrum of positive densities")
    return frequency, density ** 2


# decks

def band_sources(band):
    return "\n".join(f"vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in (3, 2, 1, 0))


def kick_times(period):
    first = ANCHOR - math.floor((ANCHOR - LEAD) / period + 1e-9) * period
    return first + np.arange(KICKS) * (KICK_CYCLES + 1 / KICKS) * period


def steady_rises(time, value, level):
    """Rising crossings of level after the ring's first START_RISES."""
    return edges.crossings(time, value, level, "rise")[START_RISES:]


def ring_deck(point, place, band, vctrl, period, stop, kicks=(), charge=0.0):
    """The vco block at a fixed VCTRL, with a triangular current pulse of charge into the first stage output at
    each kick time. Runs that are compared carry the same pulses, at zero height in the reference, so that they
    share their breakpoints."""
    saved = " ".join(f"v({node})" for node in RING_NODES) + " v(xvco.nb) v(xvco.pb)"
    step = period / STEPS
    kick = ""
    if len(kicks):
        peak = 2 * charge / KICK_WIDTH
        points = ["0 0"]
        for time in kicks:
            points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6g}", f"{time + KICK_WIDTH / 2:.6e} 0"]
        kick = f"ikick 0 xvco.ring1 pwl({' '.join(points)})"
    title = "ring with charge kicks" if len(kicks) else "free-running ring"
    return f"""* {title}, band {band}, VCTRL {vctrl:.4f} V
{spicerun.includes(point, place, ring.LOAD_BLOCKS)}
.option method=trap rshunt=1e9

vsup vdd 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.6g}
{band_sources(band)}
venable en 0 {{vdd}}
xvco vctrl band3 band2 band1 band0 en nbias ck ckb ock vdd 0 vco
{ring.clock_loads("0")}
{kick}

{ring.initial_conditions()}

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata kick.txt {saved}
echo run_complete
.endc
.end
"""


def kick_deck(point, place, band, vctrl, period, charge):
    """The kicked or reference ring, with kicks spaced by period."""
    kicks = kick_times(period)
    stop = kicks[-1] + KICK_CYCLES * period
    return ring_deck(point, place, band, vctrl, period, stop, kicks, charge), kicks, stop


def stage_deck(point, place, band, bias, state):
    """One ring stage with its input and output held at one state of the cycle: the slopes of the stage's current
    against NB and PB, the capacitance of its output node, and the noise of the current into the held output.
    The next stage's gates are left out, since with them the default solver returns false currents at some
    states, and they add about a tenth to the node capacitance."""
    held_in, held_out = state
    taps = " ".join(f"t{n}" for n in range(15, 0, -1))
    lines = [f"* ring stage noise, band {band}, input {held_in:.4f} V, output {held_out:.4f} V",
             # with the default 10 gmin steps one ff state settled with internal device nodes at -1e5 V and
             # 14 mA into the held output; 100 steps find the true point and leave the others unchanged
             spicerun.includes(point, place), ".option rshunt=1e9 gminsteps=100", "",
             "vsup vdd 0 {vdd}", f"vnb nb 0 {bias['nb']:.6f} ac 1", f"vpb pb 0 {bias['pb']:.6f} ac 1 90",
             band_sources(band), f"xdecode band3 band2 band1 band0 {taps} vdd 0 vco_decode",
             f"vin in 0 {held_in:.6f}", f"vhold out 0 {held_out:.6f} ac 0", "hsense sense 0 vhold 1",
             f"xstage in vdd pb nb {taps} out vdd 0 vco_stage", "",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             f"ac lin 1 {SLOPE_HZ:g} {SLOPE_HZ:g}", "let nb = real(i(vhold))", "let pb = imag(i(vhold))", "print nb pb",
             "alter vnb acmag=0", "alter vpb acmag=0", "alter vhold acmag=1",
             f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
             f"let node = -imag(i(vhold)) / (2 * pi * {CAPACITANCE_HZ:g})", "print node",
             f"noise v(sense) vhold {NOISE_SWEEP}", "setplot previous", "wrdata stage.txt onoise_spectrum",
             "echo run_complete", ".endc", ".end"]
    return "\n".join(lines)


def converter_deck(point, place, vctrl, slopes):
    """The V-I converter alone, its NB and PB weighted by the ring's frequency slopes (GHz/V) into one node whose
    voltage is the ring frequency in GHz."""
    lines = [f"* V-I converter noise as ring frequency noise, VCTRL {vctrl:.4f} V", spicerun.includes(point, place),
             ".option rshunt=1e9", "", "vsup vdd 0 {vdd}", f"vcontrol vctrl 0 {vctrl:.6f} ac 1",
             "xvi vctrl vdd pb nb vdd 0 vco_vi",
             f"efreqn freq fpart nb 0 {slopes['nb'] / 1e9:.6g}", f"efreqp fpart 0 pb 0 {slopes['pb'] / 1e9:.6g}", "",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             f"ac lin 1 {SLOPE_HZ:g} {SLOPE_HZ:g}", "let gain = real(v(freq))", "print gain",
             f"noise v(freq) vcontrol {NOISE_SWEEP}", "setplot previous",
              "wrdata converter.txt onoise_spectrum", "echo run_complete", ".endc", ".end"]
    return "\n".join(lines)


def pump_deck(point, place, vctrl, trim):
    """Bias and pump at VCTRL with both sources on, as in the reset on-time, and the noise of the current into
    VCTRL. The UP current alone shows that the pump is on."""
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {{{(trim >> bit) & 1}*vdd}}" for bit in (4, 3, 2, 1, 0))
    lines = [f"* pump noise with both sources on, VCTRL {vctrl:.4f} V, TRIM {trim}",
             spicerun.includes(point, place, ["cp", "bias"]), PUMP_OPTIONS, "",
             "vdd vdd 0 {vdd}", "xbias vdd nbias pbias vdd 0 bias",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", trims,
             f"vctrl vctrl 0 {vctrl:.6f} ac 1", "hsense sense 0 vctrl 1",
             "xcp up upb dn dnb 0 0 0 trim4 trim3 trim2 trim1 trim0 nbias vctrl vdd 0 cp", "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "alter vdn dc=0", f"alter vdnb dc={point.vdd:g}", "op", "let current = i(vctrl)",
             "echo up_current = $&current", f"alter vdn dc={point.vdd:g}", "alter vdnb dc=0", "op", "let current = i(vctrl)", "echo both_current = $&current",
             f"noise v(sense) vctrl {NOISE_SWEEP}", "setplot previous", "wrdata pump.txt onoise_spectrum",
             "echo run_complete", ".endc", ".end"]
    return "\n".join(lines)


# simulations

def ring_tables(runs, names):
    """Wait for ring runs and read them: {label: (folder, job, stop)}."""
    tables = {}
    for label, (folder, job, stop) in runs.items():
        job.result()
        tables[label] = spicerun.waves(folder / "kick.txt", until=stop)
        missing = [name for name in names if name not in tables[label]]
        if missing:
            raise EstimateError(f"{folder / 'kick.txt'} lacks {', '.join(missing)}")
    return tables


def free_period(table, level):
    return edges.period(steady_rises(table["time"], table[f"v({RING_NODES[0]})"], level))


def free_runs(point, place, band, vctrl, period, pool):
    """The ring's own period at VCTRL, and its gain from VCTRL (Hz/V) over the next GAIN_STEP, from two
    transients without kicks."""
    runs = {}
    for label, control, cycles in (("ring_free", vctrl, FREE_CYCLES), ("ring_gain", vctrl + GAIN_STEP, GAIN_CYCLES)):
        folder = place / label
        folder.mkdir(exist_ok=True)
        stop = LEAD + cycles * period
        text = ring_deck(point, folder, band, control, period, stop)
        runs[label] = (folder, pool.submit(spicerun.run, text, folder, "kick"), stop)
    tables = ring_tables(runs, [f"v({RING_NODES[0]})"])
    free, raised = (free_period(tables[label], point.vdd / 2) for label in ("ring_free", "ring_gain"))
    return free, (1 / raised - 1 / free) / GAIN_STEP


def check_coverage(phase):
    """Kick phases must cover the cycle with no gap wider than PHASE_GAP steps of 1/KICKS."""
    ordered = np.sort(np.mod(np.asarray(phase, float), 2 * math.pi))
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * math.pi))
    if gaps.max() > PHASE_GAP * 2 * math.pi / KICKS:
        raise EstimateError(f"the kicks leave {gaps.max() / (2 * math.pi):.3f} of the cycle unsampled, against "
                            f"{PHASE_GAP / KICKS:.3f} allowed")


def check_gain(isf_gain, measured_gain):
    """The ring gain from VCTRL that the sensitivity predicts must match the measured one."""
    if measured_gain <= 0 or abs(isf_gain / measured_gain - 1) > GAIN_TOLERANCE:
        raise EstimateError(f"the ring gain by the ISF is {isf_gain / 1e9:.3f} GHz/V against "
                            f"{measured_gain / 1e9:.3f} GHz/V measured, more than {GAIN_TOLERANCE:.0%} apart")


def ring_sensitivity(point, place, band, vctrl, period, pool):
    """Kicked and reference transients of the ring: the phase step per charge at each kick's phase, the node
    voltages there, the mean NB and PB, the measured period and gain, and the largest scatter of the edges
    between kicks."""
    free, gain = free_runs(point, place, band, vctrl, period, pool)
    if abs(free / period - 1) > FREQUENCY_TOLERANCE:
        raise EstimateError(f"band {band} at {vctrl:.4f} V runs at {1e-9 / free:.4f} GHz, not at the lock "
                            f"frequency {1e-9 / period:.4f} GHz")

    runs = {}
    for label, charge in (("reference", 0.0), ("kicked", KICK_CHARGE)):
        folder = place / f"ring_{label}"
        folder.mkdir(exist_ok=True)
        text, kicks, stop = kick_deck(point, folder, band, vctrl, free, charge)
        runs[label] = (folder, pool.submit(spicerun.run, text, folder, "kick"), stop)
    tables = ring_tables(runs, [*(f"v({node})" for node in RING_NODES), "v(xvco.nb)", "v(xvco.pb)"])

    level = point.vdd / 2
    edge_sets = {}
    for label, table in tables.items():
        keep = table["time"] > LEAD / 2
        edge_sets[label] = [edges.crossings(table["time"][keep], table[f"v({node})"][keep], level, direction)
                            for node in RING_NODES for direction in ("rise", "fall")]
    rises = edge_sets["reference"][0]
    reference = tables["reference"]
    measured = edges.period(steady_rises(reference["time"], reference[f"v({RING_NODES[0]})"], level))
    shifts, scatter = kick_shifts(edge_sets["reference"], edge_sets["kicked"], kicks, measured)
    if scatter > SCATTER * np.sqrt(np.mean(shifts ** 2)):
        raise EstimateError(f"edges scatter by {scatter * 1e15:.1f} fs between kicks, against shifts of "
                            f"{np.sqrt(np.mean(shifts ** 2)) * 1e15:.1f} fs rms")
    phase = kick_phases(kicks, rises, measured)
    check_coverage(phase)
    sensitivity = -2 * math.pi * shifts / measured / KICK_CHARGE

    states = [tuple(float(np.interp(kick, reference["time"], reference[f"v({node})"]))
                    for node in ("xvco.ring3", "xvco.ring1")) for kick in kicks]
    span = (reference["time"] >= kicks[0]) & (reference["time"] <= stop)
    bias = {name: float(reference[f"v(xvco.{name})"][span].mean()) for name in ("nb", "pb")}
    return dict(phase=phase, sensitivity=sensitivity, states=states, bias=bias, period=measured, gain=gain,
                scatter=scatter)


def stage_point(point, place, band, bias, state, carrier_hz, offsets):
    log = spicerun.run(stage_deck(point, place, band, bias, state), place, "stage")
    frequency, density = read_noise(place / "stage.txt")
    return (interpolate(frequency, density, offsets), float(interpolate(frequency, density, carrier_hz)),
            spicerun.measured(log, "nb"), spicerun.measured(log, "pb"),
            spicerun.measured(log, "node"))


def stage_noise(point, place, band, bias, states, carrier_hz, offsets, pool):
    """Noise of one stage at each state, one deck a state: the density at the offsets and at the carrier, the
    slopes of the stage's current against NB and PB, and the mean capacitance of its output node. ASAP7 stacks
    can settle on a false operating point, so a state whose capacitance, slopes or noise lie far from the
    others' is an error."""
    jobs = []
    for index, state in enumerate(states):
        folder = place / "stage" / f"state{index:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        jobs.append(pool.submit(stage_point, point, folder, band, bias, state, carrier_hz, offsets))
    found = [job.result() for job in jobs]
    baseband = np.array([row[0] for row in found])
    carrier, nb, pb, capacitance = (np.array([row[column] for row in found]) for column in range(1, 5))
    typical_capacitance, typical_noise = np.median(capacitance), np.median(carrier)
    false = [index for index in range(len(states))
             if not typical_capacitance / SPREAD < capacitance[index] < typical_capacitance * SPREAD
             or max(abs(nb[index]), abs(pb[index])) > SLOPE_LIMIT
             or not typical_noise / SPREAD ** 2 < carrier[index] < typical_noise * SPREAD ** 2]
    if false:
        raise EstimateError(f"false stage operating point at states {false}: capacitance "
                            f"{', '.join(f'{1e15 * capacitance[index]:.3g}' for index in false)} fF against "
                            f"{1e15 * typical_capacitance:.3g} fF typical, noise at the carrier "
                            f"{', '.join(f'{carrier[index]:.3g}' for index in false)} A^2/Hz against "
                            f"{typical_noise:.3g} typical")
    return baseband, carrier, {"nb": nb, "pb": pb}, float(np.mean(capacitance))


def converter_noise(point, place, vctrl, frequency_slopes, offsets):
    """Ring frequency noise (Hz^2/Hz) from the V-I converter at the offsets, and the gain from VCTRL to ring
    frequency that the same slopes predict, in Hz/V."""
    folder = place / "converter"
    folder.mkdir(exist_ok=True)
    log = spicerun.run(converter_deck(point, folder, vctrl, frequency_slopes), folder, "converter")
    frequency, density = read_noise(folder / "converter.txt")
    gain = 1e9 * spicerun.measured(log, "gain")
    return 1e18 * interpolate(frequency, density, offsets), gain


def check_pump(up, both, icp):
    """The pump deck must show UP within a factor of ten of icp and DN cancelling most of it."""
    if not 0.1 * icp < up < 10 * icp:
        raise EstimateError(f"the pump gives {1e6 * up:.2f} uA with UP on, against {1e6 * icp:.2f} uA")
    if abs(both) > 0.5 * up:
        raise EstimateError(f"the pump gives {1e6 * both:.2f} uA with both sources on: DN is not on")


def pump_noise(point, place, vctrl, trim, offsets):
    """Current noise of the pump with both sources on (A^2/Hz) at the offsets and at the reference frequency,
    and the UP current."""
    folder = place / "pump"
    folder.mkdir(exist_ok=True)
    log = spicerun.run(pump_deck(point, folder, vctrl, trim), folder, "pump")
    frequency, density = read_noise(folder / "pump.txt")
    up = abs(spicerun.measured(log, "up_current"))
    both = spicerun.measured(log, "both_current")
    return interpolate(frequency, density, offsets), float(interpolate(frequency, density, REFERENCE_HZ)), up, both


def estimate(point, place, band, vctrl, open_loop, ratio, icp, resistor, capacitor, on_time, trim=16):
    """Integrated random jitter of the output, 1 to 125 MHz, in ps rms, for each source and in total.

    open_loop(f) is the loop's complex open-loop gain, icp the pump current (A) at the trim code trim, resistor and
    capacitor the filter's R and C1 at the corner, on_time the detector's reset on-time (s)."""
    started = time.monotonic()
    place = pathlib.Path(place) / "jitter"
    place.mkdir(parents=True, exist_ok=True)
    carrier = ratio * REFERENCE_HZ
    offsets = frequency_grid()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kicked = ring_sensitivity(point, place, band, vctrl, 1 / carrier, pool)
        ring_hz = 1 / kicked["period"]
        pump_job = pool.submit(pump_noise, point, place, vctrl, trim, offsets)
        baseband, at_carrier, slopes, capacitance = stage_noise(point, place, band, kicked["bias"], kicked["states"],
                                                                ring_hz, offsets, pool)
        pump_density, pump_reference, up_current, both_current = pump_job.result()

    phase, sensitivity = kicked["phase"], kicked["sensitivity"]
    frequency_slopes = {name: STAGES * cycle_mean(phase, sensitivity * values) / (2 * math.pi)
                        for name, values in slopes.items()}
    converter_density, kvco = converter_noise(point, place, vctrl, frequency_slopes, offsets)
    if kvco <= 0:
        raise EstimateError(f"the ring's sensitivity gives a gain of {kvco / 1e9:.3g} GHz/V from VCTRL")
    check_gain(kvco, kicked["gain"])

    stage_phase = STAGES * phase_from_rate(offsets, stage_rate_density(phase, sensitivity, baseband, at_carrier))
    converter_phase = converter_density / offsets ** 2
    white_rate = STAGES * cycle_mean(phase, sensitivity ** 2 * at_carrier)
    stage_sigma2 = cycle_jitter_variance(phase_from_rate(BAND[0], white_rate), BAND[0], ring_hz) / (2 * STAGES)
    edge_sigma = math.sqrt(EDGE_GATES * stage_sigma2)

    check_pump(up_current, both_current, icp)
    pump_current = gated_current(pump_density, pump_reference, on_time * REFERENCE_HZ)
    found = output_jitter(offsets, carrier, open_loop, ratio, icp, stage_phase + converter_phase, pump_current,
                          resistor_current(offsets, resistor, capacitor, point.temp), timing_phase(edge_sigma, carrier))

    gamma_rms, gamma_dc = isf_figures(phase, sensitivity * capacitance * point.vdd)
    free = 10 * np.log10(interpolate(offsets, (stage_phase + converter_phase) / 2, [1e6, 10e6]))
    own, _ = loop_shapes(open_loop, offsets)
    ring_alone = {name: 1e12 * rms_jitter(offsets, density * own, carrier)
                  for name, density in (("stages", stage_phase), ("V-I", converter_phase))}
    notes = [
        f"jitter estimate at {point.name}, band {band}, VCTRL {vctrl:.4f} V, N = {ratio}: a kicked and a reference "
        f"transient of the vco block spaced by its free-running period ({KICKS} kicks of {KICK_CHARGE * 1e15:.2g} fC into the first stage), .noise of "
        f"one stage at {len(phase)} points of the cycle, of the V-I converter, and of the pump with both sources on",
        f"ring {ring_hz / 1e9:.4f} GHz, node {capacitance * 1e15:.1f} fF, edge scatter "
        f"{kicked['scatter'] * 1e15:.1f} fs, Gamma rms {gamma_rms:.3f}, "
        f"Gamma dc {gamma_dc:+.4f}, gain from VCTRL by the ISF {kvco / 1e9:.3f} GHz/V, measured "
        f"{kicked['gain'] / 1e9:.3f} GHz/V ({GAIN_STEP * 1e3:.0f} mV step)",
        f"free-running phase noise {free[0]:.1f} dBc/Hz at 1 MHz, {free[1]:.1f} dBc/Hz at 10 MHz; ring share from "
        f"its stages {ring_alone['stages']:.3f} ps, from the V-I converter {ring_alone['V-I']:.3f} ps",
        f"pump: UP alone {1e6 * up_current:.2f} uA, both on {1e6 * both_current:+.3f} uA, reset on-time "
        f"{on_time * 1e12:.0f} ps; detector and divider: {EDGE_GATES} gates of {math.sqrt(stage_sigma2) * 1e15:.1f} fs "
        f"each, as one ring stage's white edge noise",
        "shares in ps rms: " + ", ".join(f"{name} {value:.3f}" for name, value in found.items()),
        f"jitter estimate took {(time.monotonic() - started) / 60:.1f} min",
    ]
    print("\n".join(f"note: {line}" for line in notes), file=sys.stderr, flush=True)
    return found


# typical loop for the command line

def charge_pump_loop(frequency, icp, kvco, ratio, resistor, c1, c2):
    """Open-loop gain of a charge-pump loop with the series R-C1 and the shunt C2, in continuous time."""
    s = 2j * math.pi * frequency
    impedance = 1 / (1 / (resistor + 1 / (s * c1)) + s * c2)
    return icp / (2 * math.pi) * impedance * 2 * math.pi * kvco / s / ratio


TYPICAL = dict(band=11, vctrl=0.3692, icp=60.9e-6, kvco=5.3e9, resistor=3e3, c1=48e-12, c2=2e-12)


def lock_point(point, place, target, band=None):
    """Band and VCTRL at which the ring runs at target. Without a band, the band is stepped from the typical one
    by the VMID frequencies."""
    if band is None:
        band = TYPICAL["band"]
        for _ in range(4):
            found = ring.simulate(point, place, band, point.vdd / 2, target).frequency
            step = round(math.log(target / found) / math.log(ring.STEP))
            if step == 0:
                break
            band = min(max(band + step, 0), 15)
    control, _ = ring.solve(point, place, band, target, point.vdd / 2)
    return band, control


def main():
    parser = argparse.ArgumentParser(description="random jitter estimate of the locked clock at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=24)
    parser.add_argument("--band", type=int, help="ring band (default: typical at tt, else searched)")
    parser.add_argument("--vctrl", type=float, help="VCTRL at lock (default: typical at tt, else solved)")
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--icp", type=float, help="pump current in A (default: typical)")
    parser.add_argument("--on-time", type=float, default=40, help="reset on-time of the detector in ps")
    args = parser.parse_args()
    point = spicerun.corner(args.corner)
    place = spicerun.folder("jitter", point)
    band, vctrl = args.band, args.vctrl
    typical = point.name == "tt" and args.ratio == 24 and band in (None, TYPICAL["band"])
    if vctrl is None and typical:
        band, vctrl = TYPICAL["band"], TYPICAL["vctrl"]
    elif vctrl is None:
        solving = place / "lock"
        solving.mkdir(exist_ok=True)
        band, vctrl = lock_point(point, solving, args.ratio * REFERENCE_HZ, band)
    elif band is None:
        parser.error("--vctrl needs --band")
    icp = TYPICAL["icp"] if args.icp is None else args.icp
    resistor = TYPICAL["resistor"] * point.rscale
    c1, c2 = TYPICAL["c1"] * point.cscale, TYPICAL["c2"] * point.cscale
    loop = functools.partial(charge_pump_loop, icp=icp, kvco=TYPICAL["kvco"], ratio=args.ratio, resistor=resistor,
                             c1=c1, c2=c2)
    found = estimate(point, place, band, vctrl, loop, args.ratio, icp, resistor, c1, args.on_time * 1e-12,
                     trim=args.trim)
    for name in (*SOURCES, "total"):
        print(f"{name} = {found[name]:.4f} ps")


if __name__ == "__main__":
    try:
        main()
    except (EstimateError, spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"jitter: {error}")
