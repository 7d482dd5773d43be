#!/usr/bin/env python3
"""Reach of the transistor prescaler: one transient that steps the input through FREQUENCIES, with the divider bench's
ring stages, splitter and swallow counters around it, and what the prescaler does at each step."""

import argparse
import math
import sys

import numpy as np

import clocks
import divmeasure
import edges
import spicerun

FREQUENCIES = (7.5e9, 9.0e9, 10.5e9, 12.0e9, 13.5e9)
BLOCKS = ("prescaler", "swallow")

# N = 18 is B = 4, A = 2: each FDIV period holds FP periods of 5, 5, 4 and 4 input cycles
RATIO = 18
CODE = (1, 0, 0, 1, 0)

# each step skips two FP periods of the last one's state, then two FDIV periods are judged
SKIP_CYCLES = 10
JUDGED = 2
STEP_CYCLES = SKIP_CYCLES + JUDGED * RATIO + 2

# the swallow counters leave their power-up state within six FP periods of the supply ramp
RAMP = 100e-12
START_CYCLES = 8 * 5

POINTS = 50
LONGEST_STEP = 3e-12
EDGE = 10e-12

FATES = ("divides", "miscounts", "drops", "stops")


class ReachError(spicerun.SimulationError):
    pass


def schedule(frequencies=FREQUENCIES, start_cycles=START_CYCLES):
    """Start and stop of each frequency's stretch of the run; the first stretch also holds the counters' start."""
    frequencies = [float(value) for value in frequencies]
    if not frequencies or any(not value > 0 for value in frequencies) or sorted(frequencies) != frequencies:
        raise ReachError("the frequencies must be positive and rising")
    return clocks.stretches(frequencies, STEP_CYCLES, start_cycles)


def phase_points(stretches):
    """PWL points of the drive's phase in radians: a straight line through each stretch, so frequency steps and the
    sine stays continuous."""
    points, phase = [(0.0, math.pi / 2)], math.pi / 2
    for frequency, start, stop in stretches:
        phase += 2 * math.pi * frequency * (stop - start)
        points.append((stop, phase))
    return points


def stepped(stretches, levels, name, plus, minus="0"):
    """A PWL source that holds each stretch's level, stepping over EDGE at each boundary."""
    points = [(0.0, levels[0])]
    for (_, start, _), before, after in zip(stretches[1:], levels, levels[1:]):
        points += [(start, before), (start + EDGE, after)]
    points.append((stretches[-1][2], levels[-1]))
    return f"{name} {plus} {minus} {clocks.pwl(points)}"


def ring_drive(point, place, stretches, prefix="ring"):
    """Deck lines of the ring stages' bias and band code, each stretch at the setting of its own frequency as in the
    divider bench, and the nets that carry them."""
    settings = [clocks.ring_setting(point.name, frequency) for frequency, _, _ in stretches]
    biases = {fraction: clocks.ring_bias(point, place, fraction) for _, fraction in settings}
    lines = [f"* ring stages at the band and VCTRL of each stretch: {settings}",
             stepped(stretches, [point.vdd - biases[fraction][0] for _, fraction in settings], f"v{prefix}pb", "vdd",
                     f"{prefix}pb"),
             stepped(stretches, [biases[fraction][1] for _, fraction in settings], f"v{prefix}nb", f"{prefix}nb")]
    nets = []
    for line in range(1, clocks.BANDS):
        levels = [point.vdd * clocks.thermometer(band)[line - 1] for band, _ in settings]
        nets.append(f"{prefix}t{line}")
        lines.append(stepped(stretches, levels, f"v{prefix}t{line}", f"{prefix}t{line}"))
    return "\n".join(lines), f"{prefix}pb {prefix}nb", " ".join(reversed(nets))


def deck(point, place, name, stretches, blocks=BLOCKS, points=POINTS):
    stop = stretches[-1][2]
    step = min(1 / stretches[-1][0] / points, LONGEST_STEP)
    ring, bias, code = ring_drive(point, place, stretches)
    phase = " ".join(f"{moment:.6e} {value:.6f}" for moment, value in phase_points(stretches))
    drivers = "\n".join(f"v{bit} {bit}s 0 {{{1 - level}*vdd}}\nx{bit} {bit}s {bit} vdd 0 swc_inv"
                        for bit, level in zip(("nb2", "nb1", "nb0", "na1", "na0"), CODE))
    return f"""* prescaler reach, {' '.join(f'{frequency / 1e9:g}' for frequency, _, _ in stretches)} GHz
{spicerun.includes(point, place, list(blocks))}
.option method=trap

vsup vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})

{ring}

* RING1 is a full-swing sine whose frequency steps at each stretch, from a phase that rises in straight lines
vphase phase 0 pwl({phase})
bring1 ring1 0 v={{vdd/2}}*(1+sin(v(phase)))
xring2 ring1 vdd {bias} {code} ring2 vdd 0 vco_stage
xring3 ring2 vdd {bias} {code} ring3 vdd 0 vco_stage

* CK and CKB carry the prescaler alone, as in the top level
xsplit ring2 ck ckb vdd 0 vco_split
xpsc ck ckb mc fp vdd 0 prescaler
xswc fp nb2 nb1 nb0 na1 na0 mc fdiv vdd 0 swallow
xfd1 fdiv fdl1 vdd 0 swc_inv
xfd2 fdiv fdl2 vdd 0 swc_inv

* N = {RATIO} through the code drivers
{drivers}

.control
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.9e} 0 {step:.3g} uic
wrdata {name}.txt v(ck) v(fp) v(fdiv)
echo run_complete
.endc
.end
"""


def judge(time, ck, fp, fdiv, vdd, frequency, start, stop):
    """What the prescaler does over one stretch, judged after its first SKIP_CYCLES: divides (every FP period 4 or
    5 input cycles and every FDIV period N), miscounts (FP periods of 4 and 5 that do not add up to N), drops (FP
    periods longer than 5), or stops (fewer than two FP edges). ratio is FP edges per input cycle, and ck_ratio
    CK edges per input cycle, which is 1 while the splitter follows."""
    period = 1 / frequency
    begin = start + SKIP_CYCLES * period
    if not time[0] <= begin < stop <= time[-1] * (1 + 1e-9):
        raise ReachError(f"the stretch at {frequency / 1e9:g} GHz lies outside the record")
    ck_rises = edges.crossings(time, ck, vdd / 2, "rise")
    fp_rises = edges.crossings(time, fp, vdd / 2, "rise")
    fp_rises = fp_rises[(fp_rises > begin) & (fp_rises < stop)]
    found = dict(ghz=frequency / 1e9, fate="stops", ratio=0.0, periods=[])
    if fp_rises.size < 2:
        return found
    lengths = divmeasure.lengths(fp_rises, period)
    found.update(ratio=(fp_rises.size - 1) / np.sum(lengths), periods=np.round(lengths, 2).tolist(),
                 ck_ratio=edges.count_between(ck_rises, fp_rises[0], fp_rises[-1]) / np.sum(lengths))
    if np.any(lengths > 5.25):
        found["fate"] = "drops"
        return found
    fdiv_rises = edges.crossings(time, fdiv, vdd / 2, "rise")
    fdiv_rises = fdiv_rises[(fdiv_rises > begin) & (fdiv_rises < stop)]
    whole = divmeasure.lengths(fdiv_rises, period) if fdiv_rises.size > 1 else np.empty(0)
    near = np.min(np.abs(lengths[:, None] - np.array([4.0, 5.0])[None, :]), axis=1)
    right = np.all(near < 0.25) and whole.size >= JUDGED - 1 and np.all(np.abs(whole - RATIO) < 0.25)
    found["fate"] = "divides" if right else "miscounts"
    return found


def measure(point, place, blocks=BLOCKS, start_cycles=START_CYCLES, points=POINTS):
    """What the prescaler does at each of FREQUENCIES at this corner, one dict a frequency: ghz, fate (one of
    FATES), ratio (FP rising edges per input cycle), ck_ratio (CK rising edges per input cycle) and periods (FP
    periods in input cycles). start_cycles and points set the counters' start and the steps a cycle at the top
    frequency."""
    place.mkdir(parents=True, exist_ok=True)
    stretches = schedule(start_cycles=start_cycles)
    name = "reach"
    spicerun.run(deck(point, place, name, stretches, blocks, points), place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stretches[-1][2])
    results = [judge(table["time"], table["v(ck)"], table["v(fp)"], table["v(fdiv)"], point.vdd, frequency, start,
                     stop) for frequency, start, stop in stretches]
    for result in results:
        print(f"reach: {point.name} {result['ghz']:g} GHz, prescaler {result['fate']}, FP "
              f"{result['ratio']:.4f}, CK {result.get('ck_ratio', 0.0):.3f} edges a cycle", file=sys.stderr, flush=True)
    return results


def reach_ghz(results):
    """Highest frequency up to which every measured frequency divides correctly; 0 when the lowest does not."""
    if not results:
        raise ReachError("no reach results")
    ordered = sorted(results, key=lambda result: result["ghz"])
    found = 0.0
    for result in ordered:
        if result.get("fate") not in FATES:
            raise ReachError(f"unknown fate {result.get('fate')!r} at {result.get('ghz')} GHz")
        if result["fate"] != "divides":
            break
        found = float(result["ghz"])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    point = spicerun.corner(args.corner)
    results = measure(point, spicerun.folder("reach", point))
    print(f"reach: {point.name} divides correctly up to {reach_ghz(results):g} GHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"reach: {error}")
