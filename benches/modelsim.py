"""Compile and run the real-number model in Icarus, and read what its testbenches print."""

import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
ANALOG = [MODEL / f"fwdclk_{name}.sv" for name in
          ("segment", "bias", "pfd", "cp", "lpf", "vco", "prescaler", "swallow", "tap", "retime", "outbuf", "analog")]
TOP = [*ANALOG, MODEL / "fwdclk_slips.sv", MODEL / "fwdclk_model.sv"]
LOGIC = sorted((ROOT / "rtl").glob("fwdclk_*.sv"))
TIMEOUT = 600

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
CYCLE = re.compile(r"^cycle (\d+) ref_ns (-?\d+\.\d+) error_ps (-?\d+\.\d+)$")
DONE = re.compile(r"^done cycles (\d+) violations (\d+)$")
VIOLATION = re.compile(r"^\s*\d+ fwdclk_\w+: ")
HEADER = re.compile(r"^corner \w+ band \d+ trim \d+ vctrl -?\d+\.\d+ step_ps -?\d+\.\d+$")


class ModelError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def compile_model(sources, binary, params=None):
    """Compile sources into binary. params is a folder holding its own fwdclk_params.svh, which then replaces the
    one in model/."""
    includes = ([f"-I{params}"] if params is not None else []) + [f"-I{MODEL}"]
    if params is not None and not (pathlib.Path(params) / "fwdclk_params.svh").is_file():
        raise ModelError(f"no fwdclk_params.svh in {params}")
    command = [tool("iverilog"), "-g2012", *includes, "-o", str(binary), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode != 0 or not pathlib.Path(binary).is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def run(binary, plusargs=(), timeout=TIMEOUT):
    """Output lines of one vvp run; a non-zero exit, a FATAL or ERROR line or a timeout is an error."""
    command = [tool("vvp"), "-n", str(binary), *plusargs]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"vvp ran over {timeout} s") from error
    lines = done.stdout.splitlines()
    failed = [line for line in lines + done.stderr.splitlines() if "FATAL" in line or "ERROR" in line]
    if done.returncode != 0 or failed:
        raise ModelError(f"vvp failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return lines


def step_response(lines):
    """Cycle numbers, reference edges (s) and phase errors (s, reference edge minus FDIV edge) of a step_tb run,
    and its violation count. Every line must be one that step_tb prints."""
    cycles, references, errors, done = [], [], [], None
    for line in lines:
        if HEADER.match(line) or FINISH.match(line) or VIOLATION.match(line):
            continue
        found = CYCLE.match(line)
        if found:
            cycles.append(int(found[1]))
            references.append(float(found[2]) * 1e-9)
            errors.append(float(found[3]) * 1e-12)
            continue
        found = DONE.match(line)
        if found and done is None:
            done = (int(found[1]), int(found[2]))
            continue
        raise ModelError(f"unexpected line from step_tb: {line!r}")
    if done is None:
        raise ModelError("step_tb did not finish")
    if cycles != list(range(done[0])):
        raise ModelError(f"step_tb printed cycles {cycles[:5]}... for {done[0]} cycles")
    return np.array(cycles), np.array(references), np.array(errors), done[1]
