#!/usr/bin/env python3
import argparse
import dataclasses
import sys

import numpy as np

import edges
import ringbands
import spicerun

BANDS = range(15, -1, -1)
TAPS = ("VLO", "VHI")
LADDER = {"VLO": 0.32, "V1": 0.356, "VMID": 0.5, "V2": 0.644, "VHI": 0.68}
STEP = 1.085
SETTLE_CYCLES = 4
SETTLE_TIME = 1.5e-9
MEASURE_CYCLES = 8
POINTS = 80
# longer steps lose the step control at the slow bands' edges with the quiet converter
LONGEST_STEP = 3e-12
LEAST_POINTS = 50
ATTEMPTS = 3

# fastest band at VHI, a first guess that sets the time step until a band has been measured
GUESS = {"tt": 9e9, "ss": 6.5e9, "ff": 12e9}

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
START_TOLERANCE = 0.005
START_POINTS = 50
RAMP = 200e-12
ENABLE_AT = 5e-9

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


def deck(point, place, name, band, control, period, stop, enable_at=None, points=POINTS):
    """One transient of the vco. With enable_at, the supply ramps up from zero with EN low and EN rises at that
    time, else EN is high from the start and the ring is released from START."""
    net, source = control_source(control)
    step = min(period / points, LONGEST_STEP)
    bits = "\n".join(f"vband{bit} bandsrc{bit} 0 {{{(band >> bit) & 1}*vdd}}\nrband{bit} bandsrc{bit} band{bit} 1k"
                     for bit in (3, 2, 1, 0))
    supply, uic = "{vdd}", ""
    if enable_at is None:
        enable, start = "venable enablesrc 0 0", initial_conditions()
    else:
        # The prescaler's latches give the disabled state no operating point that ngspice finds, so the run
        # starts from zero with the supply ramping, as the loop's runs do.
        supply, uic = f"pwl(0 0 {RAMP:.4g} {{vdd}})", " uic"
        enable = f"venable enablesrc 0 pwl(0 0 {RAMP:.4g} {{vdd}} {enable_at:.4g} {{vdd}} {enable_at + 10e-12:.4g} 0)"
        start = ""
    return f"""* ring oscillator, band {band} with VCTRL at {control}
{spicerun.includes(point, place, LOAD_BLOCKS)}
* Every node gets 1 G to ground, since below about 5 C the operating point of the band decoder does not
* converge without it. It adds 0.7 nA a node.
.option method=trap rshunt=1e9

vsup vdd 0 {supply}
vladder vddladder 0 {supply}
xladder vhi v2 vmid v1 vlo vddladder 0 lpf_ladder
{source}

* band code through 1k
{bits}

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
wrdata {name}.txt v(ck) v(ckb) i(vsup) v(en)
echo run_complete
.endc
.end
"""


def simulate(point, place, band, control, guess, points=POINTS):
    """CK at one band and VCTRL. A guess that was far off is replaced by the measured frequency and run again, so
    that the step and the number of cycles hold; a ring that is still settling is run again for twice as long."""
    label = control.lower() if isinstance(control, str) else f"{1e3 * control:.1f}mv"
    name = f"band{band:02d}_{label}"
    settle = SETTLE_TIME
    for _ in range(ATTEMPTS):
        start = max(settle, SETTLE_CYCLES / guess)
        stop = float(f"{start + (MEASURE_CYCLES + 3) / guess:.6g}")
        spicerun.run(deck(point, place, name, band, control, 1 / guess, stop, points=points), place, name)
        table = spicerun.waves(place / f"{name}.txt", until=stop)
        keep = table["time"] >= start
        time, ck, ckb = table["time"][keep], table["v(ck)"][keep], table["v(ckb)"][keep]
        try:
            frequency = ringbands.steady_frequency(time, ck, point.vdd / 2, 1, MEASURE_CYCLES, LEAST_POINTS)
        except ringbands.Unsettled as error:
            reason = error
            settle *= 2
            continue
        except ringbands.MeasureError as error:
            reason = error
            rough = edges.crossings(time, ck, point.vdd / 2, "rise")
            guess = guess / 2 if rough.size < 3 else 0.95 / edges.period(rough, last=min(rough.size - 1, 4))
            continue
        vdd = point.vdd
        return Run(frequency,
                   edges.overlap(time, ck, ckb, vdd / 2),
                   edges.overlap(time, vdd - ck, vdd - ckb, vdd / 2),
                   ringbands.duty(time, ck, vdd / 2),
                   -vdd * ringbands.mean(table["time"], table["i(vsup)"], start, stop))
    raise spicerun.SimulationError(f"{name}: {reason}")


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


def settling_time(time, ck, level, enabled, settled, tolerance=START_TOLERANCE, average=8):
    """Time from EN rising at enabled until the CK frequency, taken over average periods, stays within tolerance
    of settled."""
    rises = edges.crossings(time, ck, level, "rise")
    rises = rises[rises > enabled]
    if rises.size < 2 * average + 1:
        raise ringbands.MeasureError(f"{rises.size} CK rises after EN, {2 * average + 1} needed")
    frequency = average / (rises[average:] - rises[:-average])
    away = np.nonzero(np.abs(frequency / settled - 1) > tolerance)[0]
    if away.size == 0:
        return float(rises[average] - enabled)
    if away[-1] >= frequency.size - average:
        raise ringbands.Unsettled("the ring is still off its settled frequency at the end of the record")
    return float(rises[away[-1] + average + 1] - enabled)


def start_check(point, place, band=0, control="VMID"):
    """The ring started by EN with the supply up, against its settled frequency, at the band and tap of the first
    band count. Returns (percent off at the count, settling time after EN)."""
    settled = simulate(point, place, band, control, 2e9, points=START_POINTS).frequency
    name = f"start_band{band:02d}_{control.lower()}"
    stop = ENABLE_AT + SEARCH_START + SEARCH_COUNT + 1e-9
    spicerun.run(deck(point, place, name, band, control, 1 / settled, stop, enable_at=ENABLE_AT,
                      points=START_POINTS), place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    time, ck, level = table["time"], table["v(ck)"], point.vdd / 2
    enabled = edges.crossings(time, table["v(en)"], level, "rise")
    if enabled.size != 1:
        raise ringbands.MeasureError(f"{name}: EN rose {enabled.size} times")
    return (start_error(time, ck, level, enabled[0], settled),
            settling_time(time, ck, level, enabled[0], settled))


def band_table(point, place):
    found = {}
    for tap in TAPS:
        guess = GUESS.get(point.process, GUESS["tt"]) / (1.2 if tap == "VLO" else 1.0)
        for band in BANDS:
            found[band, tap] = simulate(point, place, band, tap, guess)
            guess = found[band, tap].frequency / STEP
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


def solve(point, place, band, target, start):
    """VCTRL at which CK runs at target, by secant steps from start."""
    control, run = start, simulate(point, place, band, start, target)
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
        run = simulate(point, place, band, control, run.frequency)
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


def enable_check(point, place, band):
    """Supply current and clock levels with EN low, and the delay from EN rising to the first CK rise."""
    name = f"enable_band{band:02d}"
    # the V-I converter's floor amplifier takes about 100 ns to slew C17 from off
    rise, stop = ENABLE_AT, ENABLE_AT + 40e-9
    spicerun.run(deck(point, place, name, band, "VMID", 1 / 6e9, stop, enable_at=rise), place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    time, vdd = table["time"], point.vdd
    before = (time > rise / 2) & (time < rise)
    current = -ringbands.mean(time, table["i(vsup)"], rise / 2, rise)
    enabled = edges.crossings(time, table["v(en)"], vdd / 2, "rise")
    first = edges.crossings(time, table["v(ck)"], vdd / 2, "rise")
    if enabled.size == 0 or first.size == 0:
        raise spicerun.SimulationError(f"{name}: EN or CK never rose")
    return current, table["v(ck)"][before].max(), table["v(ckb)"][before].min(), first[0] - enabled[0]


def drift(place, band, name, first, second, lines):
    """Lock at LOCK_OFFSET above the VMID frequency at the first point, then find the VCTRL that holds that
    frequency at the second, and say how much of the half-window the move takes. Where the clamp cannot reach
    the target, the move is estimated from the local gain."""
    mid = LADDER["VMID"] * first.vdd
    target = LOCK_OFFSET * simulate(first, place, band, mid, 6e9).frequency
    locked, _ = solve(first, place, band, target, mid + 0.04)
    moved = simulate(second, place, band, locked, target).frequency
    low, high = LADDER["VLO"] * second.vdd, LADDER["VHI"] * second.vdd
    half = (LADDER["VHI"] - LADDER["VMID"]) * second.vdd
    clamp = low if moved > target else high
    room = abs(clamp - locked)
    at_clamp = simulate(second, place, band, clamp, target).frequency
    lines.append(f"{name}: lock at {locked:.4f} V for {target / 1e9:.4f} GHz; at fixed VCTRL the ring moves "
                 f"{100 * (moved / target - 1):+.2f}%")
    if (moved - target) * (at_clamp - target) <= 0:
        again, _ = solve(second, place, band, target, locked)
        move = again - locked
        where = f"relock at {again:.4f} V needs"
    else:
        below = simulate(second, place, band, locked - KVCO_SPAN, target).frequency
        above = simulate(second, place, band, locked + KVCO_SPAN, target).frequency
        move = (target - moved) * 2 * KVCO_SPAN / (above - below)
        where = (f"the clamp at {clamp:.4f} V leaves the ring {100 * (at_clamp / target - 1):+.2f}% off, so the "
                 f"band cannot hold the lock; from the local gain relock would need")
    lines.append(f"{name}: {where} a move of {1e3 * move:+.1f} mV, {100 * abs(move) / half:.0f}% of the "
                 f"half-window ({1e3 * half:.1f} mV) and {100 * abs(move) / room:.0f}% of the {1e3 * room:.1f} mV "
                 f"from the lock point to the clamp")


def study(point, place, found):
    """Oscillator gain and power at 6 GHz, the clock overlap over every band, enable, and drift after lock."""
    lines = []
    vdd = point.vdd
    middle = {band: (found[band, "VLO"].frequency * found[band, "VHI"].frequency) ** 0.5 for band in BANDS}
    candidates = sorted(BANDS, key=lambda band: abs(middle[band] / 6e9 - 1))[:2]
    runs = {band: simulate(point, place, band, LADDER["VMID"] * vdd, middle[band]) for band in candidates}
    band = min(candidates, key=lambda band: abs(runs[band].frequency / 6e9 - 1))
    lines.append(f"band for 6 GHz: {band}, {runs[band].frequency / 1e9:.4f} GHz at VMID")

    control, run = solve(point, place, band, 6e9, LADDER["VMID"] * vdd)
    below = simulate(point, place, band, control - KVCO_SPAN, 6e9).frequency
    above = simulate(point, place, band, control + KVCO_SPAN, 6e9).frequency
    kvco = (above - below) / (2 * KVCO_SPAN)
    v1 = simulate(point, place, band, "V1", 6e9).frequency
    v2 = simulate(point, place, band, "V2", 6e9).frequency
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

    current, ck, ckb, delay = enable_check(point, place, band)
    lines.append(f"EN low: supply current {1e9 * current:.1f} nA, CK at most {1e3 * ck:.1f} mV, CKB at least "
                 f"{ckb:.4f} V; first CK rise {1e12 * delay:.1f} ps after EN")

    for name, first, second in [
            ("supply 0.665 to 0.735 V", dict(vdd=0.665), dict(vdd=0.735)),
            ("supply 0.735 to 0.665 V", dict(vdd=0.735), dict(vdd=0.665)),
            ("temperature 0 to 105 C", dict(temp=0), dict(temp=105)),
            ("temperature 105 to 0 C", dict(temp=105), dict(temp=0))]:
        drift(place, band, name, spicerun.corner(point.process, **first), spicerun.corner(point.process, **second),
              lines)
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
        error, settling = start_check(point, place)
        print(f"start in band 0 at VMID: {error:+.3f}% at the first band count, within "
              f"{100 * START_TOLERANCE:g}% {1e9 * settling:.1f} ns after EN", file=sys.stderr)
        spicerun.figure("start_error_pct", abs(error))
        spicerun.figure("start_settle_ns", 1e9 * settling)
        return

    found = band_table(point, place)
    table = write_table(found, place.parent / "ring_bands.txt")
    if args.study:
        lines = study(point, place, found)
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
