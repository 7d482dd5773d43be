#!/usr/bin/env python3
import argparse
import math
import sys

import edges
import ring
import ringbands
import spicerun

SUPPLIES = (0.665, 0.735)
TEMPERATURES = (0.0, 105.0)
TAPS = ("VLO", "V1", "VMID", "V2", "VHI")
TARGET = 6e9

# The band chosen for the target is run at every tap, since the guard is read off its curve near both clamps.
# The end bands are run at the taps that their own figures and the drift need.
END_TAPS = ("V1", "VMID", "V2")

# Each point runs its bands at one tap in stepped decks. At tt this gave drift 4.248% against 4.249%, guard 55.84 mV
# against 55.95 mV and band 15 at V2 9.418 GHz against 9.427 GHz from one deck a band and tap, in 486 s against
# 1153 s. With the source-stepped operating point and one settling period after a band step, ss gave 4.850%
# against 4.843%, guard 33.37 mV against 33.95 mV and every frequency within 0.04%, in 238 s against 312 s.

# a target left within half a step and one search count of the VMID frequency
SEARCH_OFFSET = 0.045

# frequency at each tap over that at VMID, for first guesses only
TAP_GUESS = {"VLO": 0.88, "V1": 0.91, "VMID": 1.0, "V2": 1.1, "VHI": 1.13}


def checked_frequency(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ringbands.MeasureError(f"{what}: {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ringbands.MeasureError(f"{what}: {value!r} is no frequency")
    return value


def spread(frequencies):
    """Spread in percent of one band at one tap over several points, 100 (highest / lowest - 1)."""
    values = [checked_frequency(value, "spread") for value in frequencies]
    if len(values) < 2:
        raise ringbands.MeasureError("a spread needs two points or more")
    return 100 * (max(values) / min(values) - 1)


def worst_drift(found):
    """The largest spread over every (band, tap) of found, which maps (band, tap) to {point: frequency}.
    Returns (percent, band, tap)."""
    if not found:
        raise ringbands.MeasureError("no band was measured")
    points = None
    worst = None
    for (band, tap), by_point in found.items():
        if points is None:
            points = set(by_point)
        elif set(by_point) != points:
            raise ringbands.MeasureError(f"band {band} at {tap} lacks a point that the others have")
        percent = spread(by_point.values())
        if worst is None or percent > worst[0]:
            worst = (percent, band, tap)
    return worst


def control_for(curve, target):
    """VCTRL at which a band runs at target, from (volts, frequency) pairs at the taps of one point, by straight
    lines between taps and beyond the end taps. The frequency must rise with VCTRL."""
    pairs = sorted((float(volts), checked_frequency(frequency, "curve")) for volts, frequency in curve)
    if len(pairs) < 2:
        raise ringbands.MeasureError("a curve needs two taps or more")
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if not (math.isfinite(v0) and math.isfinite(v1) and v1 > v0):
            raise ringbands.MeasureError(f"tap voltages {v0!r} and {v1!r} are not distinct and rising")
        if f1 <= f0:
            raise ringbands.MeasureError(f"frequency falls from {f0:.4g} to {f1:.4g} Hz between {v0:.4f} and "
                                         f"{v1:.4f} V")
    target = checked_frequency(target, "target")
    index = 0
    while index < len(pairs) - 2 and target > pairs[index + 1][1]:
        index += 1
    (v0, f0), (v1, f1) = pairs[index], pairs[index + 1]
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def guard(curves, offset=SEARCH_OFFSET, low="VLO", middle="VMID", high="VHI"):
    """Least distance in volts from the clamp, for a target offset above or below a band's VMID frequency at one
    point, held at every other. curves maps each point to {tap: (volts, frequency)}. A target beyond the clamp
    gives a negative guard. Returns (volts, chosen point, held point, target over the VMID frequency)."""
    if len(curves) < 2:
        raise ringbands.MeasureError("a guard needs two points or more")
    for point, taps in curves.items():
        missing = {low, middle, high} - set(taps)
        if missing:
            raise ringbands.MeasureError(f"{point} lacks {', '.join(sorted(missing))}")
    worst = None
    for chosen, taps in curves.items():
        centre = checked_frequency(taps[middle][1], f"{chosen} {middle}")
        for held, others in curves.items():
            if held == chosen:
                continue
            for ratio in (1 + offset, 1 - offset):
                control = control_for(others.values(), ratio * centre)
                room = min(control - others[low][0], others[high][0] - control)
                if worst is None or room < worst[0]:
                    worst = (room, chosen, held, ratio)
    return worst


def ladder(point, place):
    """The ladder taps at one point, from an operating point of the ladder with the vco's inputs on it."""
    name = "ladder"
    text = f"""* ladder taps
{spicerun.includes(point, place)}
vladder vddladder 0 {{vdd}}
xladder vhi v2 vmid v1 vlo vddladder 0 lpf_ladder
.control
op
{chr(10).join(f"print v({tap.lower()})" for tap in TAPS)}
echo run_complete
.endc
.end
"""
    log = spicerun.run(text, place, name)
    return {tap: spicerun.measured(log, f"v({tap.lower()})") for tap in TAPS}


def label(point):
    return f"{point.vdd:.3f} V {point.temp:g} C"


def band_for(point, place, target=TARGET):
    """The band whose VMID frequency lies nearest target, walking from a first estimate until target is
    bracketed or an end band is reached. Returns (band, {band: VMID frequency})."""
    top = max(ring.BANDS)
    estimate = ring.GUESS.get(point.process, ring.GUESS["tt"]) / TAP_GUESS["VHI"]
    band = min(max(round(top - math.log(estimate / target) / math.log(ring.STEP)), min(ring.BANDS)), top)
    measured = {}
    while True:
        guess = estimate / ring.STEP ** (top - band)
        measured[band] = ring.simulate(point, place, band, "VMID", guess, source_stepping=True).frequency
        estimate = measured[band] * ring.STEP ** (top - band)
        step = 1 if measured[band] < target else -1
        if band + step not in ring.BANDS or band + step in measured:
            break
        band += step
    best = min(measured, key=lambda each: abs(math.log(measured[each] / target)))
    return best, measured


def first_guesses(middle, bands):
    """VMID frequency guesses for bands, from the VMID frequencies measured ({band: frequency}) and the mean ratio
    between adjacent bands among them."""
    if not middle:
        raise ringbands.MeasureError("no band was measured at VMID")
    measured = sorted(middle)
    ratio = ring.STEP
    if len(measured) > 1:
        ratio = (middle[measured[-1]] / middle[measured[0]]) ** (1 / (measured[-1] - measured[0]))
    guesses = {}
    for band in bands:
        nearest = min(measured, key=lambda each: abs(each - band))
        guesses[band] = middle[nearest] * ratio ** (band - nearest)
    return guesses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand (default: SIGNOFF_* or tt)")
    parser.add_argument("--wire", type=float, help="wire load factor when run by hand")
    args = parser.parse_args()
    changes = {} if args.wire is None else {"wire": args.wire}
    nominal = spicerun.corner(args.corner, **changes)
    if changes:
        nominal.name += f"_wire{args.wire:g}"
    # spicerun writes its own header.spice, which would overwrite signoff's in SIGNOFF_DIR
    base = spicerun.folder("ring_drift", nominal) / "decks"

    place = base / "nominal"
    place.mkdir(parents=True, exist_ok=True)
    chosen, middle = band_for(nominal, place)
    print(f"band for {TARGET / 1e9:g} GHz: {chosen}, {middle[chosen] / 1e9:.4f} GHz at VMID, "
          f"{label(nominal)}", file=sys.stderr)

    plan = {chosen: TAPS, min(ring.BANDS): END_TAPS, max(ring.BANDS): END_TAPS}
    centre = first_guesses(middle, plan)
    found, curves, lines = {}, {}, ["band point tap vctrl_v f_ghz"]
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            point = spicerun.corner(args.corner, vdd=vdd, temp=temp, **changes)
            place = base / f"vdd{vdd:.3f}_temp{temp:g}"
            place.mkdir(parents=True, exist_ok=True)
            volts = ladder(point, place)
            for tap in ("VMID", *(tap for tap in TAPS if tap != "VMID")):
                bands = sorted((band for band, taps in plan.items() if tap in taps), reverse=True)
                runs = ring.sweeps(point, place, tap, [(band, centre[band] * TAP_GUESS[tap]) for band in bands],
                                   source_stepping=True)
                if tap == "VMID":
                    centre = {band: run.frequency for band, run in runs.items()}
                for band in bands:
                    frequency = runs[band].frequency
                    found.setdefault((band, tap), {})[label(point)] = frequency
                    if band == chosen:
                        curves.setdefault(label(point), {})[tap] = (volts[tap], frequency)
                    lines.append(f"{band} {label(point).replace(' ', '_')} {tap} {volts[tap]:.4f} "
                                 f"{frequency / 1e9:.4f}")
    (base.parent / "drift_table.txt").write_text("\n".join(lines) + "\n")

    percent, band, tap = worst_drift(found)
    room, first, second, ratio = guard(curves)
    fastest, slowest = max(ring.BANDS), min(ring.BANDS)
    high = min(found[fastest, "V2"].items(), key=lambda item: item[1])
    low = max(found[slowest, "V1"].items(), key=lambda item: item[1])
    print(f"worst drift: band {band} at {tap}\n"
          f"least guard: band {chosen} with the target {100 * (ratio - 1):+.1f}% from VMID at {first}, held at "
          f"{second}\n"
          f"band {fastest} at V2 slowest at {high[0]}, band {slowest} at V1 fastest at {low[0]}", file=sys.stderr)
    spicerun.figure("drift_pct", percent)
    spicerun.figure("guard_mv", 1e3 * room)
    spicerun.figure("end_high_ghz", high[1] / 1e9)
    spicerun.figure("end_low_ghz", low[1] / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ringbands.MeasureError, edges.MeasureError) as error:
        sys.exit(f"ring_drift: {error}")
