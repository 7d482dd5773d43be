"""Settled state of the ring's V-I converter, as .ic lines for decks that start the ring with uic."""

import re

import spicerun

# The amplifier outputs and the floor filter hang on capacitors to VDD. A transient with uic starts every source at
# 0 V, a DC supply included, so these nodes are preset by their distance below VDD and reach their settled voltage
# with the supply.
SUPPLY_REFERRED = ("ga", "gb", "gf")
# the release timer is preset released, as in a ring that has run for longer than the bypass
GROUND_REFERRED = ("tm",)
SLOW_NODES = SUPPLY_REFERRED + GROUND_REFERRED
NODE = re.compile(r"^xvi\.(\w+)\s*=\s*(\S+)\s*$", re.M)


def state_deck(point, place, vctrl):
    return f"""* V-I converter operating point at {point.name}, VCTRL {vctrl:.6f}
{spicerun.includes(point, place)}
.option rshunt=1e9 gminsteps=100
vdd VDD 0 {{vdd}}
ven EN 0 {{vdd}}
vctrl VCTRL 0 {vctrl:.6f}
xvi VCTRL EN PB NB VDD 0 vco_vi
.control
op
print all
echo run_complete
.endc
.end
"""


def parse_state(text):
    """Internal node voltages of the converter from a 'print all' after op, by node name."""
    found = {}
    for name, value in NODE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise spicerun.SimulationError(f"converter node {name} = {value} is not a number") from None
    missing = [name for name in SLOW_NODES if name not in found]
    if missing:
        raise spicerun.SimulationError(f"no operating point for converter nodes {', '.join(missing)}")
    return found


def preset(state, vdd, instance):
    """One .ic line for the converter under instance (xvco.xvi, for example)."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} is no supply")
    values = {name: state[name] - vdd for name in SUPPLY_REFERRED}
    values |= {name: state[name] for name in GROUND_REFERRED}
    return ".ic " + " ".join(f"v({instance}.{name})={value:.6f}" for name, value in values.items())


def settled(point, place, vctrl, instance):
    """The .ic line that starts the converter under instance settled at vctrl, from its own operating point."""
    folder = place / f"converter_{vctrl:.4f}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spicerun.run(state_deck(point, folder, vctrl), folder, "converter")
    return preset(parse_state(text), point.vdd, instance)
