#!/usr/bin/env python3
"""Development bench of the 4/5 prescaler, run by hand; not part of sign-off."""

import argparse
import sys

import numpy as np

import clocks
import edges
import spicerun

SETTLE = 2.5e-9
PERIODS = 12


def deck(point, place, name, frequency, cycles, mc, gap=0.0, step=1e-12):
    """mc is 'toggle' (a flop on FP toggles MC every FP period, like a swallow counter's output) or PWL points of
    the source ahead of the MC driver, which inverts it."""
    ck, ckb = clocks.complementary(1 / frequency, cycles, point.vdd, gap=gap)
    stop = ck[-1][0] + 20e-12
    if mc == "toggle":
        source = "xmcff fp mcq mcqb vdd 0 psc_tff\nxmcd mcqb mc vdd 0 psc_inv"
    else:
        source = f"vmc mcs 0 {clocks.pwl(mc)}\nxmcd mcs mc vdd 0 psc_inv"
    return f"""* 4/5 prescaler at {frequency / 1e9:g} GHz, {name}
{spicerun.includes(point, place, ["prescaler"])}
.option method=trap

* supplies ramp from zero with no operating point, which the flops and floating dynamic nodes leave without
* a unique solution
vsup vdd 0 pwl(0 0 30p {{vdd}})
vdut vddp 0 pwl(0 0 30p {{vdd}})
vclk vddc 0 pwl(0 0 30p {{vdd}})

* Clocks through real drivers, the last stage on its own supply. Sources set the CK/CKB gap, and the prescaler is
* the only load on CK and CKB, as in the top level.
vck cks 0 {clocks.pwl(ck)}
vckb ckbs 0 {clocks.pwl(ckb)}
xck1 cks ck1 vdd 0 psc_inv
xck2 ck1 ck vddc 0 psc_inv
xckb1 ckbs ckb1 vdd 0 psc_inv
xckb2 ckb1 ckb vddc 0 psc_inv

{source}

xdut ck ckb mc fp vddp 0 prescaler
* swallow counter input
cfp fp 0 2f

.control
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.6g} 0 {step:.3g} uic
wrdata {name}.txt v(ck) v(ckb) v(mc) v(fp) v(xdut.q1) i(vdut) i(vclk)
echo run_complete
.endc
.end
"""


def simulate(point, place, name, frequency, cycles, mc, gap=0.0):
    spicerun.run(deck(point, place, name, frequency, cycles, mc, gap), place, name)
    ck, _ = clocks.complementary(1 / frequency, cycles, point.vdd)
    return spicerun.waves(place / f"{name}.txt", until=ck[-1][0])


def periods(table, vdd, start):
    """For every whole FP period after start: the CK edge that raised FP, the CK edge that decides its ratio (two
    input cycles later), the ratio counted in CK edges, the MC level at the deciding edge and the CK-to-FP delay."""
    time = table["time"]
    ck_rises = edges.crossings(time, table["v(ck)"], vdd / 2, "rise")
    q1_falls = edges.crossings(time, table["v(xdut.q1)"], vdd / 2, "fall")
    fp_rises = edges.crossings(time, table["v(fp)"], vdd / 2, "rise")
    fp_rises = fp_rises[fp_rises > start]
    launch = []
    for rise in fp_rises:
        fall = q1_falls[q1_falls < rise]
        if fall.size == 0:
            raise edges.MeasureError("an FP edge with no Q1 edge before it")
        launch.append(np.searchsorted(ck_rises, fall[-1]) - 1)
    found = []
    for index in range(len(fp_rises) - 1):
        first, second = launch[index], launch[index + 1]
        if first < 0 or first + 2 >= ck_rises.size:
            raise edges.MeasureError("an FP period outside the clock record")
        decide = ck_rises[first + 2]
        found.append(dict(launch=ck_rises[first], decide=decide, ratio=int(second - first),
                          mc=float(np.interp(decide, time, table["v(mc)"])), delay=fp_rises[index] - ck_rises[first]))
    if len(found) < 2:
        raise edges.MeasureError("fewer than two FP periods")
    return found


def wrong_periods(found, vdd):
    """Periods whose ratio is not 5 with MC high at the deciding edge, or 4 with MC low."""
    return [entry for entry in found if entry["ratio"] != (5 if entry["mc"] > vdd / 2 else 4)]


def check(point, place, frequency, gap):
    cycles = int(np.ceil((SETTLE + PERIODS * 5.5 / frequency) * frequency))
    name = f"check_{frequency / 1e9:g}ghz_{point.temp:g}c_{1e3 * point.vdd:.0f}mv_{1e12 * gap:g}ps_wire{point.wire:g}"
    table = simulate(point, place, name, frequency, cycles, "toggle", gap)
    found = periods(table, point.vdd, SETTLE)
    wrong = wrong_periods(found, point.vdd)
    fives = sum(entry["ratio"] == 5 for entry in found)

    time = table["time"]
    mc_edges = np.sort(np.concatenate([edges.crossings(time, table["v(mc)"], point.vdd / 2, edge)
                                       for edge in ("rise", "fall")]))
    slack = []
    for entry in found:
        before = mc_edges[(mc_edges > entry["launch"]) & (mc_edges < entry["decide"])]
        if before.size:
            slack.append(entry["decide"] - before[-1])
    if not slack:
        raise edges.MeasureError("MC never moved between a launching and a deciding edge")

    span = (time >= found[0]["launch"]) & (time < found[-1]["launch"])
    power = -point.vdd * np.mean(table["i(vdut)"][span])
    clock_power = -point.vdd * np.mean(table["i(vclk)"][span])
    delay = [entry["delay"] for entry in found]
    ck, ckb = table["v(ck)"][span], table["v(ckb)"][span]
    both_low = edges.overlap(time[span], point.vdd - ck, point.vdd - ckb, point.vdd / 2)
    both_high = edges.overlap(time[span], ck, ckb, point.vdd / 2)
    print(f"{point.name} {point.vdd:g} V {point.temp:g} C wire {point.wire:g} {frequency / 1e9:5.2f} GHz, "
          f"clocks both low {1e12 * both_low:.1f} ps, both high {1e12 * both_high:.1f} ps: "
          f"{len(found)} periods, {fives} by 5, "
          f"{len(wrong)} wrong; CK to FP {1e12 * min(delay):.1f} to {1e12 * max(delay):.1f} ps; "
          f"MC settled {1e12 * min(slack):.1f} ps before the deciding edge; "
          f"prescaler {1e6 * power:.1f} uW, clock drivers {1e6 * clock_power:.1f} uW", flush=True)
    return len(wrong)


def setup(point, place, frequency, rising):
    """Least time by which MC must lead the deciding CK edge, found by bisection on the MC source time. The deck is
    deterministic, so the runs agree on every edge until MC moves."""
    period = 1 / frequency
    cycles = int(np.ceil((SETTLE + 3 * 5.5 * period) * frequency))
    held = point.vdd if rising else 0.0
    label = f"setup_{'rise' if rising else 'fall'}_{frequency / 1e9:g}ghz_{point.temp:g}c_{1e3 * point.vdd:.0f}mv"
    base = periods(simulate(point, place, f"{label}_base", frequency, cycles, [(0.0, held)]), point.vdd, SETTLE)
    target = base[1]
    want = 5 if rising else 4

    def trial(when, index):
        points = [(0.0, held), (when, held), (when + 10e-12, point.vdd - held)]
        table = simulate(point, place, f"{label}_{index}", frequency, cycles, points)
        mc_edge = edges.crossings(table["time"], table["v(mc)"], point.vdd / 2, "rise" if rising else "fall")
        entry = [found for found in periods(table, point.vdd, SETTLE)
                 if abs(found["launch"] - target["launch"]) < period / 4]
        if not entry or mc_edge.size != 1:
            raise edges.MeasureError("the trial lost its FP period or its MC edge")
        return entry[0]["ratio"] == want, target["decide"] - mc_edge[0]

    early, late = target["decide"] - period, target["decide"] + period / 4
    passed, lead = trial(early, "early")
    if not passed or trial(late, "late")[0]:
        raise edges.MeasureError("the MC sweep does not bracket the deciding edge")
    index = 0
    while late - early > 1e-12:
        middle = (early + late) / 2
        works, found = trial(middle, index)
        if works:
            early, lead = middle, found
        else:
            late = middle
        index += 1
    print(f"{point.name} {point.vdd:g} V {point.temp:g} C {frequency / 1e9:5.2f} GHz: "
          f"MC {'rising' if rising else 'falling'} must lead the deciding CK edge by {1e12 * lead:.1f} ps; "
          f"CK to FP {1e12 * target['delay']:.1f} ps; "
          f"{1e12 * (2 * period - target['delay'] - lead):.1f} ps left for the swallow counters", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--wire", type=float)
    parser.add_argument("--ghz", type=float, nargs="+", default=[3.4, 5.0, 7.0])
    parser.add_argument("--gap", type=float, default=0.0,
                        help="ps that both clocks stay low at each edge, or both high if negative")
    parser.add_argument("--setup", action="store_true", help="find the MC setup time in place of the period check")
    args = parser.parse_args()
    changes = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd), ("wire", args.wire))
               if value is not None}
    point = spicerun.corner(args.corner, **changes)
    place = spicerun.folder("prescaler", point)
    wrong = 0
    for ghz in args.ghz:
        if args.setup:
            setup(point, place, ghz * 1e9, True)
            setup(point, place, ghz * 1e9, False)
        else:
            wrong += check(point, place, ghz * 1e9, args.gap * 1e-12)
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"prescaler: {error}")
