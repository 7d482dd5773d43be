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

STOP = 300e-9
EDGE = 20e-9
SETTLED = 0.01
LEAK_WINDOW = (12e-9, 19e-9)
FINAL_WINDOW = (270e-9, 300e-9)

# maximum time steps, the next taken where ngspice stalls at an edge
EDGE_STEPS = ("10p", "5p", "2p")
STATE_STEPS = ("50p", "10p", "5p")

# start states, each with EN high from time zero
NODES = ("ncore", "xbeta.pg", "xbeta.ks", "vref", "xvr.pg", "xvr.vr", "xvr.x", "nbias", "pbias")
STATES = {
    "zero": {},
    "high": {node: 1 for node in NODES},
    "off": {"ncore": 0, "xbeta.pg": 1, "xbeta.ks": 1, "xvr.pg": 1, "nbias": 0, "pbias": 1},
    "reversed": {"ncore": 1, "xbeta.pg": 0, "xbeta.ks": 0, "xvr.pg": 0, "nbias": 1, "pbias": 0},
    "split": {"ncore": 0, "xbeta.pg": 1, "xbeta.ks": 1, "xvr.pg": 0, "nbias": 1, "pbias": 0, "xvr.vr": 1},
}


def net(index, node):
    """Name in the deck of a node of copy index: the outputs are ports, the rest is inside the block."""
    ports = {"nbias": "nb", "pbias": "pb"}
    return f"{ports[node]}{index}" if node in ports else f"xb{index}.{node}"


def copy(index, en, supply):
    """One bias block with three mirror gates and a 5 fF wire on each output, plus replica probes."""
    return f"""xb{index} {en} nb{index} pb{index} {supply} 0 bias
nln{index}a vdl nb{index} 0 0 nmos_rvt l=40n nfin=4
nln{index}b vdl nb{index} 0 0 nmos_rvt l=40n nfin=4
nln{index}c vdl nb{index} 0 0 nmos_rvt l=40n nfin=4
cnb{index} nb{index} 0 5f
nlp{index}a 0 pb{index} vdl vdl pmos_rvt l=40n nfin=4
nlp{index}b 0 pb{index} vdl vdl pmos_rvt l=40n nfin=4
nlp{index}c 0 pb{index} vdl vdl pmos_rvt l=40n nfin=4
cpb{index} pb{index} 0 5f
* replicas of the two diodes at the diodes' own drain voltage
enf{index} nf{index} 0 nb{index} 0 1
vin{index} nf{index} nd{index} 0
nrn{index} nd{index} nb{index} 0 0 nmos_rvt l=40n nfin=4
epf{index} pf{index} 0 pb{index} 0 1
vip{index} pd{index} pf{index} 0
nrp{index} pd{index} pb{index} vdl vdl pmos_rvt l=40n nfin=4
"""


def deck(point, place, name, enable, step):
    """With enable, one copy whose EN rises at EDGE; without, one copy for each start state, EN high throughout."""
    if enable:
        copies, conditions, count = [copy(0, "en", "vdut")], [], 1
    else:
        copies, conditions, count = [], [], len(STATES)
        for index, nodes in enumerate(STATES.values()):
            copies.append(copy(index, "enhigh", "vdut" if index == 0 else "vdd"))
            conditions += [f"v({net(index, node)})={value * point.vdd:g}" for node, value in nodes.items()]
    ics = "\n".join(f".ic {condition}" for condition in conditions)
    probes = " ".join(f"i(vin{index})" for index in range(count))
    return f"""* bias block start-up and reference current
{spicerun.includes(point, place, ["bias"])}
.option method=trap

vdut vdut 0 {{vdd}}
vdd vdd 0 {{vdd}}
vdl vdl 0 {{vdd}}

* enable through 10k, 5f and two inverters, rising at {EDGE * 1e9:g} ns
ven enr 0 pwl(0 0 {EDGE:g} 0 {EDGE + 100e-12:g} {{vdd}})
rens enr ens 10k
cens ens 0 5f
nea1 en1 ens vdl vdl pmos_rvt l=20n nfin=1
neb1 en1 ens 0 0 nmos_rvt l=20n nfin=1
nea2 en en1 vdl vdl pmos_rvt l=20n nfin=1
neb2 en en1 0 0 nmos_rvt l=20n nfin=1
ce1 en1 0 0.15f
ce2 en 0 0.3f

* enable tied high
neh1 enhigh 0 vdl vdl pmos_rvt l=20n nfin=2
neh2 enhigh 0 0 0 nmos_rvt l=20n nfin=1
ceh enhigh 0 1f
.ic v(enhigh)={point.vdd:g} v(en1)={point.vdd:g}

{chr(10).join(copies)}
{ics}

.control
set wr_singlescale
set wr_vecnames
tran 10p {STOP:g} 0 {step} uic
wrdata {name}.txt v(en) i(vdut) {probes}
echo run_complete
.endc
.end
"""


def settle_time(time, current, start):
    """Time from start until the current stays within SETTLED of its final value."""
    final = np.mean(current[time >= FINAL_WINDOW[0]])
    if not np.isfinite(final) or final <= 0:
        raise spicerun.SimulationError("no reference current at the end of the run")
    return settling(time, current, start, time[-1], SETTLED * final)


def simulate(point, place, name):
    run(lambda step: deck(point, place, name, True, step), place, name, EDGE_STEPS)
    table = spicerun.waves(place / f"{name}.txt", until=STOP)
    time = table["time"]
    rises = edges.crossings(time, table["v(en)"], point.vdd / 2, "rise")
    if rises.size != 1:
        raise spicerun.SimulationError("the enable did not rise exactly once")
    final = time >= FINAL_WINDOW[0]
    leak = (time >= LEAK_WINDOW[0]) & (time <= LEAK_WINDOW[1])
    supply = -table["i(vdut)"]
    result = {
        "nbias_ua": np.mean(table["i(vin0)"][final]) * 1e6,
        "idd_ua": np.mean(supply[final]) * 1e6,
        "ileak_na": np.mean(supply[leak]) * 1e9,
        "startup_ns": settle_time(time, table["i(vin0)"], rises[0]) * 1e9,
    }

    run(lambda step: deck(point, place, f"{name}_states", False, step), place, f"{name}_states", STATE_STEPS)
    table = spicerun.waves(place / f"{name}_states.txt", until=STOP)
    time = table["time"]
    final = time >= FINAL_WINDOW[0]
    for index in range(len(STATES)):
        current = table[f"i(vin{index})"]
        result["startup_ns"] = max(result["startup_ns"], settle_time(time, current, time[0]) * 1e9)
        if abs(np.mean(current[final]) * 1e6 / result["nbias_ua"] - 1) > SETTLED:
            raise spicerun.SimulationError(f"start state {list(STATES)[index]} ends at another current")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="a crossing of the corners: vdd, temp, rscale, cscale or wire")
    args = parser.parse_args()
    crossing = dict(item.split("=", 1) for item in args.set)
    point = spicerun.corner(args.corner, **crossing)
    # decks go one level down, because spicerun writes header.spice where signoff keeps its own
    place = spicerun.folder("bias", point) / "decks"
    place.mkdir(exist_ok=True)
    nominal = point.rscale

    runs = {f"t{temp:g}": dict(temp=temp) for temp in sorted({point.temp, 0.0, 105.0})}
    for rscale in (0.8, 1.2):
        if rscale != nominal:
            runs[f"r{rscale * 10:g}"] = dict(rscale=rscale)
    results = {}
    for name, changes in runs.items():
        results[name] = simulate(spicerun.corner(args.corner, **{**crossing, **changes}), place, name)

    own = results[f"t{point.temp:g}"]
    spicerun.figure("nbias_ua", own["nbias_ua"])
    spicerun.figure("idd_ua", own["idd_ua"])
    spicerun.figure("ileak_na", own["ileak_na"])
    spicerun.figure("startup_ns", max(result["startup_ns"] for result in results.values()))
    for name, result in results.items():
        spicerun.figure(f"nbias_{name}_ua", result["nbias_ua"])
        spicerun.figure(f"startup_{name}_ns", result["startup_ns"])
    scaled = [own["nbias_ua"] * nominal] + [results[f"r{rscale * 10:g}"]["nbias_ua"] * rscale
                                            for rscale in (0.8, 1.2) if rscale != nominal]
    spicerun.figure("ir_spread_pct", 100 * (max(scaled) - min(scaled)) / np.mean(scaled))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
