#!/usr/bin/env python3
"""Writes the datasheet's plots from the run folders of the ring and loop benches.

usage: python3 tools/plots.py RING_BANDS_TXT LOOP_FOLDER OUTPUT_FOLDER
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LADDER = {"VLO": 0.32, "VHI": 0.68}


def tuning(bands_file, output, vdd=0.70):
    table = np.loadtxt(bands_file, skiprows=1, usecols=(0, 1, 2), ndmin=2)
    if table.shape[0] != 16:
        raise SystemExit(f"{bands_file}: {table.shape[0]} bands, not 16")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band, low, high in table:
        axes.plot([LADDER["VLO"] * vdd, LADDER["VHI"] * vdd], [low, high], color="tab:blue", lw=1)
        axes.annotate(f"{int(band)}", (LADDER["VHI"] * vdd, high), fontsize=6, xytext=(2, -2),
                      textcoords="offset points")
    axes.axhspan(4.0, 6.0, color="tab:green", alpha=0.12, label="4.0 to 6.0 GHz")
    axes.set_xlabel("VCTRL (V), clamp window VLO to VHI")
    axes.set_ylabel("CK frequency (GHz)")
    axes.set_title("Ring bands at tt, 0 °C (schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output / "tuning_tt.png")


def lock(loop_folder, output):
    settle = np.loadtxt(loop_folder / "settle" / "phase_error.txt", ndmin=2)
    near = np.loadtxt(loop_folder / "lock" / "phase_error.txt", ndmin=2)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(np.arange(len(settle)), settle[:, 1] * 1e12, "o-", ms=2.5, lw=1,
              label="settling run, behavioural ring and divider")
    axes.plot(np.arange(len(near)), near[:, 1] * 1e12, "s-", ms=2.5, lw=1, label="transistor run near lock")
    axes.axhspan(-20, 20, color="tab:green", alpha=0.12, label="±20 ps")
    axes.set_xlabel("reference cycle after the pump is released")
    axes.set_ylabel("phase error, FDIV after REF (ps)")
    axes.set_title("Loop at tt, N = 24, 6.0 GHz (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "lock_tt.png")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__)
    bands, loop_folder, output = (pathlib.Path(argument) for argument in arguments)
    output.mkdir(parents=True, exist_ok=True)
    tuning(bands, output)
    lock(loop_folder, output)


if __name__ == "__main__":
    main(sys.argv[1:])
