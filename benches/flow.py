"""Flow bench: the logic through the stock OpenROAD flow for asap7, and the routed block's timing at the slow and fast
corner with the constraints' derate read back from the timer."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("unclocked_registers", "setup_slack_ps", "hold_slack_ps", "late_arrival_derated_ps",
                  "late_arrival_plain_ps", "early_arrival_derated_ps", "early_arrival_plain_ps")
TIMEOUT = 2400


class FlowError(RuntimeError):
    pass


def parse(text):
    """Route violations and, for each corner, its figures, from the flow script's 'name = value' lines."""
    route = None
    corners = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "route_violations":
            if route is not None or not re.fullmatch(r"\d+", value):
                raise FlowError(f"unreadable route count: {line.strip()!r}")
            route = int(value)
        elif name == "corner":
            if value not in CORNERS or value in corners:
                raise FlowError(f"unexpected corner: {line.strip()!r}")
            current = corners[value] = {}
        elif name in CORNER_FIGURES:
            if current is None or name in current:
                raise FlowError(f"figure outside a corner or printed twice: {line.strip()!r}")
            try:
                current[name] = float(value)
            except ValueError:
                raise FlowError(f"unreadable figure: {line.strip()!r}") from None
            if not math.isfinite(current[name]):
                raise FlowError(f"unreadable figure: {line.strip()!r}")
    if route is None:
        raise FlowError("no route_violations line")
    for corner in CORNERS:
        if corner not in corners:
            raise FlowError(f"no timing at the {corner} corner")
        missing = [name for name in CORNER_FIGURES if name not in corners[corner]]
        if missing:
            raise FlowError(f"{corner} corner lacks {', '.join(missing)}")
    return route, corners


def derate_pct(figures):
    """The smaller of the late and early derates, from one path's arrival with and without the derate."""
    if figures["late_arrival_plain_ps"] <= 0 or figures["early_arrival_plain_ps"] <= 0:
        raise FlowError("a register-to-register path without delay")
    late = figures["late_arrival_derated_ps"] / figures["late_arrival_plain_ps"] - 1
    early = 1 - figures["early_arrival_derated_ps"] / figures["early_arrival_plain_ps"]
    return 100 * min(late, early)


def summary(route, corners):
    """The bench's figures: the worst of both corners for each."""
    for corner, figures in corners.items():
        if figures["unclocked_registers"] != 0:
            raise FlowError(f"{figures['unclocked_registers']:.0f} registers without a clock at the {corner} corner")
    worst = {
        "setup_slack_ps": min(figures["setup_slack_ps"] for figures in corners.values()),
        "hold_slack_ps": min(figures["hold_slack_ps"] for figures in corners.values()),
        "derate_pct": min(derate_pct(figures) for figures in corners.values()),
        "route_violations": route,
    }
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder of the flow (default: flow/ under the run folder)")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow")
    try:
        result = subprocess.run(["bash", str(SCRIPT), str(work), str(args.cores)], capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        print(f"flow bench failed: the flow took over {TIMEOUT} s", file=sys.stderr)
        return 1
    # the per-corner lines go to a file, so that only the worst of each reaches the sign-off
    work.mkdir(parents=True, exist_ok=True)
    (work / "figures.txt").write_text(result.stdout)
    if result.returncode != 0:
        print(f"flow bench failed: flow/run.sh exited with {result.returncode}\n"
              f"{(result.stdout + result.stderr)[-2000:]}", file=sys.stderr)
        return 1
    try:
        route, corners = parse(result.stdout)
        figures = summary(route, corners)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for corner, found in corners.items():
        print(f"note: {corner} corner setup {found['setup_slack_ps']:.1f} ps, hold {found['hold_slack_ps']:.1f} ps, "
              f"derate {derate_pct(found):.2f}%")
    print(f"setup_slack_ps = {figures['setup_slack_ps']:.3f}")
    print(f"hold_slack_ps = {figures['hold_slack_ps']:.3f}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
