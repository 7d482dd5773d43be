"""Complementary clock sources and driven ring stages for the prescaler benches."""

import math

import spicerun


def complementary(period, cycles, vdd, gap=0.0, edge=10e-12, start=50e-12):
    """PWL point lists for CK and CKB over a whole number of cycles. CK rises at start + k * period. A positive gap
    holds both low for that long at every edge: CKB rises gap after CK falls, and CK rises gap after CKB falls.
    A negative gap holds both high instead. With no gap the two cross at half swing together."""
    if period <= 4 * (edge + abs(gap)) or cycles < 1:
        raise ValueError("the period must hold four edges and gaps, over one cycle or more")
    ck, ckb = [(0.0, 0.0)], [(0.0, vdd)]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        ck += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        ckb += [(rise - gap, vdd), (rise - gap + edge, 0.0), (fall + gap, 0.0), (fall + gap + edge, vdd)]
    return ck, ckb


def pwl(points):
    """The points as an ngspice pwl() argument."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# Ring tuning for the driven ring stages. The band frequencies at the VMID tap follow the model's typical table
# (band 0 at 2.149 GHz, 1.100 a band) and the VLO and VHI taps sit 0.881 and 1.12 times off it. The corner factors
# come from the bands the loop bench locks 6.0 GHz in: 11 at 0.359 V at tt, 14 at 0.316 V at ss, 7 at 0.386 V at ff.
BAND0_GHZ = 2.149
BAND_STEP = 1.100
TAPS = ((0.32, 0.881), (0.5, 1.0), (0.68, 1.12))
CORNER_SPEED = {"tt": 1.0, "ss": 0.768, "ff": 1.43}
BANDS = 16


def ring_setting(corner, frequency):
    """Band and VCTRL as a fraction of VDD at which the ring would run near frequency. Beyond the ring's reach the
    end band at its end tap is given, so that a driven stage is pushed faster or slower than it would run."""
    if corner not in CORNER_SPEED:
        raise ValueError(f"no ring tuning for corner {corner}")
    if frequency <= 0:
        raise ValueError("the frequency must be positive")
    steps = math.log(frequency / 1e9 / (BAND0_GHZ * CORNER_SPEED[corner])) / math.log(BAND_STEP)
    band = min(max(round(steps), 0), BANDS - 1)
    ratio = math.log(frequency / 1e9 / (BAND0_GHZ * CORNER_SPEED[corner] * BAND_STEP ** band))
    fractions, logs = [tap for tap, _ in TAPS], [math.log(scale) for _, scale in TAPS]
    if ratio <= logs[0]:
        return band, fractions[0]
    if ratio >= logs[-1]:
        return band, fractions[-1]
    for index in range(len(TAPS) - 1):
        if logs[index] <= ratio <= logs[index + 1]:
            share = (ratio - logs[index]) / (logs[index + 1] - logs[index])
            return band, fractions[index] + share * (fractions[index + 1] - fractions[index])
    raise ValueError("no tap span holds the frequency")


def thermometer(band):
    """Levels of T1 to T15 for a band: a segment's capacitor is switched in while its line is high."""
    if not 0 <= band < BANDS:
        raise ValueError(f"no band {band}")
    return [1 if line > band else 0 for line in range(1, BANDS)]


def ring_bias(point, place, fraction):
    """PB and NB of the ring's V-I converter at VCTRL = fraction * VDD, from its own operating point at the corner.
    The converter takes about 3.4 ns to start from power-up, longer than the divider decks wait, so the benches
    hold its operating point with sources instead."""
    name = f"ring_bias_{1e3 * fraction:.0f}"
    deck = f"""* ring bias at VCTRL = {fraction:.4f} VDD
{spicerun.includes(point, place)}
.option rshunt=1e9 gminsteps=100
vsup vdd 0 {{vdd}}
vcontrol vctrl 0 {{{fraction:.6f}*vdd}}
xvi vctrl vdd pb nb vdd 0 vco_vi
.control
op
print v(pb) v(nb)
echo run_complete
.endc
.end
"""
    log = spicerun.run(deck, place, name)
    pb, nb = spicerun.measured(log, "v(pb)"), spicerun.measured(log, "v(nb)")
    if not (0 < pb < point.vdd and 0 < nb < point.vdd):
        raise spicerun.SimulationError(f"{name}: the converter settled off, PB {pb:g} V and NB {nb:g} V")
    return pb, nb


def ring_stages(point, place, frequency, prefix="ring", supply="vdd"):
    """Deck lines of the ring's bias and band code at the frequency, as DC sources, and the net names that carry
    them: (lines, bias nets, band nets) for vco_stage instances."""
    band, fraction = ring_setting(point.name, frequency)
    pb, nb = ring_bias(point, place, fraction)
    lines = [f"* ring stages in band {band} at VCTRL = {fraction:.3f} VDD, bias from the converter's operating point",
             f"v{prefix}pb {supply} {prefix}pb {point.vdd - pb:.6g}", f"v{prefix}nb {prefix}nb 0 {nb:.6g}"]
    nets = []
    for line, level in zip(range(1, BANDS), thermometer(band)):
        nets.append(f"{prefix}t{line}")
        lines.append(f"v{prefix}t{line} {prefix}t{line} 0 {'{vdd}' if level else '0'}")
    bias = f"{prefix}pb {prefix}nb"
    code = " ".join(reversed(nets))
    return "\n".join(lines), bias, code


def ring_select(point, place, frequencies, select, prefix="ring", supply="vdd"):
    """Deck lines of the ring's bias and band code as behavioural sources that take each frequency's setting while
    its select net (0 or VDD, one of them high at a time) is high, and the net names that carry them: (lines,
    bias nets, band nets) for vco_stage instances."""
    if len(frequencies) != len(select) or not frequencies:
        raise ValueError("one select net is needed for each frequency")
    settings = [ring_setting(point.name, frequency) for frequency in frequencies]
    biases = {fraction: ring_bias(point, place, fraction) for _, fraction in settings}

    def chosen(levels):
        if len(set(levels)) == 1:
            return f"{levels[0]:.6g}"
        return "(" + " + ".join(f"{level:.6g}*v({net})" for level, net in zip(levels, select)) + ")/{vdd}"

    lines = [f"* ring stages at the band and VCTRL of the selected frequency: "
             + ", ".join(f"band {band} at {fraction:.3f} VDD" for band, fraction in settings),
             f"b{prefix}pb {supply} {prefix}pb v={chosen([point.vdd - biases[fraction][0] for _, fraction in settings])}",
             f"b{prefix}nb {prefix}nb 0 v={chosen([biases[fraction][1] for _, fraction in settings])}"]
    nets = []
    for line in range(1, BANDS):
        levels = [point.vdd * thermometer(band)[line - 1] for band, _ in settings]
        nets.append(f"{prefix}t{line}")
        lines.append(f"b{prefix}t{line} {prefix}t{line} 0 v={chosen(levels)}")
    return "\n".join(lines), f"{prefix}pb {prefix}nb", " ".join(reversed(nets))


def stepped_sine(frequencies, select, net="ring1"):
    """Deck lines of a full-swing sine on net whose frequency follows the select nets. Its phase, in cycles, is the
    charge of a 1 pF capacitor fed with 1 pF times the selected frequency, so the sine stays continuous when the
    frequency steps. It starts at its top, as sin(VDD/2 VDD/2 f 0 0 90) does."""
    if len(frequencies) != len(select) or not frequencies:
        raise ValueError("one select net is needed for each frequency")
    rate = " + ".join(f"{frequency:.6g}*v({name})" for frequency, name in zip(frequencies, select))
    return "\n".join([f"cphase {net}_phase 0 1e-12",
                      f"bphase 0 {net}_phase i=1e-12*({rate})/{{vdd}}",
                      f"b{net} {net} 0 v={{vdd}}/2*(1+cos(2*pi*v({net}_phase)))"])


def stretches(frequencies, cycles, first_extra=0):
    """Start and stop of each frequency's stretch of a stepped run, in order; the first gets first_extra more cycles."""
    found, moment = [], 0.0
    for index, frequency in enumerate(frequencies):
        length = (cycles + (first_extra if index == 0 else 0)) / frequency
        found.append((frequency, moment, moment + length))
        moment += length
    return found
