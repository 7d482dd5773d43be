#!/usr/bin/env python3
"""Divider bench: splitter, prescaler and swallow counters on transistors. One transient steps the input through
every frequency and writes N through 16 to 24 at each; a shorter one at a finer step gives the CK/CKB overlap."""

import re
import sys

import numpy as np

import clocks
import divmeasure
import edges
import spicerun

CORE = (3.6e9, 5.0e9, 6.6e9)
WIDE = (3.4e9, 7.0e9)
LOOP = 6.6e9

# above every band's VHI after drift: the prescaler must still divide by 4 or 5 so that the loop pulls back
TOGGLE = 7.5e9

# The counting run starts at its highest input, where the counters' start costs least, and ends with TOGGLE, so
# that a prescaler that stops there leaves the other frequencies judged.
COUNTED = (7.0e9, 6.6e9, 5.0e9, 3.6e9, 3.4e9, TOGGLE)

# transistor instances of the counting deck, for the mismatch bench
PARTS = {"xring2": "vco_stage", "xring3": "vco_stage", "xsplit": "vco_split", "xpsc": "prescaler", "xswc": "swallow",
         "xfd1": "swc_inv", "xfd2": "swc_inv", "xnb2": "swc_inv", "xnb1": "swc_inv", "xnb0": "swc_inv",
         "xna1": "swc_inv", "xna0": "swc_inv"}

# instances of the overlap deck that also stand in the counting deck
CLOCK_PARTS = ("xring2", "xring3", "xsplit", "xpsc")

# held while the counters leave their power-up state, then one terminal count each; a frequency after the first
# takes over in one N = START period ahead of its sequence
START = 16
SETTLE = 2
SEQUENCE = (24, 19, 22, 17, 20, 23, 18, 21, 16)

# No N is judged at TOGGLE, so the run ends after the first four of the sequence, which swallow A = 0, 3, 2 and 1
# input cycles and so hold every run of divide-by-5 periods that any N gives the prescaler.
TOGGLE_PERIODS = 4

# the logic writes NB and NA from a register clocked by FDIV
WRITE_DELAY = 100e-12

# A miscount needs the FDIV and FP edges to a small share of a cycle, and a 6 ps step moves them by under 2 ps
# against a 3 ps step (ss, 0 C, 3.6 GHz). Steps of 7 ps and more always lose convergence, and 6 ps lost it at tt and
# ff, so the count starts at 5 ps.
COUNT_STEPS = (5e-12, 4e-12, 3e-12)

# A 3 ps step reads the overlap low, by 0.1 to 0.35 ps at ss and 0 C and by 0.45 ps for one mismatch seed, and
# lets it wander from cycle to cycle. At 1 ps it repeats with the prescaler's state and lies within 0.09 ps of the
# figure at 0.5 ps, so a few FP periods of each frequency give the worst. The mismatch bench, whose margin is
# thinner, takes 0.5 ps.
OVERLAP_STEPS = (1e-12, 0.8e-12)
FINE_STEPS = (0.5e-12, 0.4e-12)
OVERLAP_SKIP = 3
OVERLAP_CYCLES = 18
OVERLAP_START = 10

# The deck starts with every node at 0 V and ramps the supply, as at power-up, since the operating point of the whole
# divider does not always converge. The sequencer is held reset until FDIV has settled after the ramp.
RAMP = 100e-12
RELEASE = 300e-12
HELD_STEP = 3e-12


def select_nets(frequencies):
    return [f"sel{index}" for index in range(len(frequencies))]


def values(frequencies):
    """N and the index of the input frequency for each state of the sequencer."""
    found = [(START, 0)] * SETTLE + [(n, 0) for n in SEQUENCE]
    for index in range(1, len(frequencies)):
        found += [(START, index)] + [(n, index) for n in SEQUENCE]
    return found


def state_table(frequencies):
    """The sequencer: one state for each FDIV rising edge. Outputs are the code, inverted for the inverting drivers,
    then one select line for each frequency."""
    entries = values(frequencies)
    lines = ["* state  nb2 nb1 nb0 na1 na0 (inverted)  select  input -> next"]
    for state, (n, chosen) in enumerate(entries):
        b, a = divmod(n, 4)
        bits = [1 - ((b >> 2) & 1), 1 - ((b >> 1) & 1), 1 - (b & 1), 1 - ((a >> 1) & 1), 1 - (a & 1)]
        bits += [int(index == chosen) for index in range(len(frequencies))]
        code = " ".join(f"{bit}s" for bit in bits)
        following = min(state + 1, len(entries) - 1)
        lines.append(f"{state} {code} 0 -> {following}")
        lines.append(f"{state} {code} 1 -> {following}")
    return "\n".join(lines) + "\n"


def stop_time(frequencies):
    """The reset, six FP periods for the first terminal count and one period more at START at the first frequency,
    then each frequency's change-over period and sequence (its first TOGGLE_PERIODS at TOGGLE), and two cycles to
    spare."""
    moment = RELEASE + (6 * 5 + (SETTLE - 1) * (START + 1)) / frequencies[0]
    for index, frequency in enumerate(frequencies):
        sequence = SEQUENCE[:TOGGLE_PERIODS] if frequency == TOGGLE else SEQUENCE
        moment += (sum(sequence) + (START if index else 0)) / frequency
    return float(f"{moment + 2 / frequencies[-1]:.6g}")


def deck(point, place, name, frequencies, stop, control=(), step=COUNT_STEPS[0]):
    lines = "\n".join(control)
    select = select_nets(frequencies)
    ring, bias, code = clocks.ring_select(point, place, frequencies, select)
    digital = " ".join(f"d{bit}" for bit in range(5 + len(frequencies)))
    held = " ".join(f"{moment:.4g} {{vdd}}" for moment in np.arange(RAMP + HELD_STEP, 2 * RELEASE, HELD_STEP))
    levels = " ".join(f"s{bit}" for bit in range(5)) + " " + " ".join(select)
    return f"""* divider at {' '.join(f'{frequency / 1e9:g}' for frequency in frequencies)} GHz
{spicerun.includes(point, place, ["prescaler", "swallow"])}
.option method=trap

* The flat points after the ramp are breakpoints that hold the step near {HELD_STEP * 1e12:g} ps until the reset has
* settled, since the counting step lost convergence there at tt.
vsup vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}} {held})

{ring}

* The splitter is driven as in the ring: RING2 comes from a ring stage and also drives the third stage. A full-swing
* sine stands in for RING1, whose edges in a three-stage ring are about as round.
{clocks.stepped_sine(frequencies, select)}
xring2 ring1 vdd {bias} {code} ring2 vdd 0 vco_stage
xring3 ring2 vdd {bias} {code} ring3 vdd 0 vco_stage

* CK and CKB carry the prescaler alone, as in the top level
xsplit ring2 ck ckb vdd 0 vco_split
xpsc ck ckb mc fp vdd 0 prescaler
xswc fp nb2 nb1 nb0 na1 na0 mc fdiv vdd 0 swallow

* FDIV into the detector and the logic's register
xfd1 fdiv fdl1 vdd 0 swc_inv
xfd2 fdiv fdl2 vdd 0 swc_inv

* N and the input frequency written after each FDIV rising edge, N through real drivers
vrst rst 0 pwl(0 {{vdd}} {RAMP:.3g} {{vdd}} {RELEASE:.3g} 0)
.model seq_adc adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1p fall_delay=1p)
.model seq_state d_state(clk_delay={WRITE_DELAY:.3g} reset_delay={WRITE_DELAY:.3g} state_file="{name}_states.txt" reset_state=0)
.model seq_low d_pulldown(load=0)
.model seq_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
alow zero seq_low
aclk [fdiv rst] [dfdiv drst] seq_adc
aseq [zero] dfdiv drst [{digital}] seq_state
adac [{digital}] [{levels}] seq_dac
xnb2 s0 nb2 vdd 0 swc_inv
xnb1 s1 nb1 vdd 0 swc_inv
xnb0 s2 nb0 vdd 0 swc_inv
xna1 s3 na1 vdd 0 swc_inv
xna0 s4 na0 vdd 0 swc_inv

.control
{lines}
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.6g} 0 {step:.3g} uic
wrdata {name}.txt v(ck) v(xpsc.q1) v(fp) v(mc) v(fdiv) v(nb2) v(nb1) v(nb0) v(na1) v(na0)
rusage all
echo run_complete
.endc
.end
"""


def converged(make, place, name, steps):
    """Runs the deck that make gives for each step in turn, until one run keeps its convergence to the end. ASAP7
    transients here lose it now and then at any step, mostly while the supply ramps, so a run that stopped on a
    time step too small is run again at the next step; any other failure stands."""
    for step in steps:
        try:
            return spicerun.run(make(step), place, name)
        except spicerun.SimulationError:
            log = place / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            lost = re.search(r"timestep too small; time = (\S+),", text, re.I)
            if not lost or step == steps[-1]:
                raise
            log.replace(place / f"{name}_lost_{step * 1e12:g}ps.log")
            print(f"note: {name} lost convergence at {float(lost[1]) * 1e9:.3f} ns with a {step * 1e12:g} ps step, "
                  f"run again", file=sys.stderr, flush=True)


def simulate(point, place, frequencies, control=()):
    """One counting transient through every frequency in turn. Lines in control run before the transient."""
    stop = stop_time(frequencies)
    name = "divider_count"
    (place / f"{name}_states.txt").write_text(state_table(frequencies))
    converged(lambda step: deck(point, place, name, frequencies, stop, control, step), place, name, COUNT_STEPS)
    return spicerun.waves(place / f"{name}.txt", until=stop)


def sequence_starts(point, table, frequencies):
    """The rising FDIV edges after the release, and for each frequency the index of the edge that starts its
    sequence, None where the run never got there."""
    time, vdd = table["time"], point.vdd
    rises = edges.crossings(time, table["v(fdiv)"], vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    falls = edges.crossings(time, table["v(fdiv)"], vdd / 2, "fall")

    # the code on the pins when the counters load it, at the FDIV falling edge inside each period
    bits = [table[f"v({name})"] for name in ("nb2", "nb1", "nb0", "na1", "na0")]
    moments = [falls[falls > rise][0] for rise in rises[:-1] if np.any(falls > rise)]
    codes = divmeasure.divide_codes(time, bits, moments, vdd)
    changed = [index for index, code in enumerate(codes) if code != START]
    if not changed:
        raise spicerun.SimulationError(f"N never left {START}")
    first = changed[0]
    expected = [n for n, _ in values(frequencies)][SETTLE:]
    if codes[first:first + len(expected)] != expected[:len(codes) - first]:
        raise spicerun.SimulationError(f"the sequencer wrote {codes[first:]}, not {expected}")
    starts = []
    for index in range(len(frequencies)):
        start = first + index * (len(SEQUENCE) + 1)
        starts.append(start if start < rises.size else None)
    return rises, starts


def count(point, table, frequencies):
    """The values of N that miscount at each counted frequency, the worst modulus-control loop delay in input cycles
    at LOOP, and whether the prescaler keeps dividing by 4 or 5 at TOGGLE."""
    time, vdd = table["time"], point.vdd
    rises, starts = sequence_starts(point, table, frequencies)
    wrong, delay, running = {}, None, None
    for frequency, start in zip(frequencies, starts):
        period = 1 / frequency
        if frequency == TOGGLE:
            running = start is not None and toggles(point, table, frequency, rises[start])
            continue
        wrong[frequency] = set(SEQUENCE) if start is None else divmeasure.miscounted(rises, period, SEQUENCE, start)
        seen = 0 if start is None else min(max(rises.size - 1 - start, 0), len(SEQUENCE))
        print(f"divider: {frequency / 1e9:g} GHz, {seen} of {len(SEQUENCE)} periods seen, "
              f"miscounted N {sorted(wrong[frequency]) or 'none'}", file=sys.stderr, flush=True)

        # The 2/3 core divides by 3 only if M has fallen by the CK edge two input cycles after the one that let Q1
        # fall and raised QA; that is the operation margin of Yan, Biyani and O (JSSC 1999, Section III). FP is QA,
        # and the counters move MC on FP's rising edge into the same modulus gate, so the delay from that CK edge to
        # MC settled at the gate is the part of the two cycles that the counters take. What is left must cover the
        # gate and the core latch's setup, which the prescaler bench measures.
        if frequency == LOOP and start is not None and start + len(SEQUENCE) < rises.size:
            delay = divmeasure.loop_delay(time, table["v(ck)"], table["v(xpsc.q1)"], table["v(fp)"], table["v(mc)"],
                                          vdd, rises[start], rises[start + len(SEQUENCE)]) / period
    return wrong, delay, running


def toggles(point, table, frequency, start):
    """Whether FP divides by 4 or 5 in every period from start to the end of the run."""
    time, period = table["time"], 1 / frequency
    rises = edges.crossings(time, table["v(fp)"], point.vdd / 2, "rise")
    rises = rises[rises > start]
    running = divmeasure.keeps_dividing(rises, period, time[-1])
    ratios = sorted({int(ratio) for ratio in np.round(divmeasure.lengths(rises, period))}) if rises.size > 1 else []
    print(f"divider: {frequency / 1e9:g} GHz, FP divides by {ratios or 'nothing'}, "
          f"{'still' if running else 'not'} dividing by 4 or 5", file=sys.stderr, flush=True)
    return running


def overlap_schedule(frequencies):
    """Start and stop of each frequency's stretch of the overlap run; the first also holds the supply ramp."""
    return clocks.stretches(frequencies, OVERLAP_CYCLES, OVERLAP_START)


def overlap_deck(point, place, name, stretches, control=(), step=OVERLAP_STEPS[0]):
    frequencies = [frequency for frequency, _, _ in stretches]
    select = select_nets(frequencies)
    sources = []
    for index, (_, start, stop) in enumerate(stretches):
        points = [(0.0, 0.0)]
        if index:
            points += [(start, 0.0), (start + 10e-12, point.vdd)]
        else:
            points = [(0.0, point.vdd)]
        if index < len(stretches) - 1:
            points += [(stop, point.vdd), (stop + 10e-12, 0.0)]
        sources.append(f"v{select[index]} {select[index]} 0 {clocks.pwl(points)}")
    ring, bias, code = clocks.ring_select(point, place, frequencies, select)
    stop = stretches[-1][2]
    return f"""* clock overlap at {' '.join(f'{frequency / 1e9:g}' for frequency in frequencies)} GHz
{spicerun.includes(point, place, ["prescaler"])}
.option method=trap

vsup vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})

{ring}

{chr(10).join(sources)}
{clocks.stepped_sine(frequencies, select)}
xring2 ring1 vdd {bias} {code} ring2 vdd 0 vco_stage
xring3 ring2 vdd {bias} {code} ring3 vdd 0 vco_stage

* CK and CKB carry the prescaler alone and FP the counters' clock buffer, as in the top level. A toggle flop on the
* buffer stands in for the counters, so that the prescaler divides by 4 and 5 in turn.
xsplit ring2 ck ckb vdd 0 vco_split
xpsc ck ckb mc fp vdd 0 prescaler
xfpload fp ckp ckn vdd 0 swc_ckgen
xmcff ckp mcq mcqb vdd 0 psc_tff
xmcd mcqb mc vdd 0 psc_inv

.control
{chr(10).join(control)}
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.6g} 0 {step:.3g} uic
wrdata {name}.txt v(ck) v(ckb) v(fp)
rusage all
echo run_complete
.endc
.end
"""


def overlaps(point, place, frequencies, control=(), steps=OVERLAP_STEPS, measure=divmeasure.clock_overlap):
    """Longest CK/CKB overlap at each frequency, read by measure over its stretch less the first OVERLAP_SKIP cycles.
    Each stretch must hold an FP period of 4 and one of 5 input cycles, so that the prescaler's load passes through
    every state."""
    stretches = overlap_schedule(frequencies)
    name = "divider_overlap"
    converged(lambda step: overlap_deck(point, place, name, stretches, control, step), place, name, steps)
    table = spicerun.waves(place / f"{name}.txt", until=stretches[-1][2])
    time, vdd = table["time"], point.vdd
    fp_rises = edges.crossings(time, table["v(fp)"], vdd / 2, "rise")
    found = {}
    for frequency, start, stop in stretches:
        begin = start + (OVERLAP_START if start == 0 else OVERLAP_SKIP) / frequency
        inside = fp_rises[(fp_rises > begin) & (fp_rises < stop)]
        ratios = set(np.round(divmeasure.lengths(inside, 1 / frequency)).astype(int)) if inside.size > 1 else set()
        if not {4, 5} <= ratios:
            raise edges.MeasureError(f"FP did not divide by both 4 and 5 at {frequency / 1e9:g} GHz "
                                     f"(periods of {sorted(ratios) or 'none'})")
        keep = (time >= begin) & (time <= stop)
        found[frequency] = measure(time[keep], table["v(ck)"][keep], table["v(ckb)"][keep], vdd)
        print(f"divider: {frequency / 1e9:g} GHz, overlap {found[frequency] * 1e12:.2f} ps", file=sys.stderr,
              flush=True)
    return found


def main():
    point = spicerun.corner()
    place = spicerun.folder("divider", point)

    # only divide_all_n is judged at doubled wire loads
    if point.wire != 1:
        frequencies = tuple(sorted(CORE, reverse=True))
        wrong, _, _ = count(point, simulate(point, place, frequencies), frequencies)
        spicerun.figure("miscounts", sum(len(wrong[frequency]) for frequency in CORE))
        return 0

    wrong, delay, running = count(point, simulate(point, place, COUNTED), COUNTED)
    if delay is None:
        raise edges.MeasureError("no modulus-control delay at the loop frequency")
    found = overlaps(point, place, sorted(CORE + WIDE, reverse=True))
    spicerun.figure("miscounts", sum(len(wrong[frequency]) for frequency in CORE))
    spicerun.figure("mc_delay_cycles", delay, digits=4)
    spicerun.figure("miscounts_wide", sum(len(wrong[frequency]) for frequency in WIDE))
    spicerun.figure("overlap_ps", max(found.values()) * 1e12, digits=4)
    spicerun.figure("toggles_75", int(bool(running)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"divider: {error}")
