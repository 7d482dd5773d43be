"""Runs ngspice decks for the command benches, under signoff or by hand."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# the corners of the locked limits, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25.0, rscale=1.0, cscale=1.0, wire=1.0, sigma_vt=0.015),
    "ss": dict(process="ss", vdd=0.665, temp=105.0, rscale=1.2, cscale=1.2, wire=1.0, sigma_vt=0.015),
    "ff": dict(process="ff", vdd=0.735, temp=0.0, rscale=0.8, cscale=0.8, wire=1.0, sigma_vt=0.015),
}
PARAMETERS = ("rscale", "cscale", "wire", "sigma_vt")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|is not a valid .* line|"
                   r"can't find model|unknown subckt|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    seed: int = 0

    def __getattr__(self, name):
        params = self.__dict__.get("params", {})
        if name in params:
            return params[name]
        raise AttributeError(name)


def corner(name=None, **changes):
    """The corner signoff gives in SIGNOFF_*, or a named one of the locked limits when run by hand."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        params = {key: float(env[f"SIGNOFF_{key.upper()}"]) for key in PARAMETERS if f"SIGNOFF_{key.upper()}" in env}
        found = Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                       params, int(env.get("SIGNOFF_SEED") or 0))
    else:
        table = dict(CORNERS[name or "tt"])
        found = Corner(name or "tt", table.pop("process"), table.pop("vdd"), table.pop("temp"), table)
    for key, value in changes.items():
        if key in ("vdd", "temp"):
            setattr(found, key, float(value))
        else:
            found.params[key] = float(value)
    return found


def bench_driver(input_resistor=None, input_load=False):
    """Two-inverter pad driver of the benches' sources, with a series input resistor where one is given, and the
    wire load of a local net behind it where input_load is set."""
    gate = "GATE" if input_resistor else "IN"
    lines = [".subckt bench_driver IN OUT VDD VSS"]
    if input_resistor:
        lines.append(f"rin IN GATE {input_resistor}")
    if input_resistor and input_load:
        lines.append("cgate GATE VSS {0.15f*wire}")
    lines += [f"nn1 mid {gate} VSS VSS nmos_rvt l=20n nfin=2", f"np1 mid {gate} VDD VDD pmos_rvt l=20n nfin=2",
              "nn2 OUT mid VSS VSS nmos_rvt l=20n nfin=3", "np2 OUT mid VDD VDD pmos_rvt l=20n nfin=3",
              "cmid mid VSS {0.15f*wire}", ".ends bench_driver"]
    return "\n" + "\n".join(lines) + "\n"


def folder(bench, point):
    """The run folder: signoff's own, or build/bench/BENCH/CORNER when run by hand."""
    place = pathlib.Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "bench" / bench / point.name
    place.mkdir(parents=True, exist_ok=True)
    return place


def header(point, place):
    """Models, temperature and parameters of the corner as one file. Under signoff its own header is kept, and
    the conditions that a bench sets itself (a temperature, a wire load) are appended after it."""
    lines = []
    if "SIGNOFF_HEADER" in os.environ:
        lines.append(f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    else:
        lines += [f".include {KIT}/models/ngspice/7nm_{point.process.upper()}.pm", ".option seed=1"]
    lines += [f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in point.params.items()]
    path = place / "corner.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist():
    """The leaf cells: signoff's netlist, or every netlist that make wrote to build/cells."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
    found = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not found:
        raise SimulationError("no netlist in build/cells: run make netlists first")
    return found


def includes(point, place, blocks=()):
    """The .include lines that every deck starts with: header, leaf cells and the named blocks."""
    files = [header(point, place), *netlist(), *(ROOT / "blocks" / f"{block}.sp" for block in blocks)]
    for path in files:
        if not path.exists():
            raise SimulationError(f"missing file {path}")
    return "\n".join(f'.include "{path}"' for path in files)


def environment(place):
    """ngspice's start-up file: signoff's where it runs the bench, else one that loads the kit's OSDI model."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:
        init = ROOT / "build" / "spice"
        init.mkdir(parents=True, exist_ok=True)
        text = f"set num_threads=1\nset ng_nomodcheck\nosdi {KIT}/models/osdi/bsimcmg.osdi\n"
        path = init / ".spiceinit"
        # written whole under another name and renamed, since a run starting beside it must never read it half-written
        if not path.exists() or path.read_text() != text:
            partial = init / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            partial.write_text(text)
            partial.replace(path)
        env["SPICE_USERINIT_DIR"] = str(init)
    return env


def run(deck, place, name):
    """Run one deck in batch mode and return its log. The deck's control block must end with 'echo run_complete'."""
    path = place / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = place / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=place, stdout=out, stderr=subprocess.STDOUT, env=environment(place))
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice: {found[0].strip()}; see {log}")
    if "run_complete" not in text:
        raise SimulationError(f"the run did not reach its end; see {log}")
    return text


def waves(path, until=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name. With until, the run must
    have reached that time, since an aborted ASAP7 transient can leave a short file behind."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is empty or garbled")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if until is not None and table[names[0].lower()][-1] < until * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {table[names[0].lower()][-1]:.4g} s, before {until:.4g} s")
    return table


def measured(text, name):
    """The value of a 'name = number' line that a meas or print wrote; a failed or absent measure is an error."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def figure(name, value, digits=6):
    """Print one figure for signoff."""
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)
