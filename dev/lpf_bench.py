#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402
import spicerun  # noqa: E402
from settling import settling  # noqa: E402
from stepping import run  # noqa: E402

TAPS = {"vlo": 0.32, "v1": 0.356, "vmid": 0.50, "v2": 0.644, "vhi": 0.68}
ICP = 60e-6
REFERENCE_PERIOD = 4e-9

# threshold sweep: slow ramp through the tap and back, then steps for the delay
SWEEP = 10e-3
RAMP = 400e-9
HOLD = 50e-9
STEP_IN = 50e-3
STEP_OUT = 20e-3
STEP_TIME = 100e-9

# forcing: SEL changes every SEGMENT after FORCE rises at FORCE_AT
FORCE_AT = 50e-9
SEGMENT = 250e-9
SEQUENCE = (("vmid", 0), ("v1", 1), ("v2", 2), ("v1", 1))
SETTLE_BAND = 2e-3

# maximum time steps, the next taken where ngspice stalls at an edge
STEPS = ("10p", "5p", "2p")


def common(point, place):
    return f"""{spicerun.includes(point, place, ["bias", "lpf"])}
.option method=trap

vsup vdd 0 {{vdd}}
vlpf vlpf 0 {{vdd}}

* bias block, enabled from time zero
neh enhigh 0 vdd vdd pmos_rvt l=20n nfin=2
ceh enhigh 0 1f
xbias enhigh nbias pbias vdd 0 bias

* logic drivers: 10k and 5f into two inverters
.subckt driver in out vdd vss
rin in a 10k
cin a vss 5f
np1 b a vdd vdd pmos_rvt l=20n nfin=1
nn1 b a vss vss nmos_rvt l=20n nfin=1
np2 out b vdd vdd pmos_rvt l=20n nfin=2
nn2 out b vss vss nmos_rvt l=20n nfin=2
cb b vss 0.15f
cout out vss 0.3f
.ends driver
"""

LOADS = """* pump inputs on HOLDUP and HOLDDN
chu holdup 0 1f
chd holddn 0 1f
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def threshold_deck(point, place, name, tap, step):
    """VCTRL through 1k: a slow ramp across the tap and back, then a step to either side for the delay."""
    level = TAPS[tap] * point.vdd
    inside = -1 if tap == "vhi" else 1
    start = level + inside * SWEEP
    beyond = level - inside * SWEEP
    ramp = [(0, start), (HOLD, start), (HOLD + RAMP, beyond), (2 * HOLD + RAMP, beyond),
            (2 * HOLD + 2 * RAMP, start)]
    time = 3 * HOLD + 2 * RAMP
    deep = level + inside * STEP_IN
    ramp += [(time, start), (time + 1e-9, deep), (time + STEP_TIME, deep), (time + STEP_TIME + 100e-12, level - inside * STEP_OUT),
             (time + 2 * STEP_TIME, level - inside * STEP_OUT), (time + 2 * STEP_TIME + 100e-12, deep)]
    stop = time + 3 * STEP_TIME
    return f"""* lpf comparator against {tap}
{common(point, place)}
vsel0 sel0 0 0
vsel1 sel1 0 0
vfs fs 0 0
xforce fs force vdd 0 driver

vctl src 0 {pwl(ramp)}
rctl src vctrl 1k
.ic v(vctrl)={start:.6g} v(vz)={start:.6g}

xdut vctrl vz force sel1 sel0 holdup holddn nbias vlpf 0 lpf
{LOADS}
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 {step} uic
wrdata {name}.txt v(vctrl) v(holdup) v(holddn) v(xdut.{tap})
echo run_complete
.endc
.end
""", stop


def force_deck(point, place, name, step):
    """VCTRL and VZ from 0 V: FORCE rises, then SEL steps through SEQUENCE, then FORCE falls."""
    vdd = point.vdd
    force = [(0, 0), (FORCE_AT, 0), (FORCE_AT + 100e-12, vdd)]
    end = FORCE_AT + len(SEQUENCE) * SEGMENT
    force += [(end, vdd), (end + 100e-12, 0)]
    sel = {0: [(0, 0)], 1: [(0, 0)]}
    for index, (_, code) in enumerate(SEQUENCE):
        at = FORCE_AT + index * SEGMENT
        for bit in (0, 1):
            level = vdd * ((code >> bit) & 1)
            if sel[bit][-1][1] != level:
                sel[bit] += [(at, sel[bit][-1][1]), (at + 100e-12, level)]
    stop = end + 100e-9
    return f"""* lpf forcing
{common(point, place)}
vfs fs 0 {pwl(force)}
vs0 s0 0 {pwl(sel[0])}
vs1 s1 0 {pwl(sel[1])}
xforce fs force vdd 0 driver
xsel0 s0 sel0 vdd 0 driver
xsel1 s1 sel1 vdd 0 driver

xdut vctrl vz force sel1 sel0 holdup holddn nbias vlpf 0 lpf
{LOADS}
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 {step} uic
wrdata {name}.txt v(vctrl) v(vz) v(force) i(vlpf) v(xdut.v1) v(xdut.vmid) v(xdut.v2)
echo run_complete
.endc
.end
""", stop


def leak_deck(point, place, name):
    """Operating point with FORCE low and VCTRL and VZ held at each window edge by their own sources."""
    lines = []
    for tap in ("vlo", "vhi"):
        level = TAPS[tap] * point.vdd
        lines.append(f"""vfs{tap} fs{tap} 0 0
xforce{tap} fs{tap} force{tap} vdd 0 driver
vs{tap} s{tap} 0 0
xsel{tap} s{tap} sel{tap} vdd 0 driver
vc{tap} vctrl{tap} 0 {level:.6g}
vz{tap} vz{tap} 0 {level:.6g}
xdut{tap} vctrl{tap} vz{tap} force{tap} sel{tap} sel{tap} hu{tap} hd{tap} nbias vlpf 0 lpf
chu{tap} hu{tap} 0 1f
chd{tap} hd{tap} 0 1f
""")
    return f"""* lpf off-state leakage
{common(point, place)}
{chr(10).join(lines)}
.control
op
print i(vcvlo) i(vzvlo) i(vcvhi) i(vzvhi) i(vlpf)
echo run_complete
.endc
.end
"""


def comparator(point, place, tap):
    name = f"cmp_{tap}"
    stop = threshold_deck(point, place, name, tap, STEPS[0])[1]
    run(lambda step: threshold_deck(point, place, name, tap, step)[0], place, name, STEPS)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    time, vctrl = table["time"], table["v(vctrl)"]
    out = table["v(holdup)" if tap == "vhi" else "v(holddn)"]
    level = np.mean(table[f"v(xdut.{tap})"])
    half = point.vdd / 2
    rises, falls = edges.crossings(time, out, half, "rise"), edges.crossings(time, out, half, "fall")
    sweep_end = 3 * HOLD + 2 * RAMP
    # the bias block starts during the first hold
    ramp_rises = rises[(rises > HOLD) & (rises < sweep_end)]
    ramp_falls = falls[(falls > HOLD) & (falls < sweep_end)]
    if ramp_rises.size != 1 or ramp_falls.size != 1:
        raise spicerun.SimulationError(f"{tap} comparator chattered or missed the sweep")
    assert_at = np.interp(ramp_rises[0], time, vctrl)
    release_at = np.interp(ramp_falls[0], time, vctrl)

    step_rises, step_falls = rises[rises > sweep_end], falls[falls > sweep_end]
    if step_rises.size != 1 or step_falls.size != 1:
        raise spicerun.SimulationError(f"{tap} comparator missed a step")
    upward = tap == "vhi"
    crossings = edges.crossings(time[time > sweep_end], vctrl[time > sweep_end], level, "rise" if upward else "fall")
    backward = edges.crossings(time[time > sweep_end], vctrl[time > sweep_end], level, "fall" if upward else "rise")
    if crossings.size != 1 or backward.size != 1:
        raise spicerun.SimulationError(f"VCTRL did not step across {tap}")
    return {
        "offset_mv": 1e3 * ((assert_at + release_at) / 2 - level),
        "hysteresis_mv": 1e3 * abs(assert_at - release_at),
        "assert_ns": 1e9 * (step_rises[0] - crossings[0]),
        "release_ns": 1e9 * (step_falls[0] - backward[0]),
    }


def forcing(point, place):
    stop = force_deck(point, place, "force", STEPS[0])[1]
    run(lambda step: force_deck(point, place, "force", step)[0], place, "force", STEPS)
    table = spicerun.waves(place / "force.txt", until=stop)
    time = table["time"]
    results = {}
    for index, (tap, _) in enumerate(SEQUENCE):
        start = FORCE_AT + index * SEGMENT
        stop_at = start + SEGMENT - 1e-9
        target = np.interp(stop_at, time, table[f"v(xdut.{tap})"])
        worst = 0.0
        for node in ("vctrl", "vz"):
            wave = table[f"v({node})"]
            taken, final = settling(time, wave, start, stop_at, SETTLE_BAND), np.interp(stop_at, time, wave)
            worst = max(worst, taken)
            error = 1e3 * (final - target)
            results[f"{tap}_error_mv"] = max(results.get(f"{tap}_error_mv", error), error, key=abs)
        results[f"{tap}_settle_ns"] = max(results.get(f"{tap}_settle_ns", 0.0), 1e9 * worst)
    supply = -table["i(vlpf)"]
    forced = (time > FORCE_AT + SEGMENT - 20e-9) & (time < FORCE_AT + SEGMENT - 1e-9)
    idle = time > stop - 20e-9
    results["force_ua"] = 1e6 * np.mean(supply[forced])
    results["idle_ua"] = 1e6 * np.mean(supply[idle])
    span = results["v2_error_mv"] - results["v1_error_mv"]
    results["span_error_pct"] = 100 * span * 1e-3 / ((TAPS["v2"] - TAPS["v1"]) * point.vdd)
    return results


def leakage(point, place):
    text = spicerun.run(leak_deck(point, place, "leak"), place, "leak")
    results = {}
    for tap in ("vlo", "vhi"):
        # a source's current is positive into its + node, so leakage onto the net is the source's current
        onto_vctrl = spicerun.measured(text, f"i(vc{tap})")
        onto_vz = spicerun.measured(text, f"i(vz{tap})")
        results[f"leak_{tap}_na"] = 1e9 * (onto_vctrl + onto_vz)
        results[f"leak_vctrl_{tap}_na"] = 1e9 * onto_vctrl
        results[f"leak_vz_{tap}_na"] = 1e9 * onto_vz
    worst = max(abs(results["leak_vlo_na"]), abs(results["leak_vhi_na"])) * 1e-9
    results["leak_phase_ps"] = 1e12 * worst / ICP * REFERENCE_PERIOD
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand")
    parser.add_argument("--only", choices=("compare", "force", "leak"), action="append")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="a crossing of the corners: vdd, temp, rscale, cscale or wire")
    args = parser.parse_args()
    point = spicerun.corner(args.corner, **dict(item.split("=", 1) for item in args.set))
    # decks go one level down, because spicerun writes header.spice where signoff keeps its own
    place = spicerun.folder("lpf", point) / "decks"
    place.mkdir(exist_ok=True)
    parts = args.only or ["leak", "compare", "force"]

    if "leak" in parts:
        for name, value in leakage(point, place).items():
            spicerun.figure(name, value)
    if "compare" in parts:
        for tap, label in (("vhi", "up"), ("vlo", "dn")):
            for name, value in comparator(point, place, tap).items():
                spicerun.figure(f"{label}_{name}", value)
    if "force" in parts:
        for name, value in forcing(point, place).items():
            spicerun.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"lpf bench: {error}", file=sys.stderr)
        sys.exit(1)
