#!/usr/bin/env python3
import dataclasses
import sys

import numpy as np

import clocks
import edges
import pulses
import ring
import ring_drift
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "model"))
import budget  # noqa: E402

REF_PERIOD = 4e-9
# the ring runs at 24 1/16 times REF, so each REF edge lands 1/16 of a CK period later than the last
CK_PERIOD = REF_PERIOD / (24 + 1 / 16)
EDGE = 30e-12
LOGIC_DELAY = 60e-12
# Step caps: the shortest half-period at ss moved from 76.60 ps at 2 ps to 77.22 ps at 5 ps (schematic), 0.6 ps of
# its 6.6 ps margin. The bypass run stopped at ff with 20 ps ("timestep too small" at a REF edge).
RING_STEP = 5e-12
BYPASS_STEP = 10e-12
BYPASS_ON = (1 + 9 / 16) * REF_PERIOD
BYPASS_PAIR = (3 + 1 / 8) * REF_PERIOD
SETTLE = dict(ring=4.5 * CK_PERIOD, ref=1.5 * REF_PERIOD)
RELEASE = dict(ring=3 * CK_PERIOD, ref=REF_PERIOD)
LINK_LOAD = 20e-15

# steady running on the whole vco block, at the band the logic's search takes and VCTRL solved to each target
RING_TARGETS = (6.0e9, 4.0e9)
DUTY_STEP = 1e-12
DUTY_SETTLE = 2e-9
DUTY_READ = 8e-9
DUTY_PROBES = ("v(out)", "v(ock)", "v(xvco.ring1)")
# bands faster than those measured count as reaching any target
SEARCH_CEILING = 1e12


@dataclasses.dataclass
class Plan:
    """Levels of the bench's digital inputs over time, the ring's running spans, and what OUT must carry."""
    start: dict
    step: float
    changes: dict = dataclasses.field(default_factory=dict)
    ring: list = dataclasses.field(default_factory=list)
    lanes: list = dataclasses.field(default_factory=list)
    steady: tuple = None
    stop: float = 0.0

    def set(self, name, moment, level):
        self.changes.setdefault(name, []).append((moment, level))

    def open(self, lane, on, off, ready=None):
        """Lane open from on to off, carrying every source pulse from ready, by default its usual latency."""
        self.lanes.append((lane, on, off, on + SETTLE[lane] if ready is None else ready))


def ref_rise(index):
    return 1e-9 + index * REF_PERIOD


def ref_fall(index):
    return ref_rise(index) + REF_PERIOD / 2


def bypass_plan():
    """Ring disabled throughout: ENR toggled at sixteen phases of REF, and around its falling edge."""
    plan = Plan(start=dict(clr=1, outen=0, enr=0), step=BYPASS_STEP)
    moment = ref_rise(1)
    for index in range(8):
        on = moment + index * BYPASS_PAIR
        off = on + BYPASS_ON
        plan.set("enr", on, 1)
        plan.set("enr", off, 0)
        plan.open("ref", on, off)
    moment = on + BYPASS_PAIR
    index = round((moment - ref_rise(0)) / REF_PERIOD)
    for offset in (-2e-12, 2e-12):
        on = ref_fall(index) + offset
        off = ref_fall(index + 3) - offset
        plan.set("enr", on, 1)
        plan.set("enr", off, 0)
        plan.open("ref", on, off)
        index += 6
    plan.stop = np.ceil(ref_rise(index + 1) * 1e9) * 1e-9
    return plan


def ring_plan():
    """Ring enabled from reset, then bypass, OUT_EN and handover sweeps, and ring stops with OUT_EN high."""
    plan = Plan(start=dict(clr=1, outen=0, enr=0), step=RING_STEP)

    # ring enable
    enable = 1
    moment = ref_rise(enable)
    plan.set("clr", moment, 0)
    running = moment + 50e-12

    # bypass with the ring running
    moment = ref_rise(enable + 1)
    for index in range(2):
        on = moment + index * (BYPASS_PAIR + REF_PERIOD / 2)
        off = on + BYPASS_ON
        plan.set("enr", on, 1)
        plan.set("enr", off, 0)
        plan.open("ref", on, off)
    moment = on + BYPASS_PAIR

    # steady ring output for power
    on = moment
    off = on + 40 * CK_PERIOD
    plan.set("outen", on, 1)
    plan.set("outen", off, 0)
    plan.open("ring", on, off)
    plan.steady = (on + 8 * CK_PERIOD, on + 32 * CK_PERIOD)
    moment = off + 4 * CK_PERIOD

    # OUT_EN at 32 phases of CK: each rise 1/16 of a period later than the last, each fall 1/32 after its rise
    for index in range(32):
        on = moment + index * (10 + 1 / 16) * CK_PERIOD
        off = on + (6 + 1 / 32) * CK_PERIOD
        plan.set("outen", on, 1)
        plan.set("outen", off, 0)
        plan.open("ring", on, off)
    moment = off + 4 * CK_PERIOD

    # handovers at the logic's REF edge, eight phases each way
    # every handover an even number of REF periods after the ring start, so that the handovers meet CK at the even
    # sixteenths of its period and the returns at the odd ones
    first = int(np.ceil((moment - ref_rise(0)) / REF_PERIOD))
    first += (first + 1 - enable) % 2
    plan.set("outen", ref_rise(first) + LOGIC_DELAY, 1)
    ring_on = ref_rise(first) + LOGIC_DELAY
    ready = ring_on + SETTLE["ring"]
    for index in range(first + 1, first + 17, 2):
        handover = ref_rise(index) + LOGIC_DELAY
        back = ref_rise(index + 1) + LOGIC_DELAY
        plan.set("outen", handover, 0)
        plan.set("enr", handover, 1)
        plan.set("enr", back, 0)
        plan.set("outen", back, 1)
        plan.open("ring", ring_on, handover, ready)
        plan.open("ref", handover, back, ref_rise(index + 1) - CK_PERIOD)
        ring_on = back
        ready = ref_fall(index + 1) + 3 * CK_PERIOD
    moment = ref_rise(first + 17) + LOGIC_DELAY

    # ring stops and restarts with OUT_EN high, at four phases of CK
    for index in range(4):
        stop = moment + 7 * CK_PERIOD + (index / 4 + 1 / 8) * CK_PERIOD
        plan.ring.append((running, stop))
        plan.set("clr", stop, 1)
        plan.open("ring", ring_on, stop, ready)
        moment = stop + 1e-9
        plan.set("clr", moment, 0)
        running = moment + 50e-12
        ring_on = moment
        ready = ring_on + SETTLE["ring"]
    off = moment + 7 * CK_PERIOD
    plan.set("outen", off, 0)
    plan.open("ring", ring_on, off)

    # ring disabled with OUT_EN low
    stop = off + 8 * CK_PERIOD
    plan.ring.append((running, stop))
    plan.set("clr", stop, 1)
    plan.stop = np.ceil((stop + 1e-9) * 1e9) * 1e-9
    return plan


def pwl(start, changes, stop, high="vdd"):
    """A PWL of a digital level with EDGE transitions centred on each change."""
    level = lambda bit: f"{{{high}}}" if bit else "0"
    points = [(0.0, level(start))]
    state = start
    for moment, bit in sorted(changes):
        if bit == state:
            continue
        if moment - EDGE / 2 <= points[-1][0]:
            raise ValueError(f"changes closer than {EDGE:g} s at {moment:g} s")
        points += [(moment - EDGE / 2, level(state)), (moment + EDGE / 2, level(bit))]
        state = bit
    points.append((stop, level(state)))
    return " ".join(f"{moment:.6g} {value}" for moment, value in points)


def ring_changes(spans):
    """Edges of RING3 for each running span: whole periods, ending low after the stop."""
    changes = []
    for start, stop in spans:
        count = int(np.ceil((stop - start) / CK_PERIOD))
        for cycle in range(count):
            rise = start + cycle * CK_PERIOD
            changes += [(rise, 1), (rise + CK_PERIOD / 2, 0)]
    return changes


def ref_changes(stop):
    changes = []
    for index in range(int(stop / REF_PERIOD) + 1):
        if ref_fall(index) < stop:
            changes += [(ref_rise(index), 1), (ref_fall(index), 0)]
    return changes


def deck(point, place, plan, name):
    stages, bias, code = clocks.ring_stages(point, place, 1 / CK_PERIOD, supply="VBENCH")
    start = dict(plan.start, ref=0, clock=0)
    changes = dict(plan.changes, ref=ref_changes(plan.stop), clock=ring_changes(plan.ring))
    sources = "\n".join(
        f"V{signal} {signal}_src 0 pwl({pwl(start[signal], changes.get(signal, []), plan.stop)})\n"
        f"Xdrive_{signal} {signal}_src {'RING3' if signal == 'clock' else signal + '_in'} VBENCH 0 bench_buffer"
        for signal in ("clock", "ref", "outen", "enr", "clr"))
    return f"""* output path: retime and outbuf into the link-driver load
{spicerun.includes(point, place, blocks=("retime", "outbuf"))}
.param cwire={{0.15f*wire}}

* two ASAP7 inverters give every bench input a real edge and source impedance
.subckt bench_buffer in out vdd vss
Nfirstn mid in vss vss nmos_rvt l=20n nfin=2
Nfirstp mid in vdd vdd pmos_rvt l=20n nfin=2
Nsecondn out mid vss vss nmos_rvt l=20n nfin=4
Nsecondp out mid vdd vdd pmos_rvt l=20n nfin=4
Cmid mid vss {{cwire}}
Cout out vss {{cwire}}
.ends

VBENCH VBENCH 0 {{vdd}}
VDUT VDUT 0 {{vdd}}
{sources}

{stages}

* OCK comes from RING1 through the tap, as in the vco block. The bench clock stands in for RING3, and the first
* stage's EN is the inverse of CLR, so that RING1 goes high and OCK low when the ring stops. The second stage is
* the load RING1 carries in the ring.
Xringen clr_in ringen VBENCH 0 top_inv
Xring1 RING3 ringen {bias} {code} RING1 VBENCH 0 vco_stage
Xring2 RING1 VBENCH {bias} {code} RING2 VBENCH 0 vco_stage
Xtap RING1 OCK VBENCH 0 vco_tap
Xretime OCK outen_in ENV clr_in VDUT 0 retime
Xoutbuf OCK ref_in ENV enr_in OUT VDUT 0 outbuf
Cload OUT 0 {LINK_LOAD:g}

* power-up with every flop holding a one
.ic v(xretime.xfirst.master)={{vdd}} v(xretime.xsecond.master)={{vdd}}
+ v(xoutbuf.xring.master)={{vdd}} v(xoutbuf.xref.master)={{vdd}}

* convergence aids. The devices' thermal nodes float with shmod = 0, and the ff operating point went to NaN
* until rshunt gave every node 100 pS. Nodes hold about 0.1 fC, so chgtol is cut to match. The bench sources
* carry only pA of gate current, and abstol is eased because the default stalled Newton at some edges.
.option method=trap abstol=1e-10 chgtol=1e-16 rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {plan.step:g} {plan.stop:g} 0 {plan.step:g}
wrdata {name}.txt v(OUT) v(OCK) v(ref_in) v(ENV) i(VDUT)
echo run_complete
.endc
.end
"""


def check_lanes(plan, time, out, ck, ref, level):
    """While a lane is open and settled, OUT must follow each of its source's pulses once, at a steady delay,
    and OUT must not move while both lanes are shut."""
    out_rises = edges.crossings(time, out, level, "rise")
    sources = dict(ring=edges.crossings(time, ck, level, "rise"), ref=edges.crossings(time, ref, level, "rise"))
    problems, checked = [], 0
    for lane, on, off, ready in plan.lanes:
        source = sources[lane][(sources[lane] >= ready) & (sources[lane] < off)]
        if source.size == 0:
            continue
        try:
            delay = pulses.follow(source, out_rises)
        except edges.MeasureError as error:
            problems.append(f"{lane} lane open from {on:.4g} s: {error}")
            continue
        period = CK_PERIOD if lane == "ring" else REF_PERIOD
        if delay.max() > period / 2 + 0.1e-9 or delay.max() - delay.min() > 5e-12:
            problems.append(f"{lane} lane open from {on:.4g} s: delay from {delay.min():.3g} to {delay.max():.3g} s")
        checked += source.size
    spans = sorted((on, off + RELEASE[lane]) for lane, on, off, _ in plan.lanes)
    shut_from = 0.0
    for on, off in spans + [(plan.stop, plan.stop)]:
        # a REF pulse may pass just after power-up, before the first REF falling edge clears its lane
        start = max(shut_from, ref_fall(0) + 0.1e-9)
        if on - start > 0 and edges.count_between(out_rises, start, on):
            problems.append(f"OUT moved between {start:.4g} s and {on:.4g} s with both lanes shut")
        shut_from = max(shut_from, off)
    if checked == 0:
        problems.append("no lane was open long enough to check")
    return problems


def simulate(point, place, plan, name):
    spicerun.run(deck(point, place, plan, name), place, name)
    table = spicerun.waves(place / f"{name}.txt", until=plan.stop)
    time = table["time"]
    level = point.vdd / 2
    problems = check_lanes(plan, time, table["v(out)"], table["v(ock)"], table["v(ref_in)"], level)
    if problems:
        raise spicerun.SimulationError(f"{name}: " + "; ".join(problems))
    width, start, high = pulses.shortest(time, table["v(out)"], level)
    print(f"{name}: shortest half-period {width * 1e12:.2f} ps, {'high' if high else 'low'} from {start * 1e9:.4f} ns",
          file=sys.stderr)
    return width, table


def search_band(point, place, target):
    """The band that the logic's search takes for target, a whole multiple of the reference, from the VMID
    frequencies of the bands that bracket it."""
    _, measured = ring_drift.band_for(point, place, target)
    slowest = min(measured)
    middle = [measured.get(band, 0.0 if band < slowest else SEARCH_CEILING) for band in range(len(ring.BANDS))]
    return budget.search_band(middle, round(target / budget.REFERENCE_HZ))


def ring_cycles(point, place, band, control, frequency, name):
    """Share high, shortest high and shortest low of each probe over DUTY_READ of steady running, the whole vco
    block at one band and VCTRL with its top-level loads and the output enabled."""
    stop = DUTY_SETTLE + DUTY_READ
    period = 1 / frequency
    text = ring.deck(point, place, name, band, control, period, stop, points=round(period / DUTY_STEP),
                     source_stepping=True, probes=DUTY_PROBES)
    spicerun.run(text, place, name)
    table = spicerun.waves(place / f"{name}.txt", until=stop)
    return {probe: pulses.cycles(table["time"], table[probe], point.vdd / 2, DUTY_SETTLE) for probe in DUTY_PROBES}


def steady_ring(point, place, target):
    """CLK_OUT and its sources at target on the whole vco block."""
    band = search_band(point, place, target)
    control, run = ring.solve(point, place, band, target, ring.LADDER["VMID"] * point.vdd, source_stepping=True)
    found = ring_cycles(point, place, band, control, run.frequency, f"steady_{target / 1e9:.1f}ghz")
    for probe, (share, high, low) in found.items():
        print(f"{target / 1e9:.1f} GHz, band {band}, VCTRL {control:.4f} V: {probe} {100 * share:.2f}% high, "
              f"shortest high {high * 1e12:.2f} ps, low {low * 1e12:.2f} ps", file=sys.stderr)
    return found["v(out)"]


def power(plan, table, vdd):
    time, current, ck = table["time"], table["i(vdut)"], table["v(ock)"]
    rises = edges.crossings(time, ck, vdd / 2, "rise")
    rises = rises[(rises >= plan.steady[0]) & (rises <= plan.steady[1])]
    if rises.size < 2:
        raise spicerun.SimulationError("no whole ring cycle in the power window")
    keep = (time >= rises[0]) & (time <= rises[-1])
    charge = np.trapezoid(current[keep], time[keep])
    return -charge * vdd / (rises[-1] - rises[0])


def main():
    point = spicerun.corner()
    # a folder of its own, because signoff keeps its header.spice in the run folder and spicerun writes one too
    place = spicerun.folder("output", point) / "decks"
    place.mkdir(exist_ok=True)
    plan = ring_plan()
    widths = [simulate(point, place, bypass_plan(), "bypass")[0]]
    width, table = simulate(point, place, plan, "ring")
    widths.append(width)
    steady = [steady_ring(point, place, target) for target in RING_TARGETS]
    widths += [min(high, low) for _, high, low in steady]
    spicerun.figure("min_half_period_ps", min(widths) * 1e12)
    spicerun.figure("steady_half_period_ps", min(min(high, low) for _, high, low in steady) * 1e12)
    spicerun.figure("duty_offset_pct", max(abs(share - 0.5) for share, _, _ in steady) * 100)
    spicerun.figure("power_uw", power(plan, table, point.vdd) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError, ValueError) as error:
        print(f"output: {error}", file=sys.stderr)
        sys.exit(1)
