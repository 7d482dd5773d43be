import numpy as np
import pytest

import ringbands


def clock(frequency, cycles, points=100, high=0.7, chirp=0.0):
    """A sine-like clock of cycles periods, points samples a period; chirp raises the frequency linearly by that
    share over the record."""
    time = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    phase = frequency * (time + chirp * frequency * time ** 2 / (2 * cycles))
    return time, high / 2 * (1 - np.cos(2 * np.pi * phase))


def bands(first=2.7e9, step=1.074, ratio=1.2, count=16):
    return [(band, first * step ** band, first * step ** band * ratio) for band in range(count)]


def test_frequency_catches_a_factor_of_two():
    assert ringbands.steady_frequency(*clock(6e9, 16), 0.35) == pytest.approx(6e9, rel=1e-5)
    assert ringbands.steady_frequency(*clock(3e9, 16), 0.35) == pytest.approx(3e9, rel=1e-5)


def test_frequency_needs_cycles_points_and_a_settled_ring():
    with pytest.raises(ringbands.MeasureError, match="periods"):
        ringbands.steady_frequency(*clock(6e9, 10), 0.35)
    with pytest.raises(ringbands.MeasureError, match="points"):
        ringbands.steady_frequency(*clock(6e9, 16, points=30), 0.35)
    with pytest.raises(ringbands.Unsettled):
        ringbands.steady_frequency(*clock(6e9, 16, chirp=0.01), 0.35)
    with pytest.raises(ringbands.MeasureError):
        ringbands.steady_frequency(*clock(6e9, 16), 0.9)


def test_span_and_overlap_of_a_known_table():
    low, high, overlap = ringbands.span(bands())
    assert low == pytest.approx(2.7e9)
    assert high == pytest.approx(2.7e9 * 1.074 ** 15 * 1.2)
    assert overlap == pytest.approx(100 * (1.2 / 1.074 - 1))


def test_bands_in_either_order_agree():
    table = bands()
    assert ringbands.span(table[::-1]) == pytest.approx(ringbands.span(table))
    assert ringbands.overlaps(table[::-1]) == pytest.approx(ringbands.overlaps(table))


def test_least_overlap_wherever_it_lies():
    for worst in (0, 14):
        table = bands()
        band, low, high = table[worst]
        table[worst] = (band, low, low * 1.15)
        _, _, overlap = ringbands.span(table)
        assert overlap == pytest.approx(100 * (1.15 / 1.074 - 1))
        assert dict(ringbands.overlaps(table))[worst] == pytest.approx(overlap)


def test_a_gap_cuts_the_span_to_the_stretch_holding_5_ghz():
    table = bands()
    band, low, high = table[3]
    table[3] = (band, low, low * 1.05)
    low, high, overlap = ringbands.span(table)
    assert low == pytest.approx(table[4][1])
    assert high == pytest.approx(table[15][2])
    assert overlap == pytest.approx(100 * (1.05 / 1.074 - 1))
    assert overlap < 0


def test_no_band_at_5_ghz_takes_the_nearest_stretch():
    table = [(band, low * 2.5, high * 2.5) for band, low, high in bands()]
    low, high, _ = ringbands.span(table)
    assert low == pytest.approx(2.7e9 * 2.5)
    assert low > 5e9


def test_garbled_tables_fail():
    good = bands()
    broken = [
        [],
        good[:1],
        good[:5] + good[6:],
        good + [good[3]],
        good[:-1] + [(15, "7.9", None)],
        good[:-1] + [(15, float("nan"), 9e9)],
        good[:-1] + [(15, 9e9, 8e9)],
        good[:-1] + [(15.5, 8e9, 9e9)],
        good[:-1] + [(15, 8e9)],
    ]
    for table in broken:
        with pytest.raises(ringbands.MeasureError):
            ringbands.span(table)


def pulses(frequency, duty, cycles=6, points=200, high=0.7):
    time = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    phase = (time * frequency + 0.25) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_duty_tells_high_from_low():
    assert ringbands.duty(*pulses(6e9, 0.4), 0.35) == pytest.approx(0.4, abs=0.01)
    assert ringbands.duty(*pulses(6e9, 0.6), 0.35) == pytest.approx(0.6, abs=0.01)
    with pytest.raises(ringbands.MeasureError):
        ringbands.duty(*pulses(6e9, 0.4, cycles=1), 0.35)


def test_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert ringbands.mean(time, value, 0.0, 4.0) == pytest.approx((1.0 + 0.2 + 8.7) / 4.0)
    assert ringbands.mean(time, value, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(ringbands.MeasureError):
        ringbands.mean(time, value, 3.0, 5.0)
