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
import edges
import modelparams
import modelsim
import pfdcp
import pulses
import ring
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

# trap loses its step where a comparator switches after a quiet stretch; gear at 20 ps gives the delays of trap at
# 2 ps in an eighth of the time
BIAS_OPTIONS = pfdcp.OPTIONS.replace("method=trap", "method=gear")

# model runs
TESTBENCH = spicerun.ROOT / "tb" / "model_tb.sv"
COLD_RATIOS = (16, 20, 24)
CASE_RATIO = 24
SHORT_BY = 0.001
RAMP_US = 2.0
DRIFT_RUN_US = 8.0
OVERRIDE_RUN_US = 20.0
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


def ring_chain(point, place, tap):
    """Every band at one ladder tap, from the fastest down, each run's guess taken from the band above it."""
    folder = place / f"ring_{tap.lower()}"
    folder.mkdir(exist_ok=True)
    guess = ring.GUESS.get(point.process, ring.GUESS["tt"]) / TAP_GUESS[tap]
    found = {}
    for band in reversed(range(BANDS)):
        found[band] = ring.simulate(point, folder, band, tap, guess).frequency
        guess = found[band] / ring.STEP
    return found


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


def bias_deck(point, place, max_step, pump=False):
    """Bias and filter from power-up. With pump, the dumped pump loads NBIAS as in the IP and
    the run ends when the bias should have settled; without it, VCTRL then steps out of the window on either side."""
    vdd = point.vdd
    high, mid, low = (TAPS[tap] * vdd for tap in ("VHI", "VMID", "VLO"))
    if pump:
        points, stop = [(0.0, mid)], BIAS_ENABLE + BIAS_STOP
    else:
        levels = [(0, mid), (STEPS_AT, high + OVERDRIVE), (STEPS_AT + STEP_HOLD, mid),
                  (STEPS_AT + 2 * STEP_HOLD, low - OVERDRIVE), (STEPS_AT + 3 * STEP_HOLD, mid)]
        points = [(0.0, mid)]
        for (_, before), (at, after) in zip(levels, levels[1:]):
            points += [(at, before), (at + STEP_EDGE, after)]
        stop = STEPS_AT + 4 * STEP_HOLD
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
    return "\n".join(lines), None, stop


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
    _, stop = pfdcp.transient(lambda step: bias_deck(point, folder, step, pump), folder, LONGEST_STEP)
    table = spicerun.waves(folder / "waves.txt", until=stop)
    powered = edges.crossings(table["time"], table["v(vdd)"], point.vdd / 2)
    if powered.size != 1:
        raise BenchError(f"the supply rose {powered.size} times")
    return table, powered[0], stop


def bias_start(point, place):
    table, powered, stop = run_bias(point, place, True)
    enabled = edges.crossings(table["time"], table["v(en)"], point.vdd / 2)
    if enabled.size != 1 or enabled[0] < powered:
        raise BenchError(f"EN rose {enabled.size} times, not once after the supply")
    return settle_time(table["time"], table["v(nbias)"], enabled[0], stop, BIAS_TOLERANCE)


def comparators(point, place):
    table, _, _ = run_bias(point, place, False)
    return comparator_delays(table, point.vdd, STEPS_AT - STEP_HOLD)


def pump(point, place):
    """Pump currents of every trim code, the largest step, and UP/DN mismatch from the pump bench's operating
    points."""
    folder = place / "pfdcp"
    folder.mkdir(exist_ok=True)
    _, step, droop = pfdcp.trim_figures(point, folder)
    up, dn = pump_currents(folder / "trim" / "icp.csv")
    return dict(up=up.tolist(), dn=dn.tolist(), step=step, droop=droop, mismatch=mismatch_pct(up, dn))


def detector(point, place):
    """WIDE window and reset on-time, from the coarse and fine sweeps of the pump bench."""
    folder = place / "pfdcp"
    folder.mkdir(exist_ok=True)
    widths, first = pfdcp.wide_flags(point, folder, "wide_coarse", pfdcp.WIDE_COARSE)
    on_time = reset_on_time(pfdcp.WIDE_COARSE[:first], widths[:first])
    fine = np.linspace(pfdcp.WIDE_COARSE[first - 1], pfdcp.WIDE_COARSE[first], pfdcp.WIDE_FINE + 2)
    widths, first = pfdcp.wide_flags(point, folder, "wide_fine", fine)
    return dict(window=(widths[first - 1] + widths[first]) / 2, on_time=on_time)


def modulus_delay(point, place):
    folder = place / "divider"
    folder.mkdir(exist_ok=True)
    wrong, delay, overlap = divider.check(point, divider.simulate(point, folder, divider.LOOP), divider.LOOP)
    if delay is None:
        raise BenchError("no modulus-control delay from the divider run")
    return dict(delay=delay, miscounted=sorted(wrong), overlap=overlap)


def measure_blocks(point, place):
    """Every block at the corner, two simulations at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chains = {tap: pool.submit(ring_chain, point, place, tap) for tap in ("VLO", "VHI", "VMID")}
        jobs = {"divider": pool.submit(modulus_delay, point, place),
                "pump": pool.submit(pump, point, place),
                "detector": pool.submit(detector, point, place),
                "bias": pool.submit(bias_start, point, place),
                "comparators": pool.submit(comparators, point, place)}
        rings = {tap: job.result() for tap, job in chains.items()}
        found = {name: job.result() for name, job in jobs.items()}
    bands = [{tap.lower() + "_hz": rings[tap][band] for tap in TAPS} for band in range(BANDS)]
    delays = found["comparators"]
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
        "bias_start_s": found["bias"],
        "mc_delay_cycles": found["divider"]["delay"], "divider_miscounted_n": found["divider"]["miscounted"],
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
        if result["override"] and not result["summary"][0]["slips"]:
            raise BenchError("a BAND_OVR case short of its target never slipped, so it cannot show a false lock")
    for record in records["relock"]:
        if not record["dropped"]:
            raise BenchError(f"LOCK stayed high after N changed from {record['start']:.0f} to {record['ratio']:.0f}")
    timed = [*records["cold"], *records["relock"]]
    for record in timed:
        if not record["locked"]:
            print(f"note: no lock at N = {record['ratio']:.0f} within {record['us']:.2f} us", file=sys.stderr)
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
    spicerun.figure("updn_mismatch_pct", parameters["updn_mismatch_pct"])
    spicerun.figure("pfd_reset_ps", parameters["pfd_reset_s"] * 1e12)
    spicerun.figure("wide_window_ps", parameters["wide_window_s"] * 1e12)
    spicerun.figure("comparator_delay_ps", max(parameters["holdup_delay_s"], parameters["holddn_delay_s"]) * 1e12)
    spicerun.figure("bias_start_ns", parameters["bias_start_s"] * 1e9)
    spicerun.figure("mc_delay_cycles", parameters["mc_delay_cycles"], digits=4)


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
