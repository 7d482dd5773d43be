#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and, once the real-number model is in the tree, the self-checking benches of
the logic: around the model, around an ideal ring, and of the counter and the lock detector alone."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import modelsim

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RESET_FIGURES = ("reset_checks", "reset_unknowns")
BENCH_FIGURES = ("checks", "failures", "unreachable_flagged", "listed_misses")
UNIT_FIGURES = ("checks", "failures")
IDEAL_FIGURES = ("checks", "failures", "listed_misses")
TIMEOUT = {"reset": 300, "bench": 1800, "unit": 600}
TRIM_TABLE = ROOT / "tests" / "cases" / "trim_codes.csv"


class BenchError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BenchError(f"missing tool: {name}")
    return found


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not any(source.name == "fwdclk_logic.sv" for source in sources):
        raise BenchError("rtl/fwdclk_logic.sv not found")
    return sources


def parse(text, names):
    """Integer figures printed as 'name = value', each exactly once; anything else under those names is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_]+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable figure line: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return found


def misses(text, figures):
    """The 'miss:' lines of a bench, which must number exactly its listed_misses figure."""
    found = [line.strip() for line in text.splitlines() if line.startswith("miss:")]
    if len(found) != figures["listed_misses"]:
        raise BenchError(f"listed_misses = {figures['listed_misses']}, but {len(found)} miss lines")
    return found


def run(command, place, timeout, log):
    try:
        result = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{pathlib.Path(command[0]).name} timed out after {timeout} s") from None
    (place / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {place / log}:\n"
                         f"{(result.stdout + result.stderr)[-2000:]}")
    # $error and a failed assertion leave the exit code at zero
    stopped = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*(ERROR|FATAL)\b", line)]
    if stopped:
        raise BenchError(f"{pathlib.Path(command[0]).name} reported {stopped[0].strip()!r}, see {place / log}")
    return result.stdout


def simulate(name, sources, top, place, timeout, defines=(), includes=()):
    """Compiles the sources with Icarus and runs them; the simulation's printed text."""
    image = place / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions", "-s", top,
         *(f"-D{define}" for define in defines), *(f"-I{folder}" for folder in includes), "-o", str(image),
         *map(str, sources)],
        place, timeout, f"{name}_compile.log")
    return run([tool("vvp"), "-n", str(image)], place, timeout, f"{name}.log")


def trim_rows(table=None):
    """Rows of the trim's known-answer table below its header."""
    table = table or TRIM_TABLE
    if not table.is_file():
        raise BenchError(f"{table} not found")
    lines = [line for line in table.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{table} holds no row")
    return len(lines) - 1


def reset_test(place, root=ROOT):
    text = simulate("reset", [root / "tb" / "reset_tb.sv", *rtl_sources(root)], "reset_tb", place, TIMEOUT["reset"])
    figures = parse(text, RESET_FIGURES)
    if figures["reset_checks"] == 0:
        raise BenchError("the reset test sampled no output")
    return figures


def model_sources():
    """The model's analog blocks and slip monitor, in the order the model's own benches compile them."""
    sources = [*modelsim.ANALOG, MODEL / "fwdclk_slips.sv"]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"model files missing: {', '.join(missing)}")
    return sources


def model_bench(place, root=ROOT):
    sources = [ROOT / "tb" / "logic_tb.sv", *model_sources(), *rtl_sources(root)]
    text = simulate("bench", sources, "logic_tb", place, TIMEOUT["bench"], includes=[MODEL])
    figures = parse(text, BENCH_FIGURES)
    if figures["checks"] == 0:
        raise BenchError("the logic bench made no check")
    figures["misses"] = misses(text, figures)
    return figures


def unit_benches(place, root=ROOT):
    """Checks and failures of each bench that runs without the model."""
    tb, rtl = ROOT / "tb", root / "rtl"
    rows = trim_rows()
    benches = {
        "fcount": ("fcount_tb", [tb / "fcount_tb.sv", rtl / "fwdclk_fcount.sv", rtl / "fwdclk_fcount_edges.sv",
                             rtl / "fwdclk_sync.sv"], (),
                   UNIT_FIGURES),
        "lockdet": ("lockdet_tb", [tb / "lockdet_tb.sv", rtl / "fwdclk_lockdet.sv", rtl / "fwdclk_sync.sv",
                                   rtl / "fwdclk_reset_sync.sv"], (), UNIT_FIGURES),
        "trim": ("trim_tb", [tb / "trim_tb.sv", rtl / "fwdclk_trim.sv"], [f'TRIM_TABLE="{TRIM_TABLE}"'],
                 UNIT_FIGURES),
        "ideal": ("logic_tb", [tb / "logic_tb.sv", tb / "ideal_ring.sv", *rtl_sources(root)], ["IDEAL_RING"],
                  IDEAL_FIGURES),
    }
    found = {}
    for name, (top, sources, defines, names) in benches.items():
        text = simulate(name, sources, top, place, TIMEOUT["unit"], defines)
        found[name] = parse(text, names)
        if found[name]["checks"] == 0:
            raise BenchError(f"the {name} bench made no check")
        if name == "trim" and found[name]["checks"] != rows:
            raise BenchError(f"the trim bench checked {found[name]['checks']} of the {rows} rows of {TRIM_TABLE}")
        found[name]["misses"] = misses(text, found[name]) if "listed_misses" in names else []
        found[name].setdefault("listed_misses", 0)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    args = parser.parse_args()
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    place.mkdir(parents=True, exist_ok=True)

    figures = reset_test(place)
    print(f"reset_checks = {figures['reset_checks']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    if args.reset_only:
        return
    if not (MODEL / "fwdclk_model.sv").exists():
        print("note: model/fwdclk_model.sv is not in the tree, so the logic bench around the model did not run")
        return
    units = unit_benches(place)
    figures = model_bench(place)
    for name, found in units.items():
        print(f"{name}_failures = {found['failures']}")
    print(f"model_failures = {figures['failures']}")
    print(f"checks = {figures['checks'] + sum(found['checks'] for found in units.values())}")
    print(f"failures = {figures['failures'] + sum(found['failures'] for found in units.values())}")
    print(f"unreachable_flagged = {figures['unreachable_flagged']}")
    # listed misses are shown and counted, and do not add to failures
    print(f"listed_misses = {figures['listed_misses'] + sum(found['listed_misses'] for found in units.values())}")
    for name, found in [*units.items(), ("model", figures)]:
        for line in found["misses"]:
            print(f"miss: {name} {line[len('miss:'):].strip()}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
