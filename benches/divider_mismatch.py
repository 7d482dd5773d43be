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
FREQUENCIES = (3.6e9, 6.6e9)
WORKERS = 3


def run_seed(point, place, names, seed, sigma, frequency):
    """Miscounted N and the worst CK/CKB overlap of one seed at one input frequency, in its own folder."""
    folder = place / f"seed{seed}_{frequency / 1e9:g}ghz"
    folder.mkdir(exist_ok=True)
    began = time.monotonic()
    table = divider.simulate(point, folder, frequency, pfdcp_mismatch.offsets(names, seed, sigma))
    wrong, _, overlap = divider.check(point, table, frequency)
    return sorted(wrong), overlap, time.monotonic() - began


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

    # the longer runs go first, so that the workers finish together
    jobs = [(seed, frequency) for frequency in sorted(FREQUENCIES) for seed in SEEDS]
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        futures = {(seed, frequency): pool.submit(run_seed, point, place, names, seed, sigma, frequency)
                   for seed, frequency in jobs}
        try:
            found = {job: future.result() for job, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for (seed, frequency), (wrong, overlap, seconds) in sorted(found.items()):
        print(f"note: seed {seed} {frequency / 1e9:g} GHz: miscounted N {wrong or 'none'}, "
              f"overlap {overlap * 1e12:.2f} ps, {seconds:.0f} s", file=sys.stderr)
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
