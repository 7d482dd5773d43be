#!/usr/bin/env python3
import argparse
import sys

import clocks
import edges
import latchlevels
import spicerun

# stage output: (gate of its clocked nmos, gate of its pmos)
STAGES = {
    "a1": ("ckb", "ck"),
    "q1": ("ck", "ckb"),
    "a2": ("ckb", "ck"),
    "q2": ("ck", "ckb"),
}

LOW_FREQUENCY = 3.4e9
LOW_CYCLES = 24
OVERLAP_FREQUENCY = 6.0e9
OVERLAP_CYCLES = 16
GAPS = tuple(step * 1e-12 for step in range(11))
SETTLE_CYCLES = 6
LIFT_TARGET = 0.1
LIFT_SPAN = 30e-12


def deck(point, place, name, frequency, cycles, gap):
    ck, ckb = clocks.complementary(1 / frequency, cycles, point.vdd, gap=gap)
    stop = ck[-1][0] + 20e-12
    probes = " ".join(f"v(xdut.{stage})" for stage in STAGES)
    return f"""* (DP)2 stages of the prescaler, {name}
{spicerun.includes(point, place, ["prescaler"])}
.option method=trap

* supplies ramp from zero with no operating point, which the flops and floating dynamic nodes leave without
* a unique solution
vsup vdd 0 pwl(0 0 30p {{vdd}})

* The tolerance sweep sets the gap between CK and CKB, so the clocks come from sources through two inverters
* instead of the ring and splitter. CK and CKB carry the prescaler alone, as in the top level.
vck cks 0 {clocks.pwl(ck)}
vckb ckbs 0 {clocks.pwl(ckb)}
xck1 cks ck1 vdd 0 psc_inv
xck2 ck1 ck vdd 0 psc_inv
xckb1 ckbs ckb1 vdd 0 psc_inv
xckb2 ckb1 ckb vdd 0 psc_inv

* mc held high so that every stage is low in some window
vmc mcs 0 0
xmc mcs mc vdd 0 psc_inv

xdut ck ckb mc fp vdd 0 prescaler
* swallow counter input
cfp fp 0 2f

.control
set wr_singlescale
set wr_vecnames
tran 0.25p {stop:.6g} 0 0.5p uic
wrdata {name}.txt v(ck) v(ckb) {probes}
echo run_complete
.endc
.end
"""


def simulate(point, place, name, frequency, cycles, gap):
    spicerun.run(deck(point, place, name, frequency, cycles, gap), place, name)
    ck, _ = clocks.complementary(1 / frequency, cycles, point.vdd, gap=gap)
    table = spicerun.waves(place / f"{name}.txt", until=ck[-1][0])
    keep = table["time"] >= SETTLE_CYCLES / frequency
    return {key: value[keep] for key, value in table.items()}


def stage_waves(table, stage):
    nclock, pclock = STAGES[stage]
    return table["time"], table[f"v(xdut.{stage})"], table[f"v({nclock})"], table[f"v({pclock})"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand (default: SIGNOFF_* or tt)")
    parser.add_argument("--temp", type=float, help="temperature in degrees C when run by hand")
    parser.add_argument("--vdd", type=float, help="supply in volts when run by hand")
    args = parser.parse_args()
    changes = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd)) if value is not None}
    point = spicerun.corner(args.corner, **changes)
    # spicerun writes its own header.spice, which would overwrite signoff's in SIGNOFF_DIR, so decks go one level down
    place = spicerun.folder("latch", point) / "decks"
    place.mkdir(exist_ok=True)
    notes = []

    table = simulate(point, place, "low", LOW_FREQUENCY, LOW_CYCLES, 0.0)
    levels = {stage: latchlevels.low_levels(*stage_waves(table, stage), point.vdd) for stage in STAGES}
    stage, vql = latchlevels.highest(levels)
    for name, values in levels.items():
        notes.append(f"{name}: low level {1e3 * values.max():.1f} mV worst, {values.size} windows")
    notes.append(f"highest low level at {stage}")

    overlaps, lifted = [], []
    for index, gap in enumerate(GAPS):
        table = simulate(point, place, f"overlap{index}", OVERLAP_FREQUENCY, OVERLAP_CYCLES, gap)
        vdd = point.vdd
        overlap = edges.overlap(table["time"], vdd - table["v(ck)"], vdd - table["v(ckb)"], vdd / 2)
        stage, lift = latchlevels.highest({name: latchlevels.lifts(*stage_waves(table, name), vdd, LIFT_SPAN)
                                             for name in STAGES})
        overlaps.append(overlap)
        lifted.append(lift)
        notes.append(f"source gap {1e12 * gap:.0f} ps: both clocks low {1e12 * overlap:.2f} ps, "
                     f"lift {1e3 * lift:.1f} mV at {stage}")
        if lift >= LIFT_TARGET:
            break
    allowed = latchlevels.budget(overlaps, lifted, LIFT_TARGET)

    (place / "latch_summary.txt").write_text("\n".join(notes) + "\n")
    spicerun.figure("vql_mv", 1e3 * vql)
    spicerun.figure("overlap_budget_ps", 1e12 * allowed)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, latchlevels.MeasureError, edges.MeasureError) as error:
        sys.exit(f"latch: {error}")
