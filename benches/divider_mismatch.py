#!/usr/bin/env python3
"""Divider bench with a threshold offset drawn for every device of the ring stages, splitter and divider."""

import argparse
import concurrent.futures
import sys
import time

import divider
import edges
import pfdcp_mismatch
import spicerun

SEEDS = tuple(range(1, 21))

# counted from the faster input, where the counters' start costs least
FREQUENCIES = (6.6e9, 3.6e9)
WORKERS = 2


def clock_offsets(lines):
    """The offset lines of the devices that the overlap deck holds."""
    return [line for line in lines if line.split("@n.", 1)[1].split(".", 1)[0] in divider.CLOCK_PARTS]


def run_seed(point, place, names, seed, sigma):
    """Miscounted N and the worst CK/CKB overlap at each input frequency for one seed, in its own folder: one
    counting run through both frequencies and one overlap run, with the same offsets on every device they share."""
    folder = place / f"seed{seed}"
    folder.mkdir(exist_ok=True)
    began = time.monotonic()
    offsets = pfdcp_mismatch.offsets(names, seed, sigma)
    wrong, _, _ = divider.count(point, divider.simulate(point, folder, FREQUENCIES, offsets), FREQUENCIES)
    found = divider.overlaps(point, folder, FREQUENCIES, clock_offsets(offsets), divider.FINE_STEPS)
    seconds = time.monotonic() - began
    return {frequency: (sorted(wrong[frequency]), found[frequency], seconds) for frequency in FREQUENCIES}


def worst_overlap(found):
    """The run with the longest overlap, as ((seed, frequency), overlap), from results by run."""
    if not found:
        raise edges.MeasureError("no seed gave a result")
    job = max(found, key=lambda key: found[key][1])
    return job, found[job][1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args()
    point = spicerun.corner()
    place = spicerun.folder("divider_mismatch", point)
    if "sigma_vt" not in point.params:
        raise spicerun.SimulationError("the corner gives no sigma_vt")
    sigma = point.params["sigma_vt"]
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in ("prescaler", "swallow"))]
    names = pfdcp_mismatch.devices(paths, divider.PARTS)
    print(f"note: {len(names)} devices drawn with sigma {sigma * 1000:g} mV", file=sys.stderr, flush=True)

    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        futures = {seed: pool.submit(run_seed, point, place, names, seed, sigma) for seed in SEEDS}
        try:
            found = {(seed, frequency): result for seed, future in futures.items()
                     for frequency, result in future.result().items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for (seed, frequency), (wrong, overlap, seconds) in sorted(found.items()):
        print(f"note: seed {seed} {frequency / 1e9:g} GHz: miscounted N {wrong or 'none'}, "
              f"overlap {overlap * 1e12:.2f} ps, seed run {seconds:.0f} s", file=sys.stderr)
    (seed, frequency), overlap = worst_overlap(found)
    print(f"note: worst overlap at seed {seed} {frequency / 1e9:g} GHz", file=sys.stderr)
    spicerun.figure("miscounts", sum(len(wrong) for wrong, _, _ in found.values()))
    spicerun.figure("seeds", len(SEEDS))
    spicerun.figure("sigma_mv", sigma * 1000)
    spicerun.figure("overlap_ps", overlap * 1e12, digits=4)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.MeasureError) as error:
        sys.exit(f"divider_mismatch: {error}")
