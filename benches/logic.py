#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and, once the real-number model is in the tree, the self-checking bench
of the logic around it."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "fwdclk_model.sv"
RESET_FIGURES = ("reset_checks", "reset_unknowns")
BENCH_FIGURES = ("checks", "failures", "unreachable_flagged")
TIMEOUT = {"reset": 300, "bench": 1800}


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


def run(command, place, timeout, log):
    try:
        result = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{pathlib.Path(command[0]).name} timed out after {timeout} s") from None
    (place / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {place / log}:\n"
                         f"{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def simulate(name, sources, top, place, timeout, defines=()):
    """Compiles the sources with Icarus and runs them; the simulation's printed text."""
    image = place / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions", "-s", top,
         *(f"-D{define}" for define in defines), "-o", str(image), *map(str, sources)],
        place, timeout, f"{name}_compile.log")
    return run([tool("vvp"), "-n", str(image)], place, timeout, f"{name}.log")


def reset_test(place, root=ROOT):
    text = simulate("reset", [root / "tb" / "reset_tb.sv", *rtl_sources(root)], "reset_tb", place, TIMEOUT["reset"])
    figures = parse(text, RESET_FIGURES)
    if figures["reset_checks"] == 0:
        raise BenchError("the reset test sampled no output")
    return figures


def logic_bench(place):
    sources = [ROOT / "tb" / "logic_tb.sv", *sorted((ROOT / "model").glob("*.sv")), *rtl_sources()]
    text = simulate("bench", sources, "logic_tb", place, TIMEOUT["bench"])
    figures = parse(text, BENCH_FIGURES)
    if figures["checks"] == 0:
        raise BenchError("the logic bench made no check")
    return figures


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
    if not MODEL.exists():
        print("note: model/fwdclk_model.sv is not in the tree, so the logic bench around the model did not run")
        return
    figures = logic_bench(place)
    for name in BENCH_FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
