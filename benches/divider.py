#!/usr/bin/env python3
"""Divider bench: splitter, prescaler and swallow counters on transistors, one transient per input frequency."""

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

# transistor instances of the deck, for the mismatch bench
PARTS = {"xring2": "vco_stage", "xring3": "vco_stage", "xsplit": "vco_split", "xpsc": "prescaler", "xswc": "swallow",
         "xfd1": "swc_inv", "xfd2": "swc_inv", "xnb2": "swc_inv", "xnb1": "swc_inv", "xnb0": "swc_inv",
         "xna1": "swc_inv", "xna0": "swc_inv"}

# held while the counters leave their power-up state, then one terminal count each
START = 16
SETTLE = 2
SEQUENCE = (24, 19, 22, 17, 20, 23, 18, 21, 16)

# the logic writes NB and NA from a register clocked by FDIV
WRITE_DELAY = 100e-12

# ASAP7 transients can lose convergence at steps above 3 ps (5 ps failed at ff)
LONGEST_STEP = 3e-12

# The deck starts with every node at 0 V and ramps the supply, as at power-up, since the operating point of the whole
# divider does not always converge. The sequencer is held reset until FDIV has settled after the ramp.
RAMP = 100e-12
RELEASE = 300e-12


def state_table():
    """The N sequencer: one state for each FDIV rising edge, outputs inverted for the inverting drivers."""
    values = [START] * SETTLE + list(SEQUENCE)
    lines = ["* state  nb2 nb1 nb0 na1 na0 (inverted)  input -> next"]
    for state, n in enumerate(values):
        b, a = divmod(n, 4)
        bits = [(b >> 2) & 1, (b >> 1) & 1, b & 1, (a >> 1) & 1, a & 1]
        code = " ".join(f"{1 - bit}s" for bit in bits)
        following = min(state + 1, len(values) - 1)
        lines.append(f"{state} {code} 0 -> {following}")
        lines.append(f"{state} {code} 1 -> {following}")
    return "\n".join(lines) + "\n"


def deck(point, place, name, frequency, stop, control=()):
    period = 1 / frequency
    lines = "\n".join(control)
    step = min(period / 50, LONGEST_STEP)
    ring, bias, code = clocks.ring_stages(point, place, frequency)
    return f"""* divider at {frequency / 1e9:g} GHz
{spicerun.includes(point, place, ["prescaler", "swallow"])}
.option method=trap

vsup vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})

{ring}

* The splitter is driven as in the ring: RING2 comes from a ring stage and also drives the third stage. A full-swing
* sine stands in for RING1, whose edges in a three-stage ring are about as round.
vring1 ring1 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6g} 0 0 90)
xring2 ring1 vdd {bias} {code} ring2 vdd 0 vco_stage
xring3 ring2 vdd {bias} {code} ring3 vdd 0 vco_stage

* CK and CKB carry the prescaler alone, as in the top level
xsplit ring2 ck ckb vdd 0 vco_split
xpsc ck ckb mc fp vdd 0 prescaler
xswc fp nb2 nb1 nb0 na1 na0 mc fdiv vdd 0 swallow

* FDIV into the detector and the logic's register
xfd1 fdiv fdl1 vdd 0 swc_inv
xfd2 fdiv fdl2 vdd 0 swc_inv

* N written after each FDIV rising edge, through real drivers
vrst rst 0 pwl(0 {{vdd}} {RAMP:.3g} {{vdd}} {RELEASE:.3g} 0)
.model seq_adc adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1p fall_delay=1p)
.model seq_state d_state(clk_delay={WRITE_DELAY:.3g} reset_delay={WRITE_DELAY:.3g} state_file="{name}_states.txt" reset_state=0)
.model seq_low d_pulldown(load=0)
.model seq_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
alow zero seq_low
aclk [fdiv rst] [dfdiv drst] seq_adc
aseq [zero] dfdiv drst [d4 d3 d2 d1 d0] seq_state
adac [d4 d3 d2 d1 d0] [s4 s3 s2 s1 s0] seq_dac
xnb2 s4 nb2 vdd 0 swc_inv
xnb1 s3 nb1 vdd 0 swc_inv
xnb0 s2 nb0 vdd 0 swc_inv
xna1 s1 na1 vdd 0 swc_inv
xna0 s0 na0 vdd 0 swc_inv

.control
{lines}
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.6g} 0 {step:.3g} uic
wrdata {name}.txt v(ring2) v(ck) v(ckb) v(xpsc.q1) v(fp) v(mc) v(fdiv) v(nb2) v(nb1) v(nb0) v(na1) v(na0)
rusage all
echo run_complete
.endc
.end
"""


def simulate(point, place, frequency, control=()):
    """One transient through the whole sequence. Its length allows the sequencer's reset, six FP periods for the first
    terminal count, one period more at START before the changes begin, the sequence and two cycles to spare. Lines
    in control run before the transient."""
    period = 1 / frequency
    stop = float(f"{RELEASE + (6 * 5 + (SETTLE - 1) * (START + 1) + sum(SEQUENCE) + 2) * period:.6g}")
    name = f"divider_{frequency / 1e9:g}ghz"
    (place / f"{name}_states.txt").write_text(state_table())
    spicerun.run(deck(point, place, name, frequency, stop, control), place, name)
    return spicerun.waves(place / f"{name}.txt", until=stop)


def check(point, table, frequency):
    """The values of N that miscount at this frequency, the worst modulus-control loop delay in input cycles and the
    worst CK/CKB overlap."""
    time, vdd, period = table["time"], point.vdd, 1 / frequency
    rises = edges.crossings(time, table["v(fdiv)"], vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    falls = edges.crossings(time, table["v(fdiv)"], vdd / 2, "fall")

    # the code on the pins when the counters load it, at the FDIV falling edge inside each period
    bits = [table[f"v({name})"] for name in ("nb2", "nb1", "nb0", "na1", "na0")]
    codes = divmeasure.divide_codes(time, bits, [falls[falls > rise][0] for rise in rises[:-1]], vdd)
    changed = [index for index, code in enumerate(codes) if code != START]
    if not changed:
        raise spicerun.SimulationError(f"N never left {START}")
    first = changed[0]
    if codes[first:first + len(SEQUENCE)] != list(SEQUENCE[:len(codes) - first]):
        raise spicerun.SimulationError(f"the sequencer wrote {codes[first:]}, not {list(SEQUENCE)}")
    wrong = divmeasure.miscounted(rises, period, SEQUENCE, first)

    # The 2/3 core divides by 3 only if M has fallen by the CK edge two input cycles after the one that let Q1 fall
    # and raised QA; that is the operation margin of Yan, Biyani and O (JSSC 1999, Section III). FP is QA, and the
    # counters move MC on FP's rising edge into the same modulus gate, so the delay from that CK edge to MC settled at
    # the gate is the part of the two cycles that the counters take. What is left must cover the gate and the core
    # latch's setup, which the prescaler bench measures.
    delay = None
    if frequency == LOOP:
        delay = divmeasure.loop_delay(time, table["v(ck)"], table["v(xpsc.q1)"], table["v(fp)"], table["v(mc)"],
                                      vdd, rises[first]) / period
    overlap = divmeasure.clock_overlap(time, table["v(ck)"], table["v(ckb)"], vdd, RELEASE)
    seen = min(max(rises.size - 1 - first, 0), len(SEQUENCE))
    print(f"divider: {frequency / 1e9:g} GHz, {seen} of {len(SEQUENCE)} periods seen, "
          f"miscounted N {sorted(wrong) or 'none'}, overlap {overlap * 1e12:.2f} ps", file=sys.stderr, flush=True)
    return wrong, delay, overlap


def toggles(point, table, frequency):
    """Whether FP divides by 4 or 5 in every period after the sequencer's release, to the end of the run."""
    time, period = table["time"], 1 / frequency
    rises = edges.crossings(time, table["v(fp)"], point.vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    running = divmeasure.keeps_dividing(rises, period, time[-1])
    ratios = sorted({int(ratio) for ratio in np.round(divmeasure.lengths(rises, period))}) if rises.size > 1 else []
    print(f"divider: {frequency / 1e9:g} GHz, FP divides by {ratios or 'nothing'}, "
          f"{'still' if running else 'not'} dividing by 4 or 5", file=sys.stderr, flush=True)
    return running


def main():
    point = spicerun.corner()
    place = spicerun.folder("divider", point)
    miscounts, overlaps = {}, {}
    delay = None
    for frequency in sorted(CORE + WIDE):
        wrong, found, overlaps[frequency] = check(point, simulate(point, place, frequency), frequency)
        miscounts[frequency] = len(wrong)
        delay = found if found is not None else delay
    if delay is None:
        raise edges.MeasureError("no modulus-control delay at the loop frequency")
    running = toggles(point, simulate(point, place, TOGGLE), TOGGLE)
    spicerun.figure("miscounts", sum(miscounts[frequency] for frequency in CORE))
    spicerun.figure("mc_delay_cycles", delay, digits=4)
    spicerun.figure("miscounts_wide", sum(miscounts[frequency] for frequency in WIDE))
    spicerun.figure("overlap_ps", max(overlaps.values()) * 1e12, digits=4)
    spicerun.figure("toggles_75", int(running))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"divider: {error}")
