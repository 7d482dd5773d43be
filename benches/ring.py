#!/usr/bin/env python3
import argparse
import dataclasses
import sys

import numpy as np

import converter
import edges
import ringbands
import spicerun

BANDS = range(15, -1, -1)
TAPS = ("VLO", "VHI")
LADDER = {"VLO": 0.32, "V1": 0.356, "VMID": 0.5, "V2": 0.644, "VHI": 0.68}
STEP = 1.085
SETTLE_CYCLES = 4
# Four periods a band, after two of settling, in place of eight after 1.5 ns, and one deck a run of bands: at tt
# and 0 C every band at VLO and VHI stayed within 0.15% of the longer runs and band_overlap gave 12.96% against
# 12.91%, in 294 s against 526 s.
MEASURE_CYCLES = 4
# The first band of a deck settles within two periods of the release from START, and a band after a band step within
# one. Each band's stretch holds those, the measured periods and one and a half to spare for a guess up to 9% fast.
SETTLE_PERIODS = 2
STEP_SETTLE_PERIODS = 1
SPARE_PERIODS = 1.5
# The band table's sweeps count a band's periods from the first CK crossing of either edge after its stretch opens,
# so the stretch spares half a period for phase in place of a whole one. The rest of the spare lets the ring run
# slower than its guess: 10% for a tap's first guesses and 3% for bands extrapolated from two measured ones. In the
# ring bench at tt, ss and ff (0 and 105 C, wire 1 and 2, schematic) the ring ran at most 9.0% slower than a first
# guess (band 15 at VLO, ff, 105 C, wire 2) and 1.9% slower than an extrapolated one. A band whose stretch still
# falls short is run again alone.
FIRST_GUESS_MARGIN = 0.10
EXTRAPOLATED_MARGIN = 0.03
BAND_EDGE = 10e-12
# 50 steps a period move the frequency by -0.17% against -0.07% at 80 and are taken by every band alike, so
# overlaps and spreads keep their figures (tt, 0 C, band 15 at VLO: 7.9036, 7.8953 and 7.8810 GHz at 80, 50 and
# 35 steps a period)
POINTS = 50
# Longer steps lose the step control at the slow bands' edges with the quiet converter (6 ps at band 0, tt, 0 C).
# At 5 ps the period wanders by 0.1% from one period to the next, so four periods no longer pass as settled.
LONGEST_STEP = 3e-12
LEAST_POINTS = 40
# bands run in one deck while their steps lie within this ratio, and at most this many
GROUP_SPREAD = 1.25
GROUP_BANDS = 8
ATTEMPTS = 3

# fastest band at VHI, a first guess that sets the time step until a band has been measured
GUESS = {"tt": 9e9, "ss": 6.5e9, "ff": 12e9}
# Adjacent bands among the fastest eight differ by 1.092 to 1.117 at tt and by 1.078 to 1.128 over every corner
# (ring bench, 0 and 105 C, wire 1 and 2, schematic), so their first guesses step by 1.10 in place of STEP, which
# left band 8 at VLO up to 15% fast at tt.
FIRST_RATIO = 1.10
# band 0 at VMID a little slow, so that the settled run of the start check needs no second attempt
START_GUESS = {"tt": 2.0e9, "ss": 1.4e9, "ff": 3.0e9}

# stage outputs at the start: the first stage is released from the wrong level so that the ring starts at once.
# Each segment node starts where it sits in steady oscillation, near its stage output, since an off switch
# takes tens of cycles to pump it there through its junction.
START = {1: "0", 2: "{vdd}", 3: "0"}
SEGMENT_START = {1: "0", 2: "{0.9*vdd}", 3: "0"}

# EN to the first band count in the logic: 64 cycles of bias wait, 25 of forced VMID and the band's settling up to
# the counter's start, all of 4 ns; the count then runs 16 reference cycles
REFERENCE_PERIOD = 4e-9
SEARCH_START = (64 + 25 + 3) * REFERENCE_PERIOD
SEARCH_COUNT = 16 * REFERENCE_PERIOD
RAMP = 200e-12
ENABLE_AT = 5e-9
# The ring draws no current from PB or NB, so the converter's slow nodes start alone from EN. The ring joins them
# this long before a stretch of the count, time enough for PB, NB and the ring to settle on the handed-over state.
# With 6 ns at tt and 0 C the whole count gave -0.0567% against -0.0573% from the whole 438 ns run of the ring
# from EN, and with 3 ns at ss and 0 C each stretch lies within 0.0035% of the same moments of a whole count.
HANDOVER_LEAD = 3e-9
# the converter alone runs at the first of these steps that keeps the step control through EN (ff at 0 C lost it at 50 ps)
CONVERTER_STEPS = (50e-12, 10e-12, 2e-12)
# The count is read from three stretches of four periods at its start, middle and end, each a ring run handed over
# from the converter, and averaged by Simpson's rule, since the converter's slow nodes move the frequency smoothly
# over the 64 ns. Read from the whole counts at tt 105 C, ss 0 and 105 C and ff 0 and 105 C, the rule gave each
# count within 0.005%.
SAMPLE_WEIGHTS = (1 / 6, 4 / 6, 1 / 6)

LOAD_BLOCKS = ["vco", "prescaler", "retime", "outbuf"]

# the drift cases lock 3.7% above the VMID frequency, where a band search can leave the ring
LOCK_OFFSET = 1.037
SOLVE_TOLERANCE = 2e-4
KVCO_SPAN = 0.02


@dataclasses.dataclass
class Run:
    frequency: float
    high_overlap: float
    low_overlap: float
    duty: float
    power: float


def clock_loads(clear):
    """The top level's loads: the prescaler on CK and CKB, and the retime flop and output buffer on OCK, with the
    output enabled and the retime flop cleared by clear."""
    return f"""vmodulus modulussrc 0 0
rmodulus modulussrc mc 1k
xprescaler ck ckb mc fp vdd 0 prescaler
cfp fp 0 2f
voutput outputsrc 0 {{vdd}}
routput outputsrc outen 1k
xretime ock outen env {clear} vdd 0 retime
xoutput ock 0 env 0 out vdd 0 outbuf
cout out 0 20f"""


def initial_conditions():
    lines = [".ic " + " ".join(f"v(xvco.ring{stage})={level}" for stage, level in START.items())]
    for stage, level in SEGMENT_START.items():
        lines.append(".ic " + " ".join(f"v(xvco.xstage{stage}.m{segment})={level}" for segment in range(1, 16)))
    return "\n".join(lines)


def control_source(control):
    """The VCTRL net and its source: a ladder tap by name, or a voltage through 1k."""
    if isinstance(control, str):
        return control.lower(), ""
    return "vctrl", f"vcontrol controlsrc 0 {control:.6g}\nrcontrol controlsrc vctrl 1k"


def band_code(schedule):
    """The band code through 1k a bit: a fixed code, or (band, start) pairs that step the code at each start."""
    if isinstance(schedule, int):
        schedule = [(schedule, 0.0)]
    lines = []
    for bit in (3, 2, 1, 0):
        levels = [(band >> bit) & 1 for band, _ in schedule]
        if len(schedule) == 1:
            source = f"{{{levels[0]}*vdd}}"
        else:
            points = [f"0 {{{levels[0]}*vdd}}"]
            for (_, start), before, after in zip(schedule[1:], levels, levels[1:]):
                points.append(f"{start:.6e} {{{before}*vdd}} {start + BAND_EDGE:.6e} {{{after}*vdd}}")
            source = f"pwl({' '.join(points)})"
        lines.append(f"vband{bit} bandsrc{bit} 0 {source}\nrband{bit} bandsrc{bit} band{bit} 1k")
    return "\n".join(lines)


# Source stepping finds the operating point in 0.4 to 1.4 s against 3 to 5 s for gmin stepping, every node within
# 0.1 mV (tt, ss and ff, 0 and 105 C). The converter's floor filter does not move within a run, so that 0.1 mV can
# move a band by up to 0.02%. The ring benches ask for it, and decks built for other benches keep gmin stepping.
def deck(point, place, name, band, control, period, stop, enable_at=None, points=POINTS, source_stepping=False,
         probes=(), disable_at=None):
    """One transient of the vco, at one band or with the band code stepping through (band, start) pairs. With
    enable_at, the supply ramps up from zero with EN low and EN rises at that time, else EN is high from the start
    and the ring is released from START. With source_stepping, the operating point is found by source stepping in
    place of gmin stepping. With disable_at, EN falls at that time. Probes are written after the clocks, the supply
    current and EN."""
    net, source = control_source(control)
    step = min(period / points, LONGEST_STEP)
    supply, uic = "{vdd}", ""
    if enable_at is None:
        enable, start = "venable enablesrc 0 0", initial_conditions()
        if disable_at is not None:
            enable = f"venable enablesrc 0 pwl(0 0 {disable_at:.6g} 0 {disable_at + 10e-12:.6g} {{vdd}})"
    else:
        # The prescaler's latches give the disabled state no operating point that ngspice finds, so the run
        # starts from zero with the supply ramping, as the loop's runs do.
        supply, uic = f"pwl(0 0 {RAMP:.4g} {{vdd}})", " uic"
        enable = f"venable enablesrc 0 pwl(0 0 {RAMP:.4g} {{vdd}} {enable_at:.4g} {{vdd}} {enable_at + 10e-12:.4g} 0)"
        start = ""
    codes = band if isinstance(band, int) else " ".join(str(each) for each, _ in band)
    return f"""* ring oscillator, band {codes} with VCTRL at {control}
{spicerun.includes(point, place, LOAD_BLOCKS)}
* Every node gets 1 G to ground, since below about 5 C the operating point of the band decoder does not
* converge without it. It adds 0.7 nA a node.
.option method=trap rshunt=1e9{" gminsteps=0" if source_stepping else ""}

vsup vdd 0 {supply}
vladder vddladder 0 {supply}
xladder vhi v2 vmid v1 vlo vddladder 0 lpf_ladder
{source}

* band code through 1k
{band_code(band)}

* enable through an inverter
{enable}
Nenablep en enablesrc vdd vdd pmos_rvt l=20n nfin=2
Nenablen en enablesrc 0 0 nmos_rvt l=20n nfin=1
cenable en 0 {{0.15f*wire}}

xvco {net} band3 band2 band1 band0 en nbias ck ckb ock vdd 0 vco

* clock loads, the output path cleared while EN is low as at the top level
{clock_loads("enablesrc")}

{start}

.control
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g}{uic}
wrdata {name}.txt v(ck) v(ckb) i(vsup) v(en){"".join(" " + probe for probe in probes)}
echo run_complete
.endc
.end
"""


def edge_spare(margin):
    """Spare periods of a stretch counted from either edge, for a ring up to margin slower than its guess."""
    if not (0 <= margin < 1):
        raise ringbands.MeasureError(f"{margin!r} is no margin")
    return (MEASURE_CYCLES + 0.5) * (1 + margin) - MEASURE_CYCLES


def stretches(plan, start=0.0, spare=SPARE_PERIODS):
    """(band, start, opens, stop) of each band of plan, a list of (band, guessed frequency) in run order: the
    band is set at start and measured from opens to stop."""
    found = []
    for band, guess in plan:
        if not (guess > 0 and np.isfinite(guess)):
            raise ringbands.MeasureError(f"band {band}: {guess!r} is no frequency guess")
        settle = STEP_SETTLE_PERIODS if found else SETTLE_PERIODS
        stop = start + (settle + MEASURE_CYCLES + spare) / guess
        found.append((band, start, start + settle / guess, stop))
        start = stop
    return found


def measure(table, vdd, opens, stop, either=False):
    """The ring's figures over one stretch of a run, from opens to stop. The periods are counted from CK's rising
    edges, or with either over exactly MEASURE_CYCLES periods from the edge that comes first."""
    keep = (table["time"] >= opens) & (table["time"] <= stop)
    time, ck, ckb = table["time"][keep], table["v(ck)"][keep], table["v(ckb)"][keep]
    counted, last = ck, time.size
    if either:
        rises = edges.crossings(time, ck, vdd / 2, "rise")
        falls = edges.crossings(time, ck, vdd / 2, "fall")
        first = rises
        if falls.size and (rises.size == 0 or falls[0] < rises[0]):
            counted, first = vdd - ck, falls
        # An even count of periods cancels the alternating error of edges read from a step near half a sample off
        # each period. CK's falls at 45.5 steps a period alternate by 0.9 ps, which moved five periods by 0.09%.
        if first.size > MEASURE_CYCLES:
            last = np.searchsorted(time, first[MEASURE_CYCLES], side="right") + 1
    frequency = ringbands.steady_frequency(time[:last], counted[:last], vdd / 2, 0, MEASURE_CYCLES, LEAST_POINTS)
    return Run(frequency,
               edges.overlap(time, ck, ckb, vdd / 2),
               edges.overlap(time, vdd - ck, vdd - ckb, vdd / 2),
               ringbands.duty(time, ck, vdd / 2),
               -vdd * ringbands.mean(table["time"], table["i(vsup)"], opens, stop))


def rough_guess(table, vdd, start, stop, guess):
    """The frequency of the last few periods between start and stop, or half the guess with fewer than three."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    rises = edges.crossings(table["time"][keep], table["v(ck)"][keep], vdd / 2, "rise")
    return guess / 2 if rises.size < 3 else 1 / edges.period(rises, last=min(rises.size - 1, 4))


def label(control):
    return control.lower() if isinstance(control, str) else f"{1e3 * control:.1f}mv"


def simulate(point, place, band, control, guess, points=POINTS, source_stepping=False):
    """CK at one band and VCTRL. A guess that was far off is replaced by the measured frequency and run again, so
    that the step and the number of cycles hold; a ring that is still settling is run again with twice the settle."""
    name = f"band{band:02d}_{label(control)}"
    settle = SETTLE_PERIODS
    for _ in range(ATTEMPTS):
        stop = float(f"{(settle + MEASURE_CYCLES + SPARE_PERIODS) / guess:.6g}")
        spicerun.run(deck(point, place, name, band, control, 1 / guess, stop, points=points,
                          source_stepping=source_stepping), place, name)
        table = spicerun.waves(place / f"{name}.txt", until=stop)
        try:
            return measure(table, point.vdd, settle / guess, stop)
        except ringbands.Unsettled as error:
            reason = error
            settle *= 2
        except ringbands.MeasureError as error:
            reason = error
            guess = 0.95 * rough_guess(table, point.vdd, 0.0, stop, guess)
    raise spicerun.SimulationError(f"{name}: {reason}")


def sweep(point, place, control, plan, points=POINTS, margin=None, source_stepping=False):
    """CK at each (band, guessed frequency) of plan, from one run that steps the band code from the first band on,
    fastest first, since a segment switched in follows its stage at once. With margin, each band is counted from
    either edge on a stretch for a ring up to margin slower than its guess. A band whose stretch was too short or
    unsettled is run again alone. Returns {band: Run}."""
    if len(plan) == 1:
        return {plan[0][0]: simulate(point, place, plan[0][0], control, plan[0][1], points, source_stepping)}
    either = margin is not None
    schedule = stretches(plan, spare=edge_spare(margin) if either else SPARE_PERIODS)
    stop = float(f"{schedule[-1][3]:.6g}")
    name = f"bands{plan[0][0]:02d}_{plan[-1][0]:02d}_{label(control)}"
    period = min(1 / guess for _, guess in plan)
    spicerun.run(deck(point, place, name, [(band, start) for band, start, _, _ in schedule], control, period, stop,
                      points=points, source_stepping=source_stepping), place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    found = {}
    for (band, guess), (_, start, opens, close) in zip(plan, schedule):
        try:
            found[band] = measure(table, point.vdd, opens, min(close, stop), either)
        except ringbands.MeasureError:
            found[band] = simulate(point, place, band, control, 0.95 * rough_guess(table, point.vdd, start, close, guess),
                                   points, source_stepping)
    return found


def leading_group(plan, points=POINTS):
    """The first bands of plan that share one deck: steps within GROUP_SPREAD of the first band's."""
    def step(guess):
        return min(1 / guess / points, LONGEST_STEP)

    group = [plan[0]]
    for band, guess in plan[1:GROUP_BANDS]:
        if step(guess) > GROUP_SPREAD * step(plan[0][1]):
            break
        group.append((band, guess))
    return group


def sweeps(point, place, control, plan, points=POINTS, margin=None, source_stepping=False):
    """CK at each (band, guessed frequency) of plan, in runs of bands that share a time step."""
    found = {}
    while plan:
        group = leading_group(plan, points)
        found |= sweep(point, place, control, group, points, margin, source_stepping)
        plan = plan[len(group):]
    return found


def extrapolated(measured, bands, top):
    """Guessed frequencies of bands below every band measured ({band: frequency}): from the lowest band measured and
    the ratio of the two lowest, or from top for the fastest band and FIRST_RATIO while fewer than two are
    measured."""
    if not measured:
        return [(band, top / FIRST_RATIO ** (max(BANDS) - band)) for band in bands]
    low = min(measured)
    ratio = measured[low + 1] / measured[low] if low + 1 in measured else FIRST_RATIO
    return [(band, measured[low] / ratio ** (low - band)) for band in bands]


def start_error(time, ck, level, enabled, settled, start=SEARCH_START, window=SEARCH_COUNT):
    """Mean CK frequency over the window that opens start after EN rose at enabled, in percent from settled."""
    opens, closes = enabled + start, enabled + start + window
    if not (np.isfinite(settled) and settled > 0):
        raise ringbands.MeasureError(f"settled frequency {settled!r} is no frequency")
    if time[-1] < closes:
        raise ringbands.MeasureError(f"the record ends {1e9 * (closes - time[-1]):.1f} ns before the count closes")
    rises = edges.crossings(time, ck, level, "rise")
    inside = rises[(rises >= opens) & (rises <= closes)]
    if inside.size < 3:
        raise ringbands.MeasureError(f"{inside.size} CK rises in the count window")
    return 100 * ((inside.size - 1) / (inside[-1] - inside[0]) / settled - 1)


def converter_deck(point, place, name, control, enable_at, stop, step, times=None):
    """The V-I converter alone from the supply ramp, EN rising at enable_at, with its slow nodes measured at each of
    times (stop alone by default) as NODE_end, NODE_end1, ..."""
    net, source = control_source(control)
    times = [stop] if times is None else list(times)
    measures = []
    for index, moment in enumerate(times):
        suffix = "" if index == 0 else str(index)
        measures += [f"meas tran {node}_end{suffix} find v(xvi.{node}) at={moment:.6g}" for node in converter.SLOW_NODES]
    measures.append(f"meas tran en_rise when v(en)={point.vdd / 2:.6g} rise=1")
    measures = "\n".join(measures)
    return f"""* V-I converter started by EN with the supply up, VCTRL at {control}
{spicerun.includes(point, place)}
.option method=trap rshunt=1e9

vsup vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})
vladder vddladder 0 pwl(0 0 {RAMP:.4g} {{vdd}})
xladder vhi v2 vmid v1 vlo vddladder 0 lpf_ladder
{source}

venable enablesrc 0 pwl(0 0 {RAMP:.4g} {{vdd}} {enable_at:.4g} {{vdd}} {enable_at + 10e-12:.4g} 0)
Nenablep en enablesrc vdd vdd pmos_rvt l=20n nfin=2
Nenablen en enablesrc 0 0 nmos_rvt l=20n nfin=1
cenable en 0 {{0.15f*wire}}

xvi {net} en pb nb vdd 0 vco_vi

.control
tran {step / 10:.4g} {stop + step:.6g} 0 {step:.4g} uic
{measures}
echo run_complete
.endc
.end
"""


def converter_states(point, place, control, times):
    """The converter's slow nodes at each of times after the supply ramp, as {node: volts} a time, and the moment EN
    rose, from one run of the converter alone at the first step of CONVERTER_STEPS that holds."""
    for step in CONVERTER_STEPS:
        try:
            log = spicerun.run(converter_deck(point, place, "converter_start", control, ENABLE_AT, max(times), step,
                                              times), place, "converter_start")
            break
        except spicerun.SimulationError:
            logged = (place / "converter_start.log").read_text(errors="replace").lower()
            if step == CONVERTER_STEPS[-1] or "timestep too small" not in logged:
                raise
    states = [{node: spicerun.measured(log, f"{node}_end{'' if index == 0 else index}")
               for node in converter.SLOW_NODES} for index in range(len(times))]
    enabled = spicerun.measured(log, "en_rise")
    if not ENABLE_AT < enabled < ENABLE_AT + 1e-9:
        raise ringbands.MeasureError(f"EN rose at {1e9 * enabled:.3f} ns, not just after {1e9 * ENABLE_AT:g} ns")
    return states, enabled


def handed_over(point, place, name, band, control, settled, state, stop, source_stepping=False):
    """A ring run with its loads from a converter state, with the ring released from START at zero."""
    text = deck(point, place, name, band, control, 1 / settled, stop, source_stepping=source_stepping)
    preset = ".ic " + " ".join(f"v(xvco.xvi.{node})={value:.6f}" for node, value in state.items())
    spicerun.run(text.replace("\n.control\n", f"\n{preset}\n\n.control\n", 1), place, name)
    return spicerun.waves(place / f"{name}.txt", until=stop)


def sampled_error(frequencies, settled, weights=SAMPLE_WEIGHTS):
    """The count's mean frequency from the stretches' frequencies by the weights, in percent from settled."""
    if not (np.isfinite(settled) and settled > 0):
        raise ringbands.MeasureError(f"settled frequency {settled!r} is no frequency")
    if len(frequencies) != len(weights):
        raise ringbands.MeasureError(f"{len(frequencies)} stretches for {len(weights)} weights")
    for frequency in frequencies:
        if not (np.isfinite(frequency) and frequency > 0):
            raise ringbands.MeasureError(f"stretch frequency {frequency!r} is no frequency")
    return 100 * (sum(weight * frequency for weight, frequency in zip(weights, frequencies)) / settled - 1)


def start_check(point, place, band=0, control="VMID", whole=False, source_stepping=False):
    """The ring's frequency at the first band count after EN rises with the supply up, in percent from its settled
    frequency, at the band and tap of that count. The converter runs alone from EN, and the ring with its loads runs
    from the converter's slow nodes HANDOVER_LEAD before each stretch of the count it measures. With whole, one ring
    run covers the whole count instead."""
    guess = START_GUESS.get(point.process, START_GUESS["tt"]) * STEP ** band
    settled = simulate(point, place, band, control, guess, source_stepping=source_stepping).frequency
    stretch = (MEASURE_CYCLES + SPARE_PERIODS) / settled
    count = ENABLE_AT + SEARCH_START
    if whole:
        offsets = [0.0]
    else:
        offsets = [0.0, (SEARCH_COUNT - stretch) / 2, SEARCH_COUNT - stretch]
    states, enabled = converter_states(point, place, control,
                                       [count + offset - HANDOVER_LEAD for offset in offsets])
    # the ring run's zero is its handover, HANDOVER_LEAD and EN's own delay ahead of the stretch
    lead = enabled - ENABLE_AT + HANDOVER_LEAD
    if whole:
        name = f"start_band{band:02d}_{control.lower()}"
        stop = float(f"{lead + SEARCH_COUNT + 1e-9:.6g}")
        table = handed_over(point, place, name, band, control, settled, states[0], stop, source_stepping)
        return start_error(table["time"], table["v(ck)"], point.vdd / 2, lead - SEARCH_START, settled)

    frequencies = []
    for index, state in enumerate(states):
        name = f"start_band{band:02d}_{control.lower()}_{index}"
        stop = float(f"{lead + stretch:.6g}")
        table = handed_over(point, place, name, band, control, settled, state, stop, source_stepping)
        frequencies.append(measure(table, point.vdd, lead, stop).frequency)
    return sampled_error(frequencies, settled)


def band_table(point, place, source_stepping=False):
    found = {}
    for tap in TAPS:
        top = GUESS.get(point.process, GUESS["tt"]) / (1.2 if tap == "VLO" else 1.0)
        remaining, measured = list(BANDS), {}
        while remaining:
            group = leading_group(extrapolated(measured, remaining, top))
            margin = EXTRAPOLATED_MARGIN if len(measured) > 1 else FIRST_GUESS_MARGIN
            for band, run in sweep(point, place, tap, group, margin=margin, source_stepping=source_stepping).items():
                found[band, tap] = run
                measured[band] = run.frequency
            remaining = remaining[len(group):]
    return found


def write_table(found, path):
    table = [(band, found[band, "VLO"].frequency, found[band, "VHI"].frequency) for band in sorted(BANDS)]
    percent = dict(ringbands.overlaps(table))
    lines = ["band f_vlo_ghz f_vhi_ghz overlap_pct both_high_ps both_low_ps duty_pct power_vhi_mw"]
    for band, low, high in table:
        runs = [found[band, tap] for tap in TAPS]
        lines.append(" ".join([f"{band}", f"{low / 1e9:.4f}", f"{high / 1e9:.4f}",
                               f"{percent[band]:.2f}" if band in percent else "-",
                               f"{1e12 * max(run.high_overlap for run in runs):.2f}",
                               f"{1e12 * max(run.low_overlap for run in runs):.2f}",
                               f"{100 * min(run.duty for run in runs):.1f}-{100 * max(run.duty for run in runs):.1f}",
                               f"{1e3 * found[band, 'VHI'].power:.3f}"]))
    path.write_text("\n".join(lines) + "\n")
    return table


def solve(point, place, band, target, start, source_stepping=False):
    """VCTRL at which CK runs at target, by secant steps from start."""
    control, run = start, simulate(point, place, band, start, target, source_stepping=source_stepping)
    previous = None
    for _ in range(8):
        if abs(run.frequency / target - 1) < SOLVE_TOLERANCE:
            return control, run
        if previous is None:
            step = 0.03 if run.frequency < target else -0.03
        else:
            slope = (run.frequency - previous[1].frequency) / (control - previous[0])
            step = (target - run.frequency) / slope
        previous = (control, run)
        control = round(control + max(-0.15, min(0.15, step)), 6)
        run = simulate(point, place, band, control, run.frequency, source_stepping=source_stepping)
    raise spicerun.SimulationError(f"band {band}: no VCTRL found for {target / 1e9:.4f} GHz")


def vi_power(point, place, control):
    name = f"vi_{1e3 * control:.1f}mv"
    text = f"""* V-I converter alone, VCTRL at {control:.4f} V
{spicerun.includes(point, place)}
.option rshunt=1e9
vsup vdd 0 {{vdd}}
vcontrol vctrl 0 {control:.6g}
xvi vctrl vdd pb nb vdd 0 vco_vi
.control
op
print -i(vsup)
echo run_complete
.endc
.end
"""
    return point.vdd * spicerun.measured(spicerun.run(text, place, name), "-i(vsup)")


def enable_check(point, place, band, source_stepping=False):
    """Supply current and clock levels with EN low, and the delay from EN rising to the first CK rise."""
    name = f"enable_band{band:02d}"
    # the V-I converter's floor amplifier takes about 100 ns to slew C17 from off
    rise, stop = ENABLE_AT, ENABLE_AT + 40e-9
    spicerun.run(deck(point, place, name, band, "VMID", 1 / 6e9, stop, enable_at=rise, source_stepping=source_stepping),
                 place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    time, vdd = table["time"], point.vdd
    before = (time > rise / 2) & (time < rise)
    current = -ringbands.mean(time, table["i(vsup)"], rise / 2, rise)
    enabled = edges.crossings(time, table["v(en)"], vdd / 2, "rise")
    first = edges.crossings(time, table["v(ck)"], vdd / 2, "rise")
    if enabled.size == 0 or first.size == 0:
        raise spicerun.SimulationError(f"{name}: EN or CK never rose")
    return current, table["v(ck)"][before].max(), table["v(ckb)"][before].min(), first[0] - enabled[0]


def drift(place, band, name, first, second, lines, source_stepping=False):
    """Lock at LOCK_OFFSET above the VMID frequency at the first point, then find the VCTRL that holds that
    frequency at the second, and say how much of the half-window the move takes. Where the clamp cannot reach
    the target, the move is estimated from the local gain."""
    mid = LADDER["VMID"] * first.vdd
    target = LOCK_OFFSET * simulate(first, place, band, mid, 6e9, source_stepping=source_stepping).frequency
    locked, _ = solve(first, place, band, target, mid + 0.04, source_stepping=source_stepping)
    moved = simulate(second, place, band, locked, target, source_stepping=source_stepping).frequency
    low, high = LADDER["VLO"] * second.vdd, LADDER["VHI"] * second.vdd
    half = (LADDER["VHI"] - LADDER["VMID"]) * second.vdd
    clamp = low if moved > target else high
    room = abs(clamp - locked)
    at_clamp = simulate(second, place, band, clamp, target, source_stepping=source_stepping).frequency
    lines.append(f"{name}: lock at {locked:.4f} V for {target / 1e9:.4f} GHz; at fixed VCTRL the ring moves "
                 f"{100 * (moved / target - 1):+.2f}%")
    if (moved - target) * (at_clamp - target) <= 0:
        again, _ = solve(second, place, band, target, locked, source_stepping=source_stepping)
        move = again - locked
        where = f"relock at {again:.4f} V needs"
    else:
        below = simulate(second, place, band, locked - KVCO_SPAN, target, source_stepping=source_stepping).frequency
        above = simulate(second, place, band, locked + KVCO_SPAN, target, source_stepping=source_stepping).frequency
        move = (target - moved) * 2 * KVCO_SPAN / (above - below)
        where = (f"the clamp at {clamp:.4f} V leaves the ring {100 * (at_clamp / target - 1):+.2f}% off, so the "
                 f"band cannot hold the lock; from the local gain relock would need")
    lines.append(f"{name}: {where} a move of {1e3 * move:+.1f} mV, {100 * abs(move) / half:.0f}% of the "
                 f"half-window ({1e3 * half:.1f} mV) and {100 * abs(move) / room:.0f}% of the {1e3 * room:.1f} mV "
                 f"from the lock point to the clamp")


def study(point, place, found, source_stepping=False):
    """Oscillator gain and power at 6 GHz, the clock overlap over every band, enable, and drift after lock."""
    lines = []
    vdd = point.vdd
    middle = {band: (found[band, "VLO"].frequency * found[band, "VHI"].frequency) ** 0.5 for band in BANDS}
    candidates = sorted(BANDS, key=lambda band: abs(middle[band] / 6e9 - 1))[:2]
    runs = {band: simulate(point, place, band, LADDER["VMID"] * vdd, middle[band], source_stepping=source_stepping)
            for band in candidates}
    band = min(candidates, key=lambda band: abs(runs[band].frequency / 6e9 - 1))
    lines.append(f"band for 6 GHz: {band}, {runs[band].frequency / 1e9:.4f} GHz at VMID")

    control, run = solve(point, place, band, 6e9, LADDER["VMID"] * vdd, source_stepping=source_stepping)
    below = simulate(point, place, band, control - KVCO_SPAN, 6e9, source_stepping=source_stepping).frequency
    above = simulate(point, place, band, control + KVCO_SPAN, 6e9, source_stepping=source_stepping).frequency
    kvco = (above - below) / (2 * KVCO_SPAN)
    v1 = simulate(point, place, band, "V1", 6e9, source_stepping=source_stepping).frequency
    v2 = simulate(point, place, band, "V2", 6e9, source_stepping=source_stepping).frequency
    trimmed = (v2 - v1) / ((LADDER["V2"] - LADDER["V1"]) * vdd)
    lines += [f"VCTRL for 6 GHz: {control:.4f} V",
              f"Kvco at 6 GHz: {kvco / 1e9:.3f} GHz/V, {kvco / 6e9:.3f} f per volt",
              f"Kvco from V1 to V2 in band {band}: {trimmed / 1e9:.3f} GHz/V"]

    vi = vi_power(point, place, control)
    lines += [f"power at 6 GHz: {1e3 * run.power:.3f} mW in all, V-I {1e3 * vi:.3f} mW, "
              f"ring and splitter {1e3 * (run.power - vi):.3f} mW",
              f"CK and CKB at 6 GHz: both high {1e12 * run.high_overlap:.2f} ps, both low "
              f"{1e12 * run.low_overlap:.2f} ps, CK duty {100 * run.duty:.1f}%"]
    every = list(found.values())
    lines.append(f"CK and CKB over all bands at VLO and VHI: both high at most "
                 f"{1e12 * max(r.high_overlap for r in every):.2f} ps, both low at most "
                 f"{1e12 * max(r.low_overlap for r in every):.2f} ps, CK duty "
                 f"{100 * min(r.duty for r in every):.1f} to {100 * max(r.duty for r in every):.1f}%")

    current, ck, ckb, delay = enable_check(point, place, band, source_stepping=source_stepping)
    lines.append(f"EN low: supply current {1e9 * current:.1f} nA, CK at most {1e3 * ck:.1f} mV, CKB at least "
                 f"{ckb:.4f} V; first CK rise {1e12 * delay:.1f} ps after EN")

    for name, first, second in [
            ("supply 0.665 to 0.735 V", dict(vdd=0.665), dict(vdd=0.735)),
            ("supply 0.735 to 0.665 V", dict(vdd=0.735), dict(vdd=0.665)),
            ("temperature 0 to 105 C", dict(temp=0), dict(temp=105)),
            ("temperature 105 to 0 C", dict(temp=105), dict(temp=0))]:
        drift(place, band, name, spicerun.corner(point.process, **first), spicerun.corner(point.process, **second),
              lines, source_stepping)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand (default: SIGNOFF_* or tt)")
    parser.add_argument("--temp", type=float, help="temperature in degrees C when run by hand")
    parser.add_argument("--vdd", type=float, help="supply in volts when run by hand")
    parser.add_argument("--wire", type=float, help="wire load factor when run by hand")
    parser.add_argument("--study", action="store_true",
                        help="also measure gain, power, clock overlap, enable and drift, into study.txt")
    parser.add_argument("--start", action="store_true",
                        help="only the start from EN against the settled ring, instead of the bands")
    parser.add_argument("--whole", action="store_true",
                        help="with --start, run the ring through the whole count instead of three stretches")
    args = parser.parse_args()
    changes = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd), ("wire", args.wire))
               if value is not None}
    point = spicerun.corner(args.corner, **changes)
    if changes:
        point.name += "".join(f"_{key}{value:g}" for key, value in changes.items())
    # spicerun writes its own header.spice, which would overwrite signoff's in SIGNOFF_DIR
    place = spicerun.folder("ring_start" if args.start else "ring", point) / "decks"
    place.mkdir(exist_ok=True)

    if args.start:
        error = start_check(point, place, whole=args.whole, source_stepping=True)
        print(f"start in band 0 at VMID: {error:+.3f}% at the first band count", file=sys.stderr)
        spicerun.figure("start_error_pct", abs(error))
        return

    found = band_table(point, place, source_stepping=True)
    table = write_table(found, place.parent / "ring_bands.txt")
    if args.study:
        lines = study(point, place, found, source_stepping=True)
        (place.parent / "study.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines), file=sys.stderr)

    # A gap between two bands breaks the span: the figures then give the stretch that holds 5 GHz.
    low, high, overlap = ringbands.span(table)
    spicerun.figure("fmin_ghz", low / 1e9)
    spicerun.figure("fmax_ghz", high / 1e9)
    spicerun.figure("overlap_pct", overlap)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ringbands.MeasureError, edges.MeasureError) as error:
        sys.exit(f"ring: {error}")
