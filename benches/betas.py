#!/usr/bin/env python3
"""Threshold and beta of single fins, and the (DP)2 stage sizing by the beta-ratio equation; run by hand."""

import argparse
import math
import sys

import numpy as np

import spicerun

# equations (1) to (3) of Section II of "A High-Speed CMOS Dual-Phase Dynamic-Pseudo NMOS ((DP)2) Latch and Its
# Application in a Dual-Modulus Prescaler"
TARGET = 0.1
VDS_LINEAR = 0.05
# stages of the prescaler: nmos fins in series (clock device included), pmos fins and length
STAGES = {
    "psc_latch": dict(nmos=(3, 3), pmos=1, length="40n"),
    "psc_latch_nand first stage": dict(nmos=(4, 4, 4), pmos=1, length="40n"),
}


def sweep(point, place, kind, length, vds):
    """Drain current of one fin against gate voltage, both taken as magnitudes."""
    sign = 1 if kind == "n" else -1
    name = f"{kind}_{length}_{1e3 * vds:.0f}mv"
    deck = f"""* {kind}mos_rvt, one fin, l = {length}, |vds| = {vds:g}
{spicerun.includes(point, place)}
vd d 0 {sign * vds:g}
vg g 0 0
N1 d g 0 0 {kind}mos_rvt l={length} nfin=1
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * point.vdd:g} {sign * 0.0025:g}
wrdata {name}.txt i(vd)
echo run_complete
.endc
.end
"""
    spicerun.run(deck, place, name)
    table = spicerun.waves(place / f"{name}.txt")
    return np.abs(table["v-sweep"]), np.abs(table["i(vd)"])


def threshold(gate, current, vds):
    """Linear extrapolation from the point of highest transconductance, less half the drain voltage."""
    slope = np.gradient(current, gate)
    index = int(np.argmax(slope))
    return gate[index] - current[index] / slope[index] - vds / 2


def device(point, place, kind, length):
    gate, current = sweep(point, place, kind, length, VDS_LINEAR)
    vt = threshold(gate, current, VDS_LINEAR)
    overdrive = point.vdd - vt
    if kind == "n":
        beta = current[-1] / (overdrive * VDS_LINEAR - VDS_LINEAR ** 2 / 2)
    else:
        gate, current = sweep(point, place, kind, length, point.vdd - TARGET)
        beta = 2 * current[-1] / overdrive ** 2
    return vt, beta


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    point = spicerun.corner(args.corner, **({} if args.temp is None else {"temp": args.temp}))
    place = spicerun.folder("betas", point)

    vtn, beta_n = device(point, place, "n", "20n")
    print(f"{point.name} {point.temp:g} C, vdd {point.vdd:g} V")
    print(f"nmos_rvt l=20n: VTN {1e3 * vtn:.0f} mV, "
          f"beta_N {1e6 * beta_n:.0f} uA/V2 a fin (linear, vds {VDS_LINEAR:g} V)")
    lengths = sorted({stage["length"] for stage in STAGES.values()})
    pmos = {}
    for length in lengths:
        pmos[length] = device(point, place, "p", length)
        vtp, beta_p = pmos[length]
        print(f"pmos_rvt l={length}: VTP -{1e3 * vtp:.0f} mV, beta_P {1e6 * beta_p:.0f} uA/V2 a fin (saturation)")
    for name, stage in STAGES.items():
        vtp, beta_p = pmos[stage["length"]]
        wanted = ((point.vdd - vtn) ** 2 - (point.vdd - vtn - TARGET) ** 2) / (point.vdd - vtp) ** 2
        beta_nt = 1 / sum(1 / (fins * beta_n) for fins in stage["nmos"])
        ratio = stage["pmos"] * beta_p / beta_nt
        root = (point.vdd - vtn) ** 2 - ratio * (point.vdd - vtp) ** 2
        low = point.vdd - vtn - math.sqrt(root) if root > 0 else float("nan")
        fins = "+".join(str(fins) for fins in stage["nmos"])
        print(f"{name}: ratio for {1e3 * TARGET:.0f} mV {wanted:.3f}; pmos {stage['pmos']} fin at {stage['length']}, "
              f"nmos {fins} fins give {ratio:.3f} and V_QL {1e3 * low:.0f} mV by equation (1)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        sys.exit(f"betas: {error}")
