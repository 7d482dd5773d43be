"""Detector and pump bench with a threshold offset drawn for every device."""

import argparse
import collections
import concurrent.futures
import pathlib
import re
import sys
import zlib

import numpy as np

import edges
import pfdcp
import pumpmeasure
import spicerun

SEEDS = tuple(range(1, 21))
TOP = {"xpfd": "pfd", "xcp": "cp", "xlpf": "lpf", "xbias": "bias"}
WORKERS = 2

# device groups whose offsets a rerun can leave out, by the start of their ngspice names
GROUPS = {
    "detector": ("n.xpfd.",),
    "amplifier": ("n.xcp.xslice", "n.xcp.xamp."),
    "pump": ("n.xcp.",),
    "filter": ("n.xlpf.",),
    "bias": ("n.xbias.",),
}


def units(words):
    """The m of one device line, 1 when the line gives none."""
    given = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("m=")]
    if not given:
        return 1
    if len(given) > 1 or not re.fullmatch(r"[1-9][0-9]*", given[0]):
        raise spicerun.SimulationError(f"{words[0]}: m={' m='.join(given)} is not one whole number of units")
    return int(given[0])


def subcircuits(paths):
    """Devices, each with its m, and subcircuit instances of every .subckt in the files, by lower-case name."""
    found, current = {}, None
    for path in paths:
        text = pathlib.Path(path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = re.sub(r"\s*=\s*", "=", line).split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1].lower(), ([], []))
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "n":
                current[0].append((head, units(words)))
            elif current is not None and head[0] == "x":
                # ngspice can drop m on an instance of a subcircuit, and the offsets below would not follow it
                if any(word.lower().startswith("m=") for word in words[1:]):
                    raise spicerun.SimulationError(f"{words[0]}: m on a subcircuit instance")
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                current[1].append((head, cell))
    return found


def devices(paths, top):
    """The m of every device under the given top-level instances, by ngspice name in netlist order."""
    cells = subcircuits(paths)
    found = {}

    def walk(path, cell):
        if cell not in cells:
            raise spicerun.SimulationError(f"no subcircuit {cell} in the netlist")
        own, children = cells[cell]
        for device, count in own:
            name = f"n.{path}.{device}"
            if name in found:
                raise spicerun.SimulationError(f"device {name} appears twice")
            found[name] = count
        for instance, child in children:
            walk(f"{path}.{instance}", child)

    for instance, cell in top.items():
        walk(instance, cell)
    return found


def census(names, sigma):
    """The unit sigma and the number of devices at each m, for a note."""
    counts = collections.Counter(names.values())
    return (f"{sigma * 1000:g} mV per unit; devices by m: "
            + ", ".join(f"{count} x {counts[count]}" for count in sorted(counts)))


def group(name):
    """The group of one device name. The amplifier sits inside the pump block, so it is matched first."""
    for label in ("amplifier", *(label for label in GROUPS if label != "amplifier")):
        if name.startswith(GROUPS[label]):
            return label
    raise spicerun.SimulationError(f"device {name} belongs to no group")


def offsets(names, seed, sigma, removed=()):
    """alter lines that give each device a threshold offset from a Gaussian of the seed. names maps each device
    to its m, or lists devices that all have m = 1. Each top-level block draws from its own stream, so that a
    change of one block leaves the offsets of the others as they were. A device of m units in parallel takes its
    draw over the square root of m (Pelgrom). Devices of the removed groups are drawn as usual and then left at
    zero, so every other device keeps its offset."""
    unknown = set(removed) - set(GROUPS)
    if unknown:
        raise spicerun.SimulationError(f"no device group {', '.join(sorted(unknown))}")
    if not isinstance(names, dict):
        names = dict.fromkeys(names, 1)
    blocks = {}
    for name, count in names.items():
        if not isinstance(count, int) or count < 1:
            raise spicerun.SimulationError(f"device {name}: m = {count!r} is not a whole number of units")
        blocks.setdefault(name.split(".")[1], []).append((name, count))
    lines = []
    for block, members in blocks.items():
        draw = np.random.default_rng([seed, zlib.crc32(block.encode())]).normal(0.0, sigma, len(members))
        lines += [f"alter @{name}[delvtrand] = {value / np.sqrt(count):.6e}"
                  for (name, count), value in zip(members, draw) if not removed or group(name) not in removed]
    return lines


def worst(figures, key):
    """The seed and point whose figure has the largest key, with that figure."""
    if not figures:
        raise edges.MeasureError("no seed gave a figure")
    return max(figures.items(), key=lambda item: key(item[1]))


def run_seed(point, place, names, seed, sigma, presets, removed=()):
    """Zero-charge offset and ripple of one seed at every preset VCTRL point, each settled from the matched
    circuit's node voltages there. Every point is tried before a failure is raised."""
    folder = place / "_".join([f"seed{seed}", *(f"no{label}" for label in removed)])
    folder.mkdir(exist_ok=True)
    control = offsets(names, seed, sigma, removed)
    found, errors = {}, []
    for label, vctrl in pfdcp.points(point.vdd).items():
        if label not in presets:
            continue
        try:
            settled = pfdcp.start_up(point, folder, vctrl, label, presets[label], control)
            result = pfdcp.static_point(point, folder, vctrl, label, settled, control)
        except (spicerun.SimulationError, edges.MeasureError) as error:
            errors.append(f"{label}: {error}")
            continue
        found[seed, label] = result["zero"], result["ripple"]
    if errors:
        raise spicerun.SimulationError("; ".join(errors))
    return found


def split(point, place, names, seeds, sigma, labels, chosen, args):
    """Zero-charge offset of each seed as drawn and with each named group's offsets left out, as notes."""
    variants = [(), *((label,) for label in args.split)]
    for removed in variants[1:]:
        kept = sum(group(name) not in removed for name in names)
        print(f"note: without {removed[0]}: {kept} of {len(names)} devices keep their offsets", file=sys.stderr)
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        starts = {label: pool.submit(pfdcp.start_up, point, place, labels[label], label) for label in chosen}
        presets = {label: job.result() for label, job in starts.items()}
        jobs = {(seed, removed): pool.submit(run_seed, point, place, names, seed, sigma, presets, removed)
                for seed in seeds for removed in variants}
        results = {key: job.result() for key, job in jobs.items()}
    for (seed, removed), found in results.items():
        for (_, label), (zero, _) in sorted(found.items()):
            case = f"without {removed[0]}" if removed else "as drawn"
            print(f"note: seed {seed} {label} {case}: zero at {zero * 1e12:.2f} ps", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="named corner when run by hand (default: SIGNOFF_* or tt)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS, help="seeds to run")
    parser.add_argument("--points", nargs="+", help="VCTRL points to run, by label")
    parser.add_argument("--split", nargs="+", choices=sorted(GROUPS),
                        help="run each seed as drawn and once more with each named group left without offsets, "
                             "and print notes only")
    parser.add_argument("--out", help="run folder when run by hand")
    args = parser.parse_args()
    point = spicerun.corner(args.corner)
    place = spicerun.folder("pfdcp_mismatch", point)
    if args.out:
        place = spicerun.ROOT / args.out
        place.mkdir(parents=True, exist_ok=True)
    labels = pfdcp.points(point.vdd)
    chosen = args.points or list(labels)
    if set(chosen) - set(labels):
        raise spicerun.SimulationError(f"no VCTRL point {', '.join(sorted(set(chosen) - set(labels)))}")
    seeds = tuple(args.seeds)
    if "sigma_vt" not in point.params:
        raise spicerun.SimulationError("the corner gives no sigma_vt")
    sigma = point.params["sigma_vt"]
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in TOP.values())]
    names = devices(paths, TOP)
    print(f"note: {census(names, sigma)}", file=sys.stderr)
    if args.split:
        split(point, place, names, seeds, sigma, labels, chosen, args)
        return

    # each seed works in its own folder, the ring gain and the start-up runs in the bench's
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        gain = pool.submit(pfdcp.ring_gain, point, place)
        starts = {label: pool.submit(pfdcp.start_up, point, place, labels[label], label) for label in chosen}
        presets = {label: job.result() for label, job in starts.items()}
        jobs = [pool.submit(run_seed, point, place, names, seed, sigma, presets) for seed in seeds]
        found, failed = {}, []
        for seed, job in zip(seeds, jobs):
            try:
                found.update(job.result())
            except (spicerun.SimulationError, edges.MeasureError) as error:
                failed.append(seed)
                print(f"note: seed {seed} failed: {error}", file=sys.stderr)
        for (seed, label), (zero, ripple) in sorted(found.items()):
            print(f"note: seed {seed} {label}: zero at {zero * 1e12:.2f} ps, ripple {ripple * 1e6:.2f} uV",
                  file=sys.stderr)
        kvco = gain.result()

    if failed:
        raise spicerun.SimulationError(f"{len(failed)} of {len(seeds)} seeds failed: {', '.join(map(str, failed))}")
    figures = {key: (zero, pumpmeasure.spur_dbc(ripple, kvco, 1 / pfdcp.REF_PERIOD))
               for key, (zero, ripple) in found.items()}
    (seed, label), (zero, _) = worst(figures, lambda figure: abs(figure[0]))
    print(f"note: worst static phase at seed {seed} {label}", file=sys.stderr)
    spicerun.figure("static_phase_ps", abs(zero) * 1e12)
    (seed, label), (_, spur) = worst(figures, lambda figure: figure[1])
    print(f"note: worst spur at seed {seed} {label}", file=sys.stderr)
    spicerun.figure("spur_dbc", spur)
    spicerun.figure("seeds", len(seeds))
    spicerun.figure("sigma_mv", sigma * 1000)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"pfdcp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
