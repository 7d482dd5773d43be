"""Complementary clock sources for the prescaler benches."""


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
