"""Bias bench: the pump current at mid code times the filter resistor, from operating points of bias and pump."""

import argparse
import pathlib
import re
import sys

import loop
import spicerun

MID_CODE = 16
FILTER = pathlib.Path(__file__).resolve().parent.parent / "blocks" / "lpf.sp"


def filter_ohms(text, rscale):
    """The loop filter's series resistor from its block, at the corner's resistor scale."""
    found = re.findall(r"^rf\s+VCTRL\s+VZ\s+\{([0-9.]+)k\*rscale\}\s*$", text, re.M)
    if len(found) != 1:
        raise spicerun.SimulationError("the loop filter's resistor is not in its block exactly once")
    return float(found[0]) * 1e3 * rscale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, when run outside signoff")
    args = parser.parse_args(argv)
    point = spicerun.corner(args.corner)
    place = spicerun.folder("bias", point) / "decks"
    place.mkdir(exist_ok=True)

    # VCTRL held at the middle of the ladder
    setup = loop.Setup(band=0, vctrl=point.vdd / 2, trim=MID_CODE)
    up, down = loop.pump_current(point, place, setup)
    ohms = filter_ohms(FILTER.read_text(), point.rscale)
    print(f"note: pump at code {MID_CODE} and VCTRL {setup.vctrl:.3f} V: {up * 1e6:.2f} uA up, "
          f"{down * 1e6:.2f} uA down, filter resistor {ohms:.0f} ohm")
    spicerun.figure("icp_up_ua", up * 1e6)
    spicerun.figure("icp_r_mv", up * ohms * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
