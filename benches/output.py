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
# ring stops with the output enabled, a quarter period apart, on the whole vco block at the bench's ring period
STOP_PHASES = (1 / 8, 3 / 8, 5 / 8, 7 / 8)
STOP_AFTER = 7
STOP_TAIL = 1e-9
# bands faster than those measured count as reaching any target
SEARCH_CEILING = 1e12


@dataclasses.dataclass
class Plan:
    """Levels of the bench's digital inputs over time, and what OUT must carry."""
    start: dict
    step: float
    changes: dict = dataclasses.field(default_factory=dict)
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
    """Ring running throughout, the retime flop released from reset, then bypass, OUT_EN and handover sweeps."""
    plan = Plan(start=dict(clr=1, outen=0, enr=0), step=RING_STEP)

    # retime flop released
    enable = 1
    moment = ref_rise(enable)
    plan.set("clr", moment, 0)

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

    # handovers at the logic's REF edge, eight phases each way: REF steps by 1/16 of a CK period an edge, so the
    # handovers on every other edge meet CK at alternate sixteenths of its period and the returns at the others
    first = int(np.ceil((moment - ref_rise(0)) / REF_PERIOD))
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

    # last lane shut with the ring running
    off = moment + 7 * CK_PERIOD
    plan.set("outen", off, 0)
    plan.open("ring", ring_on, off, ready)
    plan.stop = np.ceil((off + 1e-9) * 1e9) * 1e-9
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


def ref_changes(stop):
    changes = []
    for index in range(int(stop / REF_PERIOD) + 1):
        if ref_fall(index) < stop:
            changes += [(ref_rise(index), 1), (ref_fall(index), 0)]
    return changes


def deck(point, place, plan, name, setting=None):
    """The output path over plan. With setting, a (band, VCTRL) pair, the whole vco block runs throughout with the
    prescaler on CK and CKB; without it the ring is stopped."""
    start = dict(plan.start, ref=0)
    changes = dict(plan.changes, ref=ref_changes(plan.stop))
    sources = "\n".join(
        f"V{signal} {signal}_src 0 pwl({pwl(start[signal], changes.get(signal, []), plan.stop)})\n"
        f"Xdrive_{signal} {signal}_src {signal}_in VBENCH 0 bench_buffer"
        for signal in ("ref", "outen", "enr", "clr"))
    if setting is None:
        stages, bias, code = clocks.ring_stages(point, place, 1 / CK_PERIOD, supply="VBENCH")
        blocks, options = ("retime", "outbuf"), "method=trap abstol=1e-10 chgtol=1e-16 rshunt=1e10"
        clock = f"""{stages}

* the ring stopped: the first stage with EN low holds RING1 high and OCK low, the second is RING1's load
Xring1 0 0 {bias} {code} RING1 VBENCH 0 vco_stage
Xring2 RING1 VBENCH {bias} {code} RING2 VBENCH 0 vco_stage
Xtap RING1 OCK VBENCH 0 vco_tap"""
    else:
        band, control = setting
        net, source = ring.control_source(control)
        # trap lost its step 0.24 to 0.83 ns into the run at ff, with these options, with the ring bench's and with
        # gmin stepping; gear at 5 ps gave OCK's duty within 0.05 points of a 1 ps trap run there
        blocks, options = ring.LOAD_BLOCKS, "method=gear abstol=1e-10 chgtol=1e-16 rshunt=1e9 gminsteps=0"
        clock = f"""* the vco block enabled throughout, at band {band} and VCTRL solved to the bench's ring period
{source}
{ring.band_code(band)}
xvco {net} band3 band2 band1 band0 VBENCH nbias CK CKB OCK VBENCH 0 vco
vmodulus mc 0 0
xprescaler CK CKB mc fp VBENCH 0 prescaler
cfp fp 0 2f
{ring.initial_conditions()}"""
    return f"""* output path: retime and outbuf into the link-driver load
{spicerun.includes(point, place, blocks=blocks)}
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

{clock}
Xretime OCK outen_in ENV clr_in VDUT 0 retime
Xoutbuf OCK ref_in ENV enr_in OUT VDUT 0 outbuf
Cload OUT 0 {LINK_LOAD:g}

* power-up with every flop holding a one
.ic v(xretime.xfirst.master)={{vdd}} v(xretime.xsecond.master)={{vdd}}
+ v(xoutbuf.xring.master)={{vdd}} v(xoutbuf.xref.master)={{vdd}}

* convergence aids. The devices' thermal nodes float with shmod = 0, and the ff operating point went to NaN
* until rshunt gave every node 100 pS (1 nS with the band decoder, as in the ring bench). Nodes hold about 0.1 fC,
* so chgtol is cut to match. The bench sources carry only pA of gate current, and abstol is eased because the
* default stalled Newton at some edges.
.option {options}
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


def simulate(point, place, plan, name, setting=None):
    spicerun.run(deck(point, place, plan, name, setting), place, name)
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
    """Band, VCTRL and CLK_OUT's figures at target on the whole vco block; the figures of OCK and RING1 are
    printed."""
    band = search_band(point, place, target)
    control, run = ring.solve(point, place, band, target, ring.LADDER["VMID"] * point.vdd, source_stepping=True)
    found = ring_cycles(point, place, band, control, run.frequency, f"steady_{target / 1e9:.1f}ghz")
    for probe, (share, high, low) in found.items():
        print(f"{target / 1e9:.1f} GHz, band {band}, VCTRL {control:.4f} V: {probe} {100 * share:.2f}% high, "
              f"shortest high {high * 1e12:.2f} ps, low {low * 1e12:.2f} ps", file=sys.stderr)
    return band, control, found["v(out)"]


def ring_stop(point, place, band, control, phase):
    """Shortest CLK_OUT half-period from DUTY_SETTLE on, with EN falling and the output enabled phase of a period
    after the STOP_AFTER-th ring period past DUTY_SETTLE. CLK_OUT must end low and still."""
    stop_at = DUTY_SETTLE + (STOP_AFTER + phase) * CK_PERIOD
    end = stop_at + STOP_TAIL
    name = f"stop_{phase * 8:.0f}"
    text = ring.deck(point, place, name, band, control, CK_PERIOD, end, points=round(CK_PERIOD / DUTY_STEP),
                     source_stepping=True, probes=("v(out)",), disable_at=stop_at)
    spicerun.run(text, place, name)
    table = spicerun.waves(place / f"{name}.txt", until=end)
    keep = table["time"] >= DUTY_SETTLE
    time, out, level = table["time"][keep], table["v(out)"][keep], point.vdd / 2
    last = max(edges.crossings(time, out, level, kind).max(initial=0.0) for kind in ("rise", "fall"))
    if last > stop_at + STOP_TAIL / 2 or out[-1] > level:
        raise spicerun.SimulationError(f"{name}: CLK_OUT did not end low and still after EN fell")
    width, start, high = pulses.shortest(time, out, level)
    print(f"{name}: EN falls at {stop_at * 1e9:.4f} ns, shortest half-period {width * 1e12:.2f} ps, "
          f"{'high' if high else 'low'} from {start * 1e9:.4f} ns", file=sys.stderr)
    return width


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
    steady = {target: steady_ring(point, place, target) for target in RING_TARGETS}
    band, control, _ = steady[RING_TARGETS[0]]
    control, _ = ring.solve(point, place, band, 1 / CK_PERIOD, control, source_stepping=True)
    plan = ring_plan()
    widths = [simulate(point, place, bypass_plan(), "bypass")[0]]
    width, table = simulate(point, place, plan, "ring", (band, control))
    widths.append(width)
    widths += [ring_stop(point, place, band, control, phase) for phase in STOP_PHASES]
    cycles = [found for _, _, found in steady.values()]
    widths += [min(high, low) for _, high, low in cycles]
    spicerun.figure("min_half_period_ps", min(widths) * 1e12)
    spicerun.figure("steady_half_period_ps", min(min(high, low) for _, high, low in cycles) * 1e12)
    spicerun.figure("duty_offset_pct", max(abs(share - 0.5) for share, _, _ in cycles) * 100)
    spicerun.figure("power_uw", power(plan, table, point.vdd) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError, ValueError) as error:
        print(f"output: {error}", file=sys.stderr)
        sys.exit(1)
