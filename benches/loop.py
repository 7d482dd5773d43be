"""Closed loop on transistors at N = 24: find the band and VCTRL for 6 GHz, preset them, start with a phase error
and run until the loop has settled."""

import argparse
import dataclasses
import sys

import numpy as np

import edges
import spicerun

REF_PERIOD = 4e-9
RATIO = 24
TARGET_HZ = RATIO / REF_PERIOD
START_ERROR = 150e-12
LOCK_TOLERANCE = 20e-12
SETTLE_CYCLES = 60
RING_STOP = 3e-9
BAND_STEP = 1.074
GAIN_GUESS = 1.2
POWER_CYCLES = 20
RELEASE_CYCLE = 3
TRIM = 16

# 50 steps a ring cycle at the target; at 2 ps the whole-transistor loop took twice as long for the same edges
LONGEST_STEP = 1 / TARGET_HZ / 50
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "prescaler", "swallow", "retime", "outbuf")
STAND_INS = {"prescaler": "divider", "swallow": "divider", "retime": "output", "outbuf": "output"}

# XSPICE stand-ins slow every transistor in the deck by an order of magnitude, so decks with stand-ins take
# series-resistor drivers instead of inverters
RC_DRIVER = """
.subckt bench_driver IN OUT VDD VSS
rout IN OUT 1k
cout OUT VSS 5f
.ends bench_driver
"""
DRIVER = """
.subckt bench_driver IN OUT VDD VSS
nn1 mid IN VSS VSS nmos_rvt l=20n nfin=2
np1 mid IN VDD VDD pmos_rvt l=20n nfin=2
nn2 OUT mid VSS VSS nmos_rvt l=20n nfin=3
np2 OUT mid VDD VDD pmos_rvt l=20n nfin=3
cmid mid VSS {0.15f*wire}
.ends bench_driver
"""


# the IP has no unique operating point (dynamic latches, flops without reset), so every run starts from zero with
# the supplies ramping
SUPPLIES = """
vdd VDD 0 pwl(0 0 200p {vdd})
vbench VDDB 0 pwl(0 0 200p {vdd})
"""


@dataclasses.dataclass
class Setup:
    band: int
    vctrl: float
    ref_delay: float = 0.0
    extra_pulse: float = None
    release: float = 0.0
    dump: bool = False


def files(behavioural):
    """The block files of the loop: transistors, or stand-ins from dev/behavioural for the named blocks."""
    chosen = []
    for block in BLOCKS:
        path = f"dev/behavioural/{STAND_INS.get(block, block)}.sp" if block in behavioural else f"blocks/{block}.sp"
        if path not in chosen:
            chosen.append(path)
    return [*chosen, "blocks/fwdclk.sp"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_codes(codes, vdd):
    """Codes that stay put during a run come from DC sources through 1 kOhm, a real source impedance that costs no
    transistors in the deck."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v{name.lower()} {name}_in 0 pwl(0 0 200p {vdd if level else 0})")
        lines.append(f"r{name.lower()} {name}_in {name} 1k")
    return lines


def reference_wave(setup, stop, vdd, edge=20e-12):
    """PWL points of the reference. An extra pulse between the first two feedback edges sets the detector's state,
    because a feedback edge that comes before any reference edge would make it pair each reference edge with the
    feedback edge before it, a whole period away."""
    rises = [setup.ref_delay + k * REF_PERIOD for k in range(int(stop / REF_PERIOD) + 2)]
    if setup.extra_pulse is not None:
        rises.insert(0, setup.extra_pulse)
    points = [(0.0, 0.0)]
    for start, width in zip(rises, [REF_PERIOD / 2] * len(rises)):
        width = min(width, REF_PERIOD / 8) if start == setup.extra_pulse else width
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    kept = [points[0]]
    for time, level in points[1:]:
        if time > kept[-1][0]:
            kept.append((time, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in kept)


def deck(point, place, blocks, setup, stop, record=()):
    """One deck of the whole IP with static codes through bench drivers on their own supply."""
    vdd = point.vdd
    codes = {"EN": 1, "NB2": 1, "NB1": 1, "NB0": 0, "NA1": 0, "NA0": 0, "FORCE": 0, "SEL1": 0, "SEL0": 0,
             "WCLR": 0, "OUTEN": 1, "BYPASS": 0}
    codes |= dict(zip(("BAND3", "BAND2", "BAND1", "BAND0"), bits(setup.band, 4)))
    codes |= dict(zip(("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"), bits(TRIM, 5)))
    lines = [f"* fwdclk loop at {point.name}", spicerun.includes(point, place)]
    lines += [f'.include "{spicerun.ROOT / path}"' for path in blocks]
    lines += [RC_DRIVER if any("dev/behavioural" in path for path in blocks) else DRIVER]
    lines += [SUPPLIES]

    lines += static_codes(codes, vdd)

    # dump held until the release, then the pump acts
    if setup.dump:
        lines.append(f"vdump DUMP_in 0 {vdd}")
    else:
        lines.append(f"vdump DUMP_in 0 pwl(0 {vdd} {setup.release:.6e} {vdd} {setup.release + 20e-12:.6e} 0)")
    lines.append("xdump DUMP_in DUMP VDDB 0 bench_driver")

    # reference through its pad driver
    lines.append(f"vref REF_in 0 pwl({reference_wave(setup, stop, vdd)})")
    lines.append("xref REF_in REF VDDB 0 bench_driver")

    lines.append("xip REF EN BAND3 BAND2 BAND1 BAND0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB2 NB1 NB0 NA1 NA0 FORCE SEL1 SEL0 DUMP "
                 "WCLR OUTEN BYPASS CLK_OUT FDIV FP WIDE HOLDUP HOLDDN VCTRL VDD 0 fwdclk")
    lines.append("cload CLK_OUT 0 20f")
    lines.append(f".ic v(VCTRL)={setup.vctrl:.6f} v(xip.VZ)={setup.vctrl:.6f}")
    lines += control(("REF", "FDIV", "xip.CK", "VCTRL", *record), stop)
    return "\n".join(lines)


def control(nodes, stop):
    saved = " ".join(f"v({name})" for name in nodes)
    return [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"save {saved} i(vdd)",
        f"tran 0.5p {stop:.6e} 0 {LONGEST_STEP:.3e} uic",
        f"wrdata waves.txt {saved} i(vdd)",
        "echo run_complete",
        ".endc",
        ".option method=trap",
        ".end",
    ]


def ring_deck(point, place, blocks, band, vctrl):
    """The ring with its real loads (prescaler, retime, output buffer into 20 fF), VCTRL held by a source."""
    vdd = point.vdd
    lines = [f"* fwdclk ring at {point.name}", spicerun.includes(point, place)]
    lines += [f'.include "{spicerun.ROOT / path}"' for path in blocks if "fwdclk" not in path]
    lines += [RC_DRIVER if any("dev/behavioural" in path for path in blocks) else DRIVER, SUPPLIES]
    codes = {"EN": 1, "ENV": 1, "ENR": 0, "MC": 0, "CLR": 0} | dict(zip(("BAND3", "BAND2", "BAND1", "BAND0"), bits(band, 4)))
    lines += static_codes(codes, vdd)
    lines += [
        f"vctrl VCTRL 0 {vctrl:.6f}",
        "vrefin REF 0 0",
        "xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN 0 CK CKB VDD 0 vco",
        "xpsc CK CKB MC FP VDD 0 prescaler",
        "cfp FP 0 2f",
        "xret CK ENV ENVQ CLR VDD 0 retime",
        "xout CK REF ENVQ ENR OUT VDD 0 outbuf",
        "cload OUT 0 20f",
    ]
    lines += control(("CK",), RING_STOP)
    return "\n".join(lines)


def ring_frequency(point, place, blocks, band, vctrl):
    """Steady CK frequency of the ring with its real loads, VCTRL held by a source."""
    folder = place / f"ring_b{band}_v{vctrl:.4f}"
    folder.mkdir(exist_ok=True)
    spicerun.run(ring_deck(point, folder, blocks, band, vctrl), folder, "ring")
    table = spicerun.waves(folder / "waves.txt", until=RING_STOP)
    rises = edges.crossings(table["time"], table["v(ck)"], point.vdd / 2)
    rises = rises[rises > RING_STOP / 3]
    if rises.size < 5:
        raise spicerun.SimulationError(f"the ring gave {rises.size} edges in band {band} at {vctrl:.3f} V")
    return 1 / edges.period(rises)


def find_setup(point, place, blocks, log):
    """The band whose VMID frequency lies within half a band step of 6 GHz, then VCTRL for 6 GHz by the secant rule."""
    vmid, low, high = 0.5 * point.vdd, 0.32 * point.vdd, 0.68 * point.vdd
    band, tried = 8, {}
    for _ in range(5):
        tried[band] = ring_frequency(point, place, blocks, band, vmid)
        step = int(np.clip(np.round(np.log(TARGET_HZ / tried[band]) / np.log(BAND_STEP)), -15, 15))
        following = int(np.clip(band + step, 0, 15))
        if following == band or following in tried:
            break
        band = following
    band = min(tried, key=lambda one: abs(np.log(tried[one] / TARGET_HZ)))
    guess = vmid + float(np.clip(np.log(TARGET_HZ / tried[band]) / GAIN_GUESS, -0.1, 0.1))
    guess = guess if abs(guess - vmid) > 0.005 else vmid + 0.02
    points = [(vmid, tried[band]), (guess, ring_frequency(point, place, blocks, band, guess))]
    for _ in range(4):
        if abs(points[-1][1] / TARGET_HZ - 1) < 2e-4:
            break
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise spicerun.SimulationError(f"the ring does not tune in band {band}")
        vnext = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), low, high))
        points.append((vnext, ring_frequency(point, place, blocks, band, vnext)))
    vctrl, frequency = points[-1]
    (v0, f0), (v1, f1) = points[:2]
    kvco = (f1 - f0) / (v1 - v0)
    log.write(f"bands at VMID (GHz): { {key: round(value / 1e9, 4) for key, value in sorted(tried.items())} }\n")
    log.write(f"band {band}, VCTRL {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz; Kvco {kvco / 1e9:.3f} GHz/V\n")
    if abs(frequency / TARGET_HZ - 1) > 2e-3:
        raise spicerun.SimulationError(f"no VCTRL in the window gives 6 GHz in band {band}")
    return Setup(band, vctrl)


def place_reference(point, place, blocks, setup, log):
    """Open-loop run with the pump dumped: feedback edge times, and the reference delay that gives the start error."""
    folder = place / "open"
    folder.mkdir(exist_ok=True)
    stop = (RELEASE_CYCLE + 2) * REF_PERIOD
    spicerun.run(deck(point, folder, blocks, dataclasses.replace(setup, dump=True), stop), folder, "open")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    level = point.vdd / 2
    feedback = edges.crossings(table["time"], table["v(fdiv)"], level)
    reference = edges.crossings(table["time"], table["v(ref)"], level)
    if feedback.size < RELEASE_CYCLE + 1:
        raise spicerun.SimulationError("the divider gave too few edges in the open-loop run")
    # the first edge comes while the supplies ramp, so the driver is timed on the second
    if reference.size < 2:
        raise spicerun.SimulationError("the reference driver gave too few edges in the open-loop run")
    driver_delay = reference[1] - setup.ref_delay - REF_PERIOD - 10e-12
    delay = feedback[1] - START_ERROR - driver_delay
    extra = feedback[0] + REF_PERIOD / 4
    release = feedback[1] + (RELEASE_CYCLE - 1) * REF_PERIOD + REF_PERIOD / 2
    log.write(f"feedback edges {feedback[:RELEASE_CYCLE + 1] * 1e9} ns, reference driver delay {driver_delay * 1e12:.1f} ps\n")
    return dataclasses.replace(setup, ref_delay=delay, extra_pulse=extra, release=release)


def closed_loop(point, place, blocks, setup, log):
    """The settling run; returns (locked cycles, initial phase error, power)."""
    folder = place / "closed"
    folder.mkdir(exist_ok=True)
    stop = setup.release + SETTLE_CYCLES * REF_PERIOD
    spicerun.run(deck(point, folder, blocks, setup, stop), folder, "closed")
    table = spicerun.waves(folder / "waves.txt", until=stop)
    time, level = table["time"], point.vdd / 2
    reference = edges.crossings(time, table["v(ref)"], level)
    feedback = edges.crossings(time, table["v(fdiv)"], level)
    clock = edges.crossings(time, table["v(xip.ck)"], level)
    reference = reference[reference > setup.release]
    times, error = edges.phase_errors(reference, feedback)
    if times.size < POWER_CYCLES + 2:
        raise spicerun.SimulationError("too few reference cycles with a feedback edge after the release")
    locked = edges.locked_cycles(reference, feedback, clock, RATIO, LOCK_TOLERANCE)
    window = time >= reference[-POWER_CYCLES - 1]
    current = np.trapezoid(table["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    power = -current * point.vdd
    np.savetxt(folder / "phase_error.txt", np.column_stack((times, error)), header="reference_edge_s phase_error_s")
    log.write(f"phase error by cycle (ps): {np.round(error * 1e12, 1).tolist()}\n")
    return locked, abs(error[0]), power


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to take from dev/behavioural")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(arguments)
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    point = spicerun.corner(args.corner)
    place = spicerun.folder("loop", point)
    blocks = files(behavioural)
    with open(place / "loop.log", "w") as log:
        setup = find_setup(point, place, blocks, log)
        setup = place_reference(point, place, blocks, setup, log)
        locked, initial, power = closed_loop(point, place, blocks, setup, log)
    spicerun.figure("locked_cycles", locked)
    spicerun.figure("initial_phase_ps", initial * 1e12)
    spicerun.figure("power_mw", power * 1e3)
    spicerun.figure("band", setup.band)
    spicerun.figure("vctrl_v", setup.vctrl)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
