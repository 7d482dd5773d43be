#!/usr/bin/env python3
"""Divider bench with a threshold offset drawn for every device of the ring stages, splitter and divider."""

import argparse
import concurrent.futures
import os
import sys
import time

import numpy as np

import divider
import edges
import pfdcp_mismatch
import spicerun

SEEDS = tuple(range(1, 21))

# counted from the faster input, where the counters' start costs least
FREQUENCIES = (6.6e9, 3.6e9)
WORKERS = 2

# The overlap run takes a 1 ps step and reads each clock's crossings from a cubic through four samples. Against a
# 0.5 ps step read linearly, seed 8 at ss gave 2.090 against 2.099 ps at 3.6 GHz and 1.993 against 1.998 ps at
# 6.6 GHz; a linear read of the lower clock at 1 ps gave 2.076 ps, and the cubic read at 1.5 and 2 ps 2.072 and
# 2.042 ps.
OVERLAP_STEPS = (1e-12, 0.8e-12)


def workers():
    """ngspice runs at once: signoff runs a command bench on one core and passes its share in OMP_NUM_THREADS."""
    share = os.environ.get("OMP_NUM_THREADS")
    if share is None:
        return WORKERS
    if not share.isdigit() or int(share) < 1:
        raise spicerun.SimulationError(f"OMP_NUM_THREADS = {share!r} is no core count")
    return int(share)


def clock_offsets(lines):
    """The offset lines of the devices that the overlap deck holds."""
    return [line for line in lines if line.split("@n.", 1)[1].split(".", 1)[0] in divider.CLOCK_PARTS]


def cubic_crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, rising or falling, from the cubic through the two samples either side of
    each crossing; linear where the crossing lies between the first two or the last two samples."""
    linear = edges.crossings(time, value, level, edge)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float) - level
    above = value > 0
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    inner = (index >= 1) & (index + 2 < time.size)
    found = linear.copy()
    if not np.any(inner):
        return found
    first = index[inner]
    span = time[first + 1] - time[first]
    nodes = np.stack([(time[first + shift] - time[first]) / span for shift in (-1, 0, 1, 2)], axis=1)
    samples = np.stack([value[first + shift] for shift in (-1, 0, 1, 2)], axis=1)

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            weight = np.ones_like(x)
            for k in range(4):
                if k != j:
                    weight *= (x - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
            total += samples[:, j] * weight
        return total

    # the cubic takes the samples' signs at 0 and 1, so bisection keeps a root between them
    low, high = np.zeros(first.size), np.ones(first.size)
    below = cubic(low) <= 0
    for _ in range(40):
        middle = (low + high) / 2
        same = (cubic(middle) <= 0) == below
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    found[inner] = time[first] + (low + high) / 2 * span
    return found


def high_spans(time, value, level):
    """Start and stop of every stretch in which value stands above level, open ends cut at the record's ends."""
    rises, falls = cubic_crossings(time, value, level, "rise"), cubic_crossings(time, value, level, "fall")
    if value[0] > level:
        rises = np.concatenate(([time[0]], rises))
    if value[-1] > level:
        falls = np.concatenate((falls, [time[-1]]))
    if rises.size != falls.size:
        raise edges.MeasureError("the crossings do not pair into stretches")
    return rises, falls


def common(first, second):
    """Longest time that a stretch of one list shares with a stretch of the other."""
    (starts_a, stops_a), (starts_b, stops_b) = first, second
    if starts_a.size == 0 or starts_b.size == 0:
        return 0.0
    shared = np.minimum(stops_a[:, None], stops_b[None, :]) - np.maximum(starts_a[:, None], starts_b[None, :])
    return float(max(np.max(shared), 0.0))


def clock_overlap(time, ck, ckb, vdd):
    """Longest stretch in which CK and CKB stand on the same side of half swing, both high or both low, from each
    clock's own crossings."""
    time, ck = edges._checked(time, ck)
    _, ckb = edges._checked(time, ckb)
    level = vdd / 2
    for name, clock in (("CK", ck), ("CKB", ckb)):
        if edges.crossings(time, clock, level, "rise").size == 0:
            raise edges.MeasureError(f"{name} never rises")
    high = common(high_spans(time, ck, level), high_spans(time, ckb, level))
    low = common(high_spans(time, vdd - ck, level), high_spans(time, vdd - ckb, level))
    return max(high, low)


def run_seed(point, place, names, seed, sigma):
    """Miscounted N and the worst CK/CKB overlap at each input frequency for one seed, in its own folder: one
    counting run through both frequencies and one overlap run, with the same offsets on every device they share."""
    folder = place / f"seed{seed}"
    folder.mkdir(exist_ok=True)
    began = time.monotonic()
    offsets = pfdcp_mismatch.offsets(names, seed, sigma)
    wrong, _, _ = divider.count(point, divider.simulate(point, folder, FREQUENCIES, offsets), FREQUENCIES)
    found = divider.overlaps(point, folder, FREQUENCIES, clock_offsets(offsets), OVERLAP_STEPS, clock_overlap)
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
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: signoff's share)")
    args = parser.parse_args()
    point = spicerun.corner()
    place = spicerun.folder("divider_mismatch", point)
    if "sigma_vt" not in point.params:
        raise spicerun.SimulationError("the corner gives no sigma_vt")
    sigma = point.params["sigma_vt"]
    paths = [*spicerun.netlist(), *(spicerun.ROOT / "blocks" / f"{block}.sp" for block in ("prescaler", "swallow"))]
    names = pfdcp_mismatch.devices(paths, divider.PARTS)
    count = args.workers or workers()
    print(f"note: {pfdcp_mismatch.census(names, sigma)}", file=sys.stderr)
    print(f"note: {count} runs at once", file=sys.stderr, flush=True)

    found = {}
    with concurrent.futures.ProcessPoolExecutor(count) as pool:
        futures = {pool.submit(run_seed, point, place, names, seed, sigma): seed for seed in SEEDS}
        try:
            for future in concurrent.futures.as_completed(futures):
                seed = futures[future]
                for frequency, (wrong, overlap, seconds) in future.result().items():
                    found[seed, frequency] = wrong, overlap, seconds
                    print(f"note: seed {seed} {frequency / 1e9:g} GHz: miscounted N {wrong or 'none'}, "
                          f"overlap {overlap * 1e12:.3f} ps, seed run {seconds:.0f} s", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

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
