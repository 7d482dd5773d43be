#!/usr/bin/env python3
"""Prints the minutes and core-minutes of every bench of a sign-off run, from the usage.txt of each run folder.

usage: python3 tools/costs.py build/signoff/fwdclk
"""
import collections
import pathlib
import sys

FIELDS = ("wall_s", "cpu_s", "exit")


class CostError(RuntimeError):
    pass


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 2 or parts[0] not in FIELDS:
            raise CostError(f"{path}: unparsed line {line!r}")
        try:
            values[parts[0]] = float(parts[1])
        except ValueError:
            raise CostError(f"{path}: unparsed line {line!r}") from None
    missing = [field for field in FIELDS if field not in values]
    if missing:
        raise CostError(f"{path}: no {', '.join(missing)}")
    if values["wall_s"] < 0 or values["cpu_s"] < 0:
        raise CostError(f"{path}: negative time")
    return values


def runs(spec):
    """Run folders under a spec folder, by bench: spec/BENCH/POINT, or spec/BENCH itself for a bench with no corner."""
    found = collections.defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir() and not path.name.startswith("."))
        if (bench / "usage.txt").exists() or not points:
            points = [bench]
        for point in points:
            usage = point / "usage.txt"
            if not usage.exists():
                raise CostError(f"{point}: no usage.txt")
            found[bench.name].append(read(usage))
    if not found:
        raise CostError(f"{spec}: no bench run")
    return found


def table(report):
    report = pathlib.Path(report)
    rows = []
    spec = report / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec}: no such folder")
    for bench, used in runs(spec).items():
        rows.append((bench, used))
    faults = report / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if fault_spec.is_dir():
                used = [values for values_list in runs(fault_spec).values() for values in values_list]
                rows.append((f"fault {fault.name}", used))
    return rows


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        rows = table(argv[0])
    except CostError as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':32s} {'runs':>5s} {'run minutes':>12s} {'core-minutes':>13s}")
    total_wall = total_cpu = 0.0
    for name, used in rows:
        wall = sum(values["wall_s"] for values in used) / 60
        cpu = sum(values["cpu_s"] for values in used) / 60
        total_wall += wall
        total_cpu += cpu
        print(f"{name:32s} {len(used):5d} {wall:12.1f} {cpu:13.1f}")
    print(f"{'all benches and faults':32s} {'':5s} {total_wall:12.1f} {total_cpu:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
