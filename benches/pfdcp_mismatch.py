"""Detector and pump bench with a threshold offset drawn for every device."""

import pathlib
import sys

import numpy as np

import edges
import pfdcp
import pumpmeasure
import spicerun

SEEDS = tuple(range(1, 11))
TOP = {"xpfd": "pfd", "xcp": "cp"}


def subcircuits(paths):
    """Devices and subcircuit instances of every .subckt in the files, by lower-case name."""
    found, current = {}, None
    for path in paths:
        text = pathlib.Path(path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1].lower(), ([], []))
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "n":
                current[0].append(head)
            elif current is not None and head[0] == "x":
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                current[1].append((head, cell))
    return found


def devices(paths, top):
    """ngspice names of every device under the given top-level instances."""
    cells = subcircuits(paths)
    names = []

    def walk(path, cell):
        if cell not in cells:
            raise spicerun.SimulationError(f"no subcircuit {cell} in the netlist")
        own, children = cells[cell]
        names.extend(f"n.{path}.{device}" for device in own)
        for instance, child in children:
            walk(f"{path}.{instance}", child)

    for instance, cell in top.items():
        walk(instance, cell)
    return names


def offsets(names, seed, sigma):
    """alter lines that give each device a threshold offset from a Gaussian of the seed."""
    draw = np.random.default_rng(seed).normal(0.0, sigma, len(names))
    return [f"alter @{name}[delvtrand] = {value:.6e}" for name, value in zip(names, draw)]


def main():
    point = spicerun.corner()
    place = spicerun.folder("pfdcp_mismatch", point)
    sigma = point.params.get("sigma_vt", 0.015)
    parts = pfdcp.Parts.found()
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in TOP.values())]
    names = devices(paths, TOP)
    print(f"note: {len(names)} devices drawn with sigma {sigma * 1000:g} mV", file=sys.stderr)

    kvco, _ = pfdcp.gain(point, place, parts)

    zeros, spurs = [], []
    for seed in SEEDS:
        folder = place / f"seed{seed}"
        folder.mkdir(exist_ok=True)
        control = offsets(names, seed, sigma)
        for step in pfdcp.VCTRL_STEPS:
            label = f"{step * 1000:+.0f}mV"
            found = pfdcp.static_point(point, folder, point.vdd / 2 + step, parts, label, control)
            zeros.append(found["zero"])
            spurs.append(pumpmeasure.spur_dbc(found["ripple"], kvco, 1 / pfdcp.REF_PERIOD))
            print(f"note: seed {seed} VMID{label}: zero at {found['zero'] * 1e12:.2f} ps, "
                  f"spur {spurs[-1]:.1f} dBc", file=sys.stderr)

    spicerun.figure("static_phase_ps", abs(pumpmeasure.worst_magnitude(zeros)) * 1e12)
    spicerun.figure("spur_dbc", max(spurs))
    spicerun.figure("seeds", len(SEEDS))
    spicerun.figure("sigma_mv", sigma * 1000)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"pfdcp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
