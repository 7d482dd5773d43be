#!/usr/bin/env python3
"""Model bench: every analog block measured on transistors at the corner, the loop budget over N, and the
real-number model run with the logic."""

import argparse
import concurrent.futures
import functools
import json
import pathlib
import re
import sys
import time

import numpy as np

import divider
import divmeasure
import edges
import modelparams
import modelsim
import output
import pfdcp
import pulses
import reach
import ring
import ringbands
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "model"))
import budget  # noqa: E402

TAPS = {"VLO": 0.32, "VMID": 0.50, "VHI": 0.68}
BANDS = 16
R_FILTER = 3e3
C1_FILTER = 48e-12
C2_FILTER = 2e-12
C_PARASITIC = 0.3e-12

# first guess of each tap's chain, from the fastest band at VHI
TAP_GUESS = {"VLO": 1.2, "VMID": 1.09, "VHI": 1.0}

# Stepped ring runs: each band gets its group's skip periods after its code changes and at least RING_CYCLES
# measured ones, the stretch sized for a ring up to RING_MARGIN slower than guessed. The fast and slow halves of the
# bands run apart, so that the slow half keeps the longest step. At 50 points a period the fastest band reads 0.14%
# below a run of its own at 80 (8.859 against 8.871 GHz at VMID, tt).
# The lengths were cut from the records of the longer runs (two periods skipped, three measured, 1.5 ns of start),
# each stretch read again over its shorter length: no band at any tap of tt, ss or ff moved by more than 0.04%. The
# ring starts within the first band's own stretch, so it gets no extra settling. One period skipped left bands 12
# and 14 unsettled at VMID and VHI in the fast half, and no band of the slow half.
RING_SKIP = 2
RING_CYCLES = 2
RING_MARGIN = 0.8
RING_SETTLE = 0.0
RING_RETRY_SETTLE = 1.5e-9
RING_POINTS = 50
RING_ATTEMPTS = 3
RING_GROUPS = ((tuple(range(15, 7, -1)), 2), (tuple(range(7, -1, -1)), 1))

# bias and comparator runs: the bias starts from EN once the supply is up, VCTRL steps out of the window once it has
# settled
BIAS_STOP = 100e-9
BIAS_ENABLE = 5e-9
STEPS_AT = 60e-9
STEP_HOLD = 20e-9
STEP_EDGE = 200e-12
OVERDRIVE = 0.02
BIAS_TOLERANCE = 0.01
LONGEST_STEP = 20e-12

# A bias or comparator run that loses its step at 20 ps is run again at 10 ps before the pump bench's 2 ps. With the
# bias current doubled (ff) both runs lose it at 20 ps, and 10 ps gives the bias start within 0.01 ns and the
# comparator delays within 0.9 ps of the 2 ps runs in a fifth of the time.
BIAS_STEPS = (LONGEST_STEP, 10e-12, pfdcp.RETRY_STEP)

# window offsets: VCTRL ramped 15 mV either side of each window tap at 0.5 mV/ns; forcing from VLO to VMID
OFFSET_SPAN = 0.015
OFFSET_RAMP = 60e-9
OFFSET_WAIT = 5e-9
FORCE_AT = 1e-9

# The forcing run ends 6.6 time constants of VCTRL after FORCE_AT at ss. Its first 80 ns are those of a 120 ns run
# at the same fixed step, so both time constants read the same at tt, ss and ff, and VCTRL ends 0.24 mV from VMID
# at ss.
FORCE_STOP = 80e-9

# trap loses its step where a comparator switches after a quiet stretch; gear at 20 ps gives the delays of trap at
# 2 ps in an eighth of the time
BIAS_OPTIONS = pfdcp.OPTIONS.replace("method=trap", "method=gear")

# CLK_OUT's duty on the whole vco block at the lock points of the lowest and highest N
DUTY_RATIOS = (16, 24)

# model runs
TESTBENCH = spicerun.ROOT / "tb" / "model_tb.sv"
COLD_RATIOS = (16, 20, 24)
CASE_RATIO = 24
SHORT_BY = 0.001
RAMP_US = 2.0
DRIFT_RUN_US = 8.0
OVERRIDE_RUN_US = 20.0

# BAND_OVR on every band at both ends of N, each run as long as the cold start may take
SWEEP_RATIOS = (16, 24)
SWEEP_RUN_US = 6.0
LOCK_LIMIT_PERIODS = 40
JITTER_RATIO = 24

PATTERNS = {
    "cold": re.compile(r"^cold n (?P<ratio>\d+) locked (?P<locked>[01]) us (?P<us>\d+\.\d+) band (?P<band>\d+) "
                       r"trim (?P<trim>\d+) err (?P<err>\d+)$"),
    "relock": re.compile(r"^relock from (?P<start>\d+) to (?P<ratio>\d+) dropped (?P<dropped>[01]) "
                         r"locked (?P<locked>[01]) us (?P<us>\d+\.\d+) band (?P<band>\d+) trim (?P<trim>\d+) "
                         r"err (?P<err>\d+)$"),
    "lol": re.compile(r"^lol level (?P<level>[01]) dropped (?P<dropped>[01]) periods (?P<periods>\d+\.\d+)$"),
    "override": re.compile(r"^override band (?P<band>\d+) drift (?P<drift>\d+\.\d+) "
                           r"lock_high_us (?P<high_us>\d+\.\d+) state (?P<state>\d+) err (?P<err>\d+)$"),
    "drift": re.compile(r"^drift side (?P<side>high|low) to (?P<drift>\d+\.\d+) dropped (?P<dropped>[01]) "
                        r"relocked (?P<locked>[01]) band (?P<band>\d+) trim (?P<trim>\d+) err (?P<err>\d+)$"),
    "summary": re.compile(r"^summary slips (?P<slips>\d+) locked_slips (?P<locked_slips>\d+) "
                          r"shortest_half_ps (?P<shortest_ps>\d+\.\d+) violations (?P<violations>\d+) "
                          r"lock (?P<lock>[01])$"),
}


class BenchError(spicerun.SimulationError):
    pass


def band_schedule(guesses, settle=RING_SETTLE, skip=RING_SKIP, cycles=RING_CYCLES):
    """Start and end of each band's stretch of a stepped ring run, in the order given: (band, start, stop). The
    first stretch also holds the ring's start from its initial conditions."""
    found, moment = [], 0.0
    for index, (band, guess) in enumerate(guesses):
        if not guess > 0:
            raise BenchError(f"no frequency guess for band {band}")
        length = (skip + cycles + 1) / (RING_MARGIN * guess)
        if index == 0:
            length += max(settle, ring.SETTLE_CYCLES / guess)
        found.append((band, moment, moment + length))
        moment += length
    return found


def stepped_source(name, node, stretches, levels):
    """A PWL source through 1k that holds each stretch's level, stepping over 10 ps at each boundary."""
    points = [f"0 {levels[0]:.6g}"]
    for (_, start, _), before, after in zip(stretches[1:], levels, levels[1:]):
        points += [f"{start:.6e} {before:.6g}", f"{start + 10e-12:.6e} {after:.6g}"]
    return f"v{name} {name}src 0 pwl({' '.join(points)})\nr{name} {name}src {node} 1k"


def band_sweep_deck(point, place, name, tap, stretches, step):
    """The ring bench's vco deck with every load, the band code stepping through the stretches."""
    code = "\n".join(stepped_source(f"band{bit}", f"band{bit}", stretches,
                                    [point.vdd * ((band >> bit) & 1) for band, _, _ in stretches])
                     for bit in (3, 2, 1, 0))
    stop = stretches[-1][2]
    saved = "v(ck) v(ckb)"
    return f"""* ring oscillator at {tap}, bands {' '.join(str(band) for band, _, _ in stretches)} in turn
{spicerun.includes(point, place, ring.LOAD_BLOCKS)}
.option method=trap rshunt=1e9

vsup vdd 0 {{vdd}}
vladder vddladder 0 {{vdd}}
xladder vhi v2 vmid v1 vlo vddladder 0 lpf_ladder

{code}

venable enablesrc 0 0
Nenablep en enablesrc vdd vdd pmos_rvt l=20n nfin=2
Nenablen en enablesrc 0 0 nmos_rvt l=20n nfin=1
cenable en 0 {{0.15f*wire}}

xvco {tap.lower()} band3 band2 band1 band0 en nbias ck ckb ock vdd 0 vco
{ring.clock_loads("enablesrc")}

{ring.initial_conditions()}

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.4g} {stop:.9e} 0 {step:.4g}
wrdata {name}.txt {saved}
echo run_complete
.endc
.end
"""


def band_frequencies(table, stretches, vdd, skip=RING_SKIP, cycles=RING_CYCLES):
    """Steady frequency of each stretch after its first skip periods."""
    time = table["time"]
    found = {}
    for band, start, stop in stretches:
        keep = (time >= start) & (time < stop)
        try:
            found[band] = ringbands.steady_frequency(time[keep], table["v(ck)"][keep], vdd / 2, skip, cycles,
                                                     ring.LEAST_POINTS)
        except ringbands.MeasureError as error:
            raise ringbands.MeasureError(f"band {band}: {error}") from None
    return found


def ring_group(point, place, tap, bands, skip=RING_SKIP):
    """Bands in one stepped run from the fastest down, since a segment switched in follows its stage at once and one
    switched out takes tens of cycles to settle. A stretch too short or unsettled runs the group again with the
    frequencies found and twice the settling."""
    folder = place / f"ring_{tap.lower()}"
    folder.mkdir(exist_ok=True)
    name = f"bands{bands[0]:02d}_{bands[-1]:02d}"
    top = ring.GUESS.get(point.process, ring.GUESS["tt"]) / TAP_GUESS[tap]
    guesses = [(band, top / ring.STEP ** (BANDS - 1 - band)) for band in bands]
    settle, cycles = RING_SETTLE, RING_CYCLES
    for _ in range(RING_ATTEMPTS):
        stretches = band_schedule(guesses, settle, skip, cycles)
        step = min(RING_MARGIN / (RING_POINTS * max(guess for _, guess in guesses)), ring.LONGEST_STEP)
        spicerun.run(band_sweep_deck(point, folder, name, tap, stretches, step), folder, name)
        table = spicerun.waves(folder / f"{name}.txt", until=stretches[-1][2])
        try:
            return band_frequencies(table, stretches, point.vdd, skip, cycles)
        except (ringbands.MeasureError, edges.MeasureError) as error:
            reason = error
        rough = {band: edges.crossings(table["time"][(table["time"] >= start) & (table["time"] < stop)],
                                       table["v(ck)"][(table["time"] >= start) & (table["time"] < stop)],
                                       point.vdd / 2, "rise") for band, start, stop in stretches}
        guesses = [(band, 1 / edges.period(rough[band]) if rough[band].size > 2 else guess / 2)
                   for band, guess in guesses]
        settle, skip, cycles = max(2 * settle, RING_RETRY_SETTLE), 2 * skip, cycles + 2
    raise BenchError(f"ring at {tap}, bands {bands[0]} to {bands[-1]}: {reason}")


def pump_currents(path):
    """UP and DN current of every trim code from the pump bench's table, in amperes."""
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"pump table {path}: {error}") from None
    if rows.shape != (32, 3) or not np.array_equal(rows[:, 0], np.arange(32)):
        raise BenchError(f"pump table {path} does not hold codes 0 to 31")
    up, dn = rows[:, 1] * 1e-6, rows[:, 2] * 1e-6
    if not (np.all(np.isfinite(rows)) and np.all(up > 0) and np.all(dn > 0)):
        raise BenchError(f"pump table {path} has a current that is not positive")
    return up, dn


def unit_current(icp):
    """Iu of Icp = Iu (24 + TRIM), by least squares over every code."""
    icp = np.asarray(icp, dtype=float)
    units = 24 + np.arange(icp.size)
    if icp.size != 32 or not np.all(np.isfinite(icp)) or np.any(icp <= 0):
        raise BenchError("unit current needs 32 positive pump currents")
    return float(np.dot(icp, units) / np.dot(units, units))


def mismatch_pct(up, dn):
    """Largest UP/DN difference over the codes, as a share of their mean, in percent."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise BenchError("UP and DN tables differ in length")
    return float(np.max(100 * np.abs(up - dn) / ((up + dn) / 2)))


def reset_on_time(offsets, widths, spread=3e-12):
    """Reset on-time of the detector from UP pulses that outlast their feedback lag. REF and FB pass through equal
    drivers, so the excess of each UP width over its lag is the time both flops stay set."""
    offsets, widths = np.asarray(offsets, dtype=float), np.asarray(widths, dtype=float)
    if offsets.size == 0 or offsets.shape != widths.shape or not np.all(np.isfinite(widths)):
        raise BenchError("reset on-time needs one UP width for each lag")
    excess = widths - offsets
    if np.ptp(excess) > spread:
        raise BenchError(f"UP widths exceed their lags by {1e12 * excess.min():.1f} to {1e12 * excess.max():.1f} ps")
    if np.median(excess) <= 0:
        raise BenchError("UP pulses are shorter than their lags: REF and FB are swapped")
    return float(np.median(excess))


def settle_time(time_s, value, start, stop, tolerance):
    """Time from start until value stays within tolerance (a fraction) of its level at stop."""
    time_s, value = np.asarray(time_s, dtype=float), np.asarray(value, dtype=float)
    if not (time_s[0] <= start < stop <= time_s[-1]):
        raise BenchError("the settling window lies outside the record")
    final = np.interp(stop, time_s, value)
    inside = (time_s >= start) & (time_s <= stop)
    away = np.abs(value[inside] - final) > tolerance * abs(final)
    if not away.any():
        return 0.0
    last = time_s[inside][np.nonzero(away)[0][-1]]
    if last > start + 0.8 * (stop - start):
        raise BenchError(f"still moving {1e9 * (stop - last):.1f} ns before the end of its window")
    return float(last - start)


def bias_stop(pump):
    """End of the bias run: when the bias should have settled, or after VCTRL has stepped out of either side."""
    return BIAS_ENABLE + BIAS_STOP if pump else STEPS_AT + 4 * STEP_HOLD


def bias_deck(point, place, max_step, pump=False):
    """Bias and filter from power-up. With pump, the dumped pump loads NBIAS as in the IP and
    the run ends when the bias should have settled; without it, VCTRL then steps out of the window on either side."""
    vdd = point.vdd
    high, mid, low = (TAPS[tap] * vdd for tap in ("VHI", "VMID", "VLO"))
    stop = bias_stop(pump)
    if pump:
        points = [(0.0, mid)]
    else:
        levels = [(0, mid), (STEPS_AT, high + OVERDRIVE), (STEPS_AT + STEP_HOLD, mid),
                  (STEPS_AT + 2 * STEP_HOLD, low - OVERDRIVE), (STEPS_AT + 3 * STEP_HOLD, mid)]
        points = [(0.0, mid)]
        for (_, before), (at, after) in zip(levels, levels[1:]):
            points += [(at, before), (at + STEP_EDGE, after)]
    wave = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
    saved = "v(VDD) v(NBIAS) v(VCTRL) v(xlpf.VHI) v(xlpf.VLO) v(HOLDUP) v(HOLDDN)"
    enable = [pfdcp.BIAS]
    if pump:
        saved += " v(EN)"
        enable = [f"venable EN 0 pwl(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + STEP_EDGE:.4e} {{vdd}})",
                  "xbias EN NBIAS PBIAS VDD 0 bias"]
    lines = [f"* bias start and window comparators at {point.name}",
             spicerun.includes(point, place, ["bias", "cp", "lpf"]), pfdcp.LOAD, BIAS_OPTIONS, pfdcp.SUPPLIES,
             *enable,
             f"vctrl VCTRL 0 pwl({wave})",
             "xlpf VCTRL VZ 0 0 0 HOLDUP HOLDDN NBIAS VDD 0 lpf",
             "xloadup HOLDUP HOLDUPB VDD 0 bench_load", "xloaddn HOLDDN HOLDDNB VDD 0 bench_load"]
    if pump:
        lines.append("xcp 0 VDD 0 VDD 0 0 VDD VDD 0 0 0 0 NBIAS VCTRL VDD 0 cp")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran 1p {stop:.6e} 0 {max_step:g} uic", f"wrdata waves.txt {saved}", "echo run_complete",
              ".endc", ".end"]
    return "\n".join(lines)


def comparator_delays(table, vdd, since):
    """Delay from VCTRL crossing VHI to HOLDUP rising, and from VCTRL crossing VLO to HOLDDN rising, after since.
    Each comparator must assert exactly once."""
    time_s = table["time"]
    found = {}
    for name, difference in (("holdup", table["v(vctrl)"] - table["v(xlpf.vhi)"]),
                             ("holddn", table["v(xlpf.vlo)"] - table["v(vctrl)"])):
        crossing = edges.crossings(time_s, difference, 0.0)
        flag = edges.crossings(time_s, table[f"v({name})"], vdd / 2)
        crossing, flag = crossing[crossing > since], flag[flag > since]
        if crossing.size != 1 or flag.size != 1:
            raise BenchError(f"{crossing.size} window crossings and {flag.size} {name.upper()} rises, one of each "
                             f"expected")
        found[name] = float(pulses.follow(crossing, flag)[0])
    return found


def run_bias(point, place, pump):
    folder = place / ("bias" if pump else "comparators")
    folder.mkdir(exist_ok=True)
    divider.converged(lambda step: bias_deck(point, folder, step, pump), folder, "run", BIAS_STEPS)
    stop = bias_stop(pump)
    table = spicerun.waves(folder / "waves.txt", until=stop)
    powered = edges.crossings(table["time"], table["v(vdd)"], point.vdd / 2)
    if powered.size != 1:
        raise BenchError(f"the supply rose {powered.size} times")
    return table, powered[0], stop


def bias_start(point, place):
    """Settling time of NBIAS from EN, and its settled level."""
    table, powered, stop = run_bias(point, place, True)
    enabled = edges.crossings(table["time"], table["v(en)"], point.vdd / 2)
    if enabled.size != 1 or enabled[0] < powered:
        raise BenchError(f"EN rose {enabled.size} times, not once after the supply")
    return settle_time(table["time"], table["v(nbias)"], enabled[0], stop, BIAS_TOLERANCE), float(table["v(nbias)"][-1])


def bias_and_offsets(point, place):
    start, nbias = bias_start(point, place)
    return dict(start=start, nbias=nbias, offsets=window_offsets(point, place, nbias))


def comparators(point, place):
    table, _, _ = run_bias(point, place, False)
    return comparator_delays(table, point.vdd, STEPS_AT - STEP_HOLD)


def offset_deck(point, place, nbias):
    """The filter with NBIAS held at the bias block's settled level and VCTRL ramped slowly up across VHI, then down
    across VLO. A source stands in for the bias block, whose start-up loses its operating point in some decks."""
    high, middle, low = (TAPS[tap] * point.vdd for tap in ("VHI", "VMID", "VLO"))
    points = [(0.0, middle), (OFFSET_WAIT, middle), (OFFSET_WAIT + STEP_EDGE, high - OFFSET_SPAN),
              (OFFSET_WAIT + OFFSET_RAMP, high + OFFSET_SPAN), (OFFSET_WAIT + OFFSET_RAMP + STEP_EDGE, middle),
              (2 * OFFSET_WAIT + OFFSET_RAMP, middle), (2 * OFFSET_WAIT + OFFSET_RAMP + STEP_EDGE, low + OFFSET_SPAN),
              (2 * OFFSET_WAIT + 2 * OFFSET_RAMP, low - OFFSET_SPAN)]
    stop = points[-1][0]
    wave = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
    saved = "v(vctrl) v(xlpf.vhi) v(xlpf.vlo) v(holdup) v(holddn)"
    lines = [f"* window comparator trip points at {point.name}",
             spicerun.includes(point, place, ["lpf"]), pfdcp.LOAD, BIAS_OPTIONS, pfdcp.STEADY_SUPPLIES,
             f"vnbias NBIAS 0 {nbias:.6f}", f"vctrl VCTRL 0 pwl({wave})",
             "xlpf VCTRL VZ 0 0 0 HOLDUP HOLDDN NBIAS VDD 0 lpf",
             "xloadup HOLDUP HOLDUPB VDD 0 bench_load", "xloaddn HOLDDN HOLDDNB VDD 0 bench_load",
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
             f"tran 1p {stop:.6e} 0 {LONGEST_STEP:g}", f"wrdata offsets.txt {saved}", "echo run_complete",
             ".endc", ".end"]
    return "\n".join(lines), stop


def trip_offset(table, output, tap, vdd, start, stop):
    """VCTRL minus its tap where output rises between start and stop, less the ramp's travel over the comparator's
    own delay, which the ramp holds to well under a millivolt."""
    time = table["time"]
    crossing = edges.crossings(time, table[f"v({output})"], vdd / 2, "rise")
    crossing = crossing[(crossing > start) & (crossing < stop)]
    if crossing.size != 1:
        raise BenchError(f"{output.upper()} rose {crossing.size} times on its ramp, once expected")
    return float(np.interp(crossing[0], time, table["v(vctrl)"] - table[f"v(xlpf.{tap})"]))


def window_offsets(point, place, nbias):
    """Systematic offsets of the window comparators, VCTRL less its tap where HOLDUP trips with VCTRL rising and where
    HOLDDN trips with VCTRL falling."""
    folder = place / "offsets"
    folder.mkdir(exist_ok=True)
    deck, stop = offset_deck(point, folder, nbias)
    spicerun.run(deck, folder, "offsets")
    table = spicerun.waves(folder / "offsets.txt", until=stop)
    up = trip_offset(table, "holdup", "vhi", point.vdd, OFFSET_WAIT, OFFSET_WAIT + OFFSET_RAMP)
    dn = trip_offset(table, "holddn", "vlo", point.vdd, 2 * OFFSET_WAIT + OFFSET_RAMP, stop)
    return dict(hi=up, lo=dn)


def force_deck(point, place, stop):
    """Bias and filter at their operating point with VCTRL and VZ held at VLO, then forced to VMID."""
    low = TAPS["VLO"] * point.vdd
    saved = "v(vctrl) v(vz) v(xlpf.vmid)"
    return "\n".join([
        f"* forcing of VCTRL and VZ to VMID at {point.name}",
        spicerun.includes(point, place, ["bias", "lpf"]), pfdcp.LOAD, BIAS_OPTIONS, pfdcp.STEADY_SUPPLIES,
        pfdcp.BIAS, f"vforce FORCE 0 pwl(0 0 {FORCE_AT:.4e} 0 {FORCE_AT + STEP_EDGE:.4e} {{vdd}})",
        "xlpf VCTRL VZ FORCE 0 0 HOLDUP HOLDDN NBIAS VDD 0 lpf",
        "xloadup HOLDUP HOLDUPB VDD 0 bench_load", "xloaddn HOLDDN HOLDDNB VDD 0 bench_load",
        f".ic v(VCTRL)={low:.6f} v(VZ)={low:.6f}",
        ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
        f"tran 1p {stop:.6e} 0 {LONGEST_STEP:g}", f"wrdata force.txt {saved}", "echo run_complete", ".endc", ".end"])


def force_constant(time, value, target, start):
    """Time constant of an exponential approach to target, from the time the error takes to fall to 1/20 of its
    value at start (three time constants)."""
    error = np.abs(np.asarray(value, dtype=float) - target)
    first = float(np.interp(start, time, error))
    if first < 0.02 * target:
        raise BenchError("the forced node starts at its tap")
    later = time >= start
    above = np.nonzero(later & (error > first / 20))[0]
    if above.size == 0 or above[-1] + 1 >= time.size or time[above[-1]] > time[-1] - 0.2 * (time[-1] - start):
        raise BenchError("the forced node had not settled before the end of the run")
    return float((time[above[-1] + 1] - start) / np.log(20))


def force_taus(point, place):
    folder = place / "force"
    folder.mkdir(exist_ok=True)
    spicerun.run(force_deck(point, folder, FORCE_STOP), folder, "force")
    table = spicerun.waves(folder / "force.txt", until=FORCE_STOP)
    target = float(table["v(xlpf.vmid)"][-1])
    if abs(target - TAPS["VMID"] * point.vdd) > 0.01 * point.vdd:
        raise BenchError(f"VMID sits at {target:.4f} V")
    for node in ("vctrl", "vz"):
        if abs(table[f"v({node})"][-1] - target) > 2e-3:
            raise BenchError(f"{node.upper()} ended {1e3 * (table[f'v({node})'][-1] - target):.1f} mV from VMID")
    return {node: force_constant(table["time"], table[f"v({node})"], target, FORCE_AT) for node in ("vctrl", "vz")}


def pump(point, place):
    """Pump currents of every trim code, the largest step, and UP/DN mismatch from the pump bench's operating
    points."""
    folder = place / "pfdcp"
    folder.mkdir(exist_ok=True)
    _, step, droop = pfdcp.trim_figures(point, folder)
    up, dn = pump_currents(folder / "trim" / "icp.csv")
    return dict(up=up.tolist(), dn=dn.tolist(), step=step, droop=droop, mismatch=mismatch_pct(up, dn))


def small_signal(point, place, parameters):
    """Charge slope near alignment and its span (pfdcp.charge_slope) at the lowest and highest code that the logic's
    rules choose over N, each with VCTRL at the lock point of the lowest N with that code, side by side. The
    budget takes the codes between on a straight line: measured at every chosen code, the ratio to the DC current
    lay within 0.02 of that line at tt (codes 2 to 4) and ss (codes 5 to 8)."""
    folder = place / "pfdcp"
    folder.mkdir(exist_ok=True)
    locks = {}
    for ratio, (band, code) in sorted(budget.chosen_codes(parameters).items()):
        locks.setdefault(code, budget.lock_voltage(parameters, ratio, band)[1])
    locks = {code: locks[code] for code in (min(locks), max(locks))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {code: pool.submit(pfdcp.charge_slope, point, folder, code, vctrl,
                                  (parameters["icp_up_a"][code] + parameters["icp_dn_a"][code]) / 2)
                for code, vctrl in sorted(locks.items())}
        found = {code: job.result() for code, job in jobs.items()}
    return {"icp_slope_a": {str(code): slope for code, (slope, _) in found.items()},
            "cp_span_s": float(np.mean([span for _, span in found.values()]))}


def output_duty(point, place, parameters):
    """CLK_OUT's share of the period high (output.ring_cycles) at the band the logic's search takes and the lock
    VCTRL of each of DUTY_RATIOS, side by side."""
    folder = place / "output"
    folder.mkdir(exist_ok=True)
    chosen = budget.chosen_codes(parameters)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for ratio in DUTY_RATIOS:
            band = chosen[ratio][0]
            vctrl = budget.lock_voltage(parameters, ratio, band)[1]
            frequency = ratio * budget.REFERENCE_HZ
            jobs[frequency] = pool.submit(output.ring_cycles, point, folder, band, vctrl, frequency,
                                          f"duty_n{ratio}")
        found = {frequency: job.result()["v(out)"][0] for frequency, job in jobs.items()}
    return {"output_duty": [[frequency, share] for frequency, share in sorted(found.items())]}


def detector(point, place):
    """WIDE window and reset on-time, from the coarse and fine sweeps of the pump bench."""
    folder = place / "pfdcp"
    folder.mkdir(exist_ok=True)
    widths, first = pfdcp.wide_flags(point, folder, "wide_coarse", pfdcp.WIDE_COARSE)
    on_time = reset_on_time(pfdcp.WIDE_COARSE[:first], widths[:first])
    fine = np.linspace(pfdcp.WIDE_COARSE[first - 1], pfdcp.WIDE_COARSE[first], pfdcp.WIDE_FINE + 2)
    widths, first = pfdcp.wide_flags(point, folder, "wide_fine", fine)
    return dict(window=(widths[first - 1] + widths[first]) / 2, on_time=on_time)


def divider_delays(table, vdd, start):
    """Median delay from the CK rising edge that launches each FP rising edge (through Q1 falling) to it, and from
    each FP rising edge to the FDIV rising edge that follows it, after start."""
    time = table["time"]
    ck = edges.crossings(time, table["v(ck)"], vdd / 2, "rise")
    q1 = edges.crossings(time, table["v(xpsc.q1)"], vdd / 2, "fall")
    fp = edges.crossings(time, table["v(fp)"], vdd / 2, "rise")
    fdiv = edges.crossings(time, table["v(fdiv)"], vdd / 2, "rise")
    fp, fdiv = fp[fp > start], fdiv[fdiv > start]
    if fp.size < 2 or fdiv.size < 2:
        raise BenchError("too few FP or FDIV edges for their delays")
    fp_delay = [rise - divmeasure.launch(rise, [q1, ck]) for rise in fp]
    fdiv_delay = [rise - divmeasure.launch(rise, [fp]) for rise in fdiv if fp[0] < rise]
    return float(np.median(fp_delay)), float(np.median(fdiv_delay))


def modulus_delay(point, place):
    folder = place / "divider"
    folder.mkdir(exist_ok=True)
    table = divider.simulate(point, folder, (divider.LOOP,))
    wrong, delay, _ = divider.count(point, table, (divider.LOOP,))
    if delay is None:
        raise BenchError("no modulus-control delay from the divider run")
    fp_delay, fdiv_delay = divider_delays(table, point.vdd, divider.RELEASE)
    return dict(delay=delay, miscounted=sorted(wrong[divider.LOOP]), fp_delay=fp_delay, fdiv_delay=fdiv_delay)


def prescaler_shares(results):
    """Reach in Hz and, for each measured frequency above it, counted edges per input edge: 1 where the prescaler
    divides, 0 where it stops, else the FP rate against that of a right count at N = reach.RATIO."""
    top = reach.reach_ghz(results)
    shares = []
    for result in sorted(results, key=lambda result: result["ghz"]):
        if result["ghz"] > top:
            share = {"divides": 1.0, "stops": 0.0}.get(result["fate"], result["ratio"] * reach.RATIO / 4)
            shares.append([result["ghz"], share])
    return top * 1e9, shares


def measure_blocks(point, place):
    """Every block at the corner, two simulations at a time, longest first."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"reach": pool.submit(reach.measure, point, place / "reach"),
                "divider": pool.submit(modulus_delay, point, place)}
        groups = {(tap, bands): pool.submit(ring_group, point, place, tap, bands, skip)
                  for tap in ("VLO", "VHI", "VMID") for bands, skip in RING_GROUPS}
        jobs |= {"bias": pool.submit(bias_and_offsets, point, place),
                 "pump": pool.submit(pump, point, place),
                 "detector": pool.submit(detector, point, place),
                 "comparators": pool.submit(comparators, point, place),
                 "force": pool.submit(force_taus, point, place)}
        rings = {tap: {} for tap in TAPS}
        for (tap, _), job in groups.items():
            rings[tap].update(job.result())
        found = {name: job.result() for name, job in jobs.items()}
    bands = [{tap.lower() + "_hz": rings[tap][band] for tap in TAPS} for band in range(BANDS)]
    delays = found["comparators"]
    reach_hz, shares = prescaler_shares(found["reach"])
    return {
        "corner": point.name, "process": point.process, "vdd": point.vdd, "temp": point.temp,
        "rscale": point.rscale, "cscale": point.cscale,
        "r_ohm": R_FILTER * point.rscale, "c1_f": C1_FILTER * point.cscale, "c2_f": C2_FILTER * point.cscale,
        "c_parasitic_f": C_PARASITIC,
        "ladder": dict(TAPS), "bands": bands,
        "icp_up_a": found["pump"]["up"], "icp_dn_a": found["pump"]["dn"],
        "iu_a": unit_current((np.array(found["pump"]["up"]) + found["pump"]["dn"]) / 2),
        "icp_step_max_pct": found["pump"]["step"], "icp_droop_pct": found["pump"]["droop"],
        "updn_mismatch_pct": found["pump"]["mismatch"],
        "pfd_reset_s": found["detector"]["on_time"], "wide_window_s": found["detector"]["window"],
        "holdup_delay_s": delays["holdup"], "holddn_delay_s": delays["holddn"],
        "cmp_hi_offset_v": found["bias"]["offsets"]["hi"], "cmp_lo_offset_v": found["bias"]["offsets"]["lo"],
        "force_vctrl_tau_s": found["force"]["vctrl"], "force_vz_tau_s": found["force"]["vz"],
        "bias_start_s": found["bias"]["start"],
        "mc_delay_cycles": found["divider"]["delay"], "mc_delay_hz": divider.LOOP,
        "divider_miscounted_n": found["divider"]["miscounted"],
        "psc_fp_delay_s": found["divider"]["fp_delay"], "swc_fdiv_delay_s": found["divider"]["fdiv_delay"],
        "psc_reach_hz": reach_hz, "psc_above": shares, "prescaler": found["reach"],
    }


def write_parameters(parameters, place):
    """The measurements as JSON, and as the model's include file for this corner."""
    (place / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    try:
        modelparams.write(parameters, place / "fwdclk_params.svh")
    except modelparams.ParameterError as error:
        raise BenchError(f"model parameters: {error}") from None


def read_parameters(path, point):
    """Block measurements of an earlier run at the same corner."""
    try:
        parameters = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"parameters {path}: {error}") from None
    if not isinstance(parameters, dict) or parameters.get("corner") != point.name:
        raise BenchError(f"parameters {path} are not of corner {point.name}")
    return parameters


def change_sequence(ratios, start):
    """N values from start that make every change between two of ratios exactly once: an Euler circuit of the
    complete directed graph, by Hierholzer's method."""
    ratios = list(ratios)
    if start not in ratios or len(set(ratios)) != len(ratios):
        raise BenchError("the start must be one of distinct ratios")
    remaining = {ratio: [other for other in ratios if other != ratio] for ratio in ratios}
    stack, circuit = [start], []
    while stack:
        if remaining[stack[-1]]:
            stack.append(remaining[stack[-1]].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def parse_case(lines):
    """Records of one model_tb run by kind, each a dict of numbers (strings for words). The run must end with one
    summary, and every line must be one that model_tb, the model's checks or $finish print."""
    found = {kind: [] for kind in PATTERNS}
    for line in lines:
        if modelsim.FINISH.match(line) or modelsim.VIOLATION.match(line):
            continue
        for kind, pattern in PATTERNS.items():
            match = pattern.match(line)
            if match:
                found[kind].append({key: value if value.isalpha() else float(value)
                                    for key, value in match.groupdict().items()})
                break
        else:
            raise BenchError(f"unexpected line from model_tb: {line!r}")
    if len(found["summary"]) != 1:
        raise BenchError(f"model_tb printed {len(found['summary'])} summaries, one expected")
    return found


def override_cases(parameters, ratio):
    """BAND_OVR cases with the ring scaled so that the band's VHI frequency falls SHORT_BY below the target (the
    slowest band that reaches it), or its VLO frequency SHORT_BY above it (the fastest that reaches down), both as the
    include file rounds them."""
    target = ratio * budget.REFERENCE_HZ
    bands = parameters["bands"]
    high = [round(record["vhi_hz"] / 1e9, 4) * 1e9 for record in bands]
    low = [round(record["vlo_hz"] / 1e9, 4) * 1e9 for record in bands]
    above = [band for band in range(BANDS) if high[band] >= target]
    below = [band for band in range(BANDS) if low[band] <= target]
    if not above or not below:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz from both sides")
    return [(min(above), (1 - SHORT_BY) * target / high[min(above)]),
            (max(below), (1 + SHORT_BY) * target / low[max(below)])]


def model_cases(parameters, place):
    """Plus-argument lists of every model_tb run."""
    sequence = place / "sequence.txt"
    sequence.write_text("\n".join(str(ratio) for ratio in change_sequence(budget.RATIOS, CASE_RATIO)) + "\n")
    cases = [["+case=cold", f"+n={ratio}"] for ratio in COLD_RATIOS]
    cases.append(["+case=relock", f"+sequence={sequence}"])
    cases += [["+case=lol", f"+n={CASE_RATIO}", f"+level={level}"] for level in (0, 1)]
    cases += [["+case=override", f"+n={CASE_RATIO}", f"+band={band}", f"+drift={drift:.6f}",
               f"+run_us={OVERRIDE_RUN_US:g}"] for band, drift in override_cases(parameters, CASE_RATIO)]
    cases += [["+case=override", f"+n={ratio}", f"+band={band}", "+drift=1.000000", f"+run_us={SWEEP_RUN_US:g}"]
              for ratio in SWEEP_RATIOS for band in range(BANDS)]
    cases += [["+case=drift", f"+n={CASE_RATIO}", f"+side={side}", f"+ramp_us={RAMP_US:g}",
               f"+run_us={DRIFT_RUN_US:g}"] for side in ("high", "low")]
    return cases


def run_model(parameters, place):
    """Every model_tb case with the include file of this corner, two at a time; the records of each by kind."""
    folder = place / "icarus"
    folder.mkdir(exist_ok=True)
    sources = [modelsim.MODEL / "fwdclk_segment.sv", *modelsim.TOP, *modelsim.LOGIC, TESTBENCH]
    binary = modelsim.compile_model(sources, folder / "model_tb", params=place)
    cases = model_cases(parameters, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(modelsim.run, binary, case) for case in cases]
        outputs = [run.result() for run in runs]
    for case, lines in zip(cases, outputs):
        name = "_".join(argument.split("=", 1)[1] for argument in case if not argument.startswith("+sequence"))
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    return [parse_case(lines) for lines in outputs]


def model_figures(results):
    """Cold start and relock (us), the shortest output half-period (ps), loss of lock (reference periods), and false
    lock (cycle slips while LOCK is high, over every case but loss of lock, where LOCK is high by design until the
    detector sees the stopped reference). A case that never locked gives its waited time, which fails its row."""
    records = {kind: [record for result in results for record in result[kind]] for kind in PATTERNS}
    if not set(COLD_RATIOS) <= {record["ratio"] for record in records["cold"]} or not records["relock"] \
            or not records["lol"]:
        raise BenchError("the model runs lack a cold start, relock or loss-of-lock record")
    for result in results:
        if result["override"] and result["override"][0]["drift"] != 1.0 and not result["summary"][0]["slips"]:
            raise BenchError("a BAND_OVR case short of its target never slipped, so it cannot show a false lock")
    for record in records["relock"]:
        if not record["dropped"]:
            raise BenchError(f"LOCK stayed high after N changed from {record['start']:.0f} to {record['ratio']:.0f}")
    timed = [*records["cold"], *records["relock"]]
    for record in timed:
        if not record["locked"]:
            print(f"note: no lock at N = {record['ratio']:.0f} within {record['us']:.2f} us", file=sys.stderr)
    for result in results:
        for record in result["override"]:
            if record["drift"] == 1.0 and (record["high_us"] > 0 or result["summary"][0]["locked_slips"]):
                print(f"note: BAND_OVR band {record['band']:.0f}: LOCK high {record['high_us']:.2f} us, "
                      f"{result['summary'][0]['locked_slips']:.0f} locked slips, err {record['err']:.0f}",
                      file=sys.stderr)
    lol = [record["periods"] if record["dropped"] else LOCK_LIMIT_PERIODS for record in records["lol"]]
    starts = [result for result in results if result["cold"] or result["relock"]]
    judged = [result for result in results if not result["lol"]]
    return {
        "cold_lock_us": max(record["us"] for record in records["cold"]),
        "relock_us": max(record["us"] for record in records["relock"]),
        "min_half_period_ps": min(result["summary"][0]["shortest_ps"] for result in starts),
        "lol_ref_periods": max(lol),
        "false_lock": sum(result["summary"][0]["locked_slips"] for result in judged),
        "violations": sum(result["summary"][0]["violations"] for result in results),
    }


def locked_codes(results):
    """Band and pump code of every lock the model made from a cold start or an N write, by N. Locks after a drift
    are left out, since the bands no longer run at their measured frequencies."""
    found = {}
    for result in results:
        for record in [*result["cold"], *result["relock"]]:
            if record["locked"] and not record["err"]:
                found.setdefault(int(record["ratio"]), set()).add((int(record["band"]), int(record["trim"])))
    missing = sorted(set(budget.RATIOS) - set(found))
    if missing:
        raise BenchError(f"the model never locked at N = {missing}")
    return found


def loop_budget(parameters, codes):
    """Bandwidth and margin at every lock the model made, and the logic's rules redone in Python as a check."""
    rows = []
    for ratio, pairs in sorted(codes.items()):
        for pair in sorted(pairs):
            rows.append(budget.budget(parameters, {ratio: pair})[ratio] | {"ratio": ratio})
    expected = budget.chosen_codes(parameters)
    for ratio, pairs in sorted(codes.items()):
        if expected[ratio] not in pairs:
            print(f"note: N = {ratio}: the model locked with band and code {sorted(pairs)}, the rules in Python give "
                  f"{expected[ratio]}", file=sys.stderr)
    for row in rows:
        print(f"note: N = {row['ratio']} band {row['band']} code {row['code']}: Icp {row['icp'] * 1e6:.2f} uA, Kvco "
              f"{row['kvco'] / 1e9:.3f} GHz/V at {row['vctrl']:.4f} V, unity gain {row['unity'] / 1e6:.2f} MHz, "
              f"bandwidth {row['bandwidth'] / 1e6:.2f} MHz, margin {row['margin']:.1f} deg, loop gain "
              f"{row['gain_error']:+.1f}% from the trim's aim", file=sys.stderr)
    return rows


def budget_figures(rows):
    if not rows:
        raise BenchError("no loop to budget")
    return {"bw_min_mhz": min(row["bandwidth"] for row in rows) / 1e6,
            "bw_max_mhz": max(row["bandwidth"] for row in rows) / 1e6,
            "pm_min_deg": min(row["margin"] for row in rows),
            "trim_error_pct": max((row["gain_error"] for row in rows), key=abs)}


def random_jitter(point, place, parameters, codes):
    """The jitter estimate at N = JITTER_RATIO, at the lock the model made there."""
    try:
        import jitter
    except ImportError as error:
        raise BenchError(f"no jitter estimate: {error}") from None
    band, code = max(codes[JITTER_RATIO])
    row = budget.budget(parameters, {JITTER_RATIO: (band, code)})[JITTER_RATIO]
    loop = functools.partial(budget.open_loop, icp=row["icp"], kvco_hz_per_v=row["kvco"], ratio=JITTER_RATIO,
                             r=parameters["r_ohm"], c1=parameters["c1_f"],
                             c2=parameters["c2_f"] + parameters["c_parasitic_f"], ref_period=1 / budget.REFERENCE_HZ)
    try:
        return jitter.estimate(point, place, band, row["vctrl"], loop, JITTER_RATIO, row["icp"], parameters["r_ohm"],
                               parameters["c1_f"], trim=code, on_time=parameters["pfd_reset_s"])
    except jitter.EstimateError as error:
        raise BenchError(f"jitter estimate: {error}") from None


def print_blocks(parameters):
    bands = parameters["bands"]
    print(f"note: ring {bands[0]['vlo_hz'] / 1e9:.3f} to {bands[-1]['vhi_hz'] / 1e9:.3f} GHz over the bands",
          file=sys.stderr)
    spicerun.figure("iu_ua", parameters["iu_a"] * 1e6)
    spicerun.figure("icp_mid_ua", (parameters["icp_up_a"][16] + parameters["icp_dn_a"][16]) / 2 * 1e6)
    spicerun.figure("icp_step_max_pct", parameters["icp_step_max_pct"])
    ratios = budget.gain_ratios(parameters)
    for code in sorted(int(code) for code in parameters["icp_slope_a"]):
        print(f"note: pump at code {code}: {parameters['icp_slope_a'][str(code)] * 1e6:.2f} uA near alignment, "
              f"{ratios[code]:.3f} times its DC current", file=sys.stderr)
    spicerun.figure("icp_gain_ratio", max(ratios[int(code)] for code in parameters["icp_slope_a"]), digits=4)
    spicerun.figure("cp_span_ps", parameters["cp_span_s"] * 1e12, digits=4)
    spicerun.figure("updn_mismatch_pct", parameters["updn_mismatch_pct"])
    spicerun.figure("pfd_reset_ps", parameters["pfd_reset_s"] * 1e12)
    spicerun.figure("wide_window_ps", parameters["wide_window_s"] * 1e12)
    spicerun.figure("comparator_delay_ps", max(parameters["holdup_delay_s"], parameters["holddn_delay_s"]) * 1e12)
    spicerun.figure("bias_start_ns", parameters["bias_start_s"] * 1e9)
    spicerun.figure("mc_delay_cycles", parameters["mc_delay_cycles"], digits=4)
    spicerun.figure("prescaler_reach_ghz", parameters["psc_reach_hz"] * 1e-9, digits=4)
    spicerun.figure("comparator_offset_mv", max(abs(parameters["cmp_hi_offset_v"]),
                                                abs(parameters["cmp_lo_offset_v"])) * 1e3, digits=4)
    for hz, share in parameters["output_duty"]:
        print(f"note: CLK_OUT {100 * share:.2f}% high at {hz / 1e9:.1f} GHz", file=sys.stderr)
    for result in parameters["prescaler"]:
        print(f"note: prescaler at {result['ghz']:g} GHz {result['fate']}, {result['ratio']:.4f} FP edges an input "
              f"cycle", file=sys.stderr)
    print(f"note: window comparators trip {1e3 * parameters['cmp_hi_offset_v']:+.2f} mV from VHI and "
          f"{1e3 * parameters['cmp_lo_offset_v']:+.2f} mV from VLO; these are the systematic offsets of the "
          f"mismatch-free comparators, and the random offset is held by the 20 mV guard", file=sys.stderr)
    print(f"note: forcing time constants {1e9 * parameters['force_vctrl_tau_s']:.2f} ns (VCTRL) and "
          f"{1e9 * parameters['force_vz_tau_s']:.2f} ns (VZ); CK to FP {1e12 * parameters['psc_fp_delay_s']:.1f} ps, "
          f"FP to FDIV {1e12 * parameters['swc_fdiv_delay_s']:.1f} ps", file=sys.stderr)
    for key in sorted(set(modelparams.DEFAULTS) - set(parameters)):
        print(f"note: {key} left at its typical value {modelparams.DEFAULTS[key]:g}"
              f"{', the structure of the prescaler core' if key == 'psc_mc_sample_cycles' else ''}", file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand (default: SIGNOFF_* or tt)")
    parser.add_argument("--parameters", type=pathlib.Path,
                        help="block measurements of an earlier run (parameters.json), to rerun only the model")
    args = parser.parse_args(arguments)
    started = time.monotonic()
    point = spicerun.corner(args.corner)
    place = spicerun.folder("model", point)

    if args.parameters:
        parameters = read_parameters(args.parameters, point)
    else:
        parameters = measure_blocks(point, place)
        parameters |= small_signal(point, place, parameters)
        parameters |= output_duty(point, place, parameters)
        print(f"note: blocks measured in {(time.monotonic() - started) / 60:.1f} minutes", file=sys.stderr)
    write_parameters(parameters, place)
    print_blocks(parameters)

    results = run_model(parameters, place)
    figures = model_figures(results)
    codes = locked_codes(results)
    figures |= budget_figures(loop_budget(parameters, codes))
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "trim_error_pct", "cold_lock_us", "relock_us",
                 "min_half_period_ps", "lol_ref_periods", "false_lock", "violations"):
        spicerun.figure(name, figures[name])
    print(f"note: model runs done after {(time.monotonic() - started) / 60:.1f} minutes", file=sys.stderr)

    # a refused jitter estimate leaves rj_ps unprinted, so the jitter row fails on its own and the rows above stand
    try:
        found = random_jitter(point, place, parameters, codes)
    except BenchError as error:
        print(f"note: no rj_ps at {point.name}: {error}", file=sys.stderr)
    else:
        spicerun.figure("rj_ps", found["total"])
    print(f"note: {(time.monotonic() - started) / 60:.1f} minutes at {point.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, edges.MeasureError, modelsim.ModelError, budget.BudgetError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
