"""Loop budget of the type-2 charge-pump loop: open-loop gain, unity gain, phase margin and closed-loop bandwidth,
with the band and pump code that the logic's search and trim choose for each N."""

import math

import numpy as np

REFERENCE_HZ = 250e6
RATIOS = range(16, 25)
CODES = 32

# logic's search and trim
SEARCH_PERIODS = 16
TRIM_PERIODS = 64
TRIM_GAIN = 684
TRIM_UNITS = 24
# each FP edge counter saturates at 2047
COUNT_LIMIT = 4094
TAP_V1 = 0.356
TAP_V2 = 0.644

# frequency span searched for the unity gain and the -3 dB point
LOWEST_HZ = 1e3
HIGHEST_HZ = 1e10
GRID_PER_DECADE = 200
BISECTIONS = 60


class BudgetError(ValueError):
    pass


def filter_impedance(freq_hz, r, c1, c2):
    """Z(s) of R in series with C1, shunted by C2 (with everything else on VCTRL)."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq_hz, icp, kvco_hz_per_v, ratio, r, c1, c2, ref_period):
    """G(s) = Icp Kvco Z(s) / (N s) exp(-s Tref / 2). Icp/2pi (A/rad) times 2pi Kvco (rad/s/V) leaves Icp Kvco,
    and the detector's sampling adds half a reference period of lag."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return icp * kvco_hz_per_v * filter_impedance(freq_hz, r, c1, c2) / (ratio * s) * np.exp(-s * ref_period / 2)


def _bisect(function, low, high):
    """Frequency between low and high (log scale) where function changes sign from positive to not positive."""
    if not (function(low) > 0 >= function(high)):
        raise BudgetError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def unity_gain(loop):
    """Frequency at which |G| falls through 1; |G| of this loop falls monotonically."""
    return _bisect(lambda freq: abs(loop(freq)) - 1, LOWEST_HZ, HIGHEST_HZ)


def phase_margin(loop):
    """180 degrees plus the phase of G at unity gain, in degrees; negative for an unstable loop."""
    return math.degrees(np.angle(-loop(unity_gain(loop))))


def closed_loop_bandwidth(loop):
    """Highest frequency at which |G / (1 + G)| is still 1/sqrt(2), peaking included."""
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ),
                       int(GRID_PER_DECADE * math.log10(HIGHEST_HZ / LOWEST_HZ)) + 1)
    gain = loop(grid)
    response = np.abs(gain / (1 + gain)) - 1 / math.sqrt(2)
    if response[0] <= 0 or response[-1] > 0:
        raise BudgetError("the closed loop does not pass its input at low frequency and stop it at high")
    last = np.nonzero(response > 0)[0][-1]

    def above(freq):
        value = loop(freq)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)
    return _bisect(above, grid[last], grid[last + 1])


def tuning_curve(volts, frequencies):
    """Quadratic f(VCTRL) through the three taps of one band."""
    volts, frequencies = np.asarray(volts, dtype=float), np.asarray(frequencies, dtype=float)
    if volts.shape != (3,) or frequencies.shape != (3,) or not np.all(np.isfinite(frequencies)):
        raise BudgetError("a tuning curve needs three taps and three frequencies")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("a band's frequency must rise with VCTRL")
    return np.polyfit(volts, frequencies, 2)


def lock_point(curve, target, low, high):
    """VCTRL inside low..high at which the curve gives target."""
    found = [root.real for root in np.roots(np.polysub(curve, [target])) if abs(root.imag) < 1e-12]
    inside = [root for root in found if low - 1e-9 <= root <= high + 1e-9]
    if len(inside) != 1:
        raise BudgetError(f"{target / 1e9:.4f} GHz is not inside the band's window")
    return inside[0]


def gain(curve, volts):
    return float(np.polyval(np.polyder(curve), volts))


def counts(frequency, ratio, periods, reference_hz=REFERENCE_HZ):
    """Both FP edges counted over periods reference periods: c = 2 M B f / (N fref), whole edges only."""
    return math.floor(2 * periods * (ratio // 4) * frequency / (ratio * reference_hz))


def search_band(vmid_hz, ratio, reference_hz=REFERENCE_HZ):
    """Band the logic's search finds from the slowest band up: the first band whose count at VMID reaches the
    target, or the band below it where that one counts closer."""
    target = 2 * SEARCH_PERIODS * (ratio // 4)
    last = None
    for band, frequency in enumerate(vmid_hz):
        count = counts(frequency, ratio, SEARCH_PERIODS, reference_hz)
        if count >= target:
            if last is not None and count - target > target - last:
                return band - 1
            return band
        last = count
    return len(vmid_hz) - 1


def trim_code_counts(count_v1, count_v2, ratio, periods=TRIM_PERIODS):
    """Pump code the logic's trim takes from its whole-edge counts at V1 and V2 over periods reference periods: the
    lowest code whose (24 + code + 1/2) times the count difference reaches TRIM_GAIN times B (scaled to periods),
    so that a tie goes to the lower code; 31 when no code reaches it, a difference of zero or less included."""
    values = (count_v1, count_v2, ratio, periods)
    if not all(isinstance(value, (int, np.integer)) and not isinstance(value, bool) for value in values):
        raise BudgetError(f"trim counts, N and periods must be whole numbers, not {values!r}")
    if not (0 <= count_v1 <= COUNT_LIMIT and 0 <= count_v2 <= COUNT_LIMIT):
        raise BudgetError(f"trim counts {count_v1} and {count_v2} outside 0 to {COUNT_LIMIT}")
    if ratio not in RATIOS or not 1 <= periods <= 127:
        raise BudgetError(f"no trim at N = {ratio} over {periods} periods")
    slope = int(count_v2) - int(count_v1)
    goal = 2 * TRIM_GAIN * (ratio // 4) * periods
    for code in range(CODES - 1):
        if (2 * (TRIM_UNITS + code) + 1) * slope * TRIM_PERIODS >= goal:
            return code
    return CODES - 1


def trim_code_frequencies(f_v1_hz, f_v2_hz, ratio, reference_hz=REFERENCE_HZ, periods=TRIM_PERIODS):
    """Pump code from ring frequencies at V1 and V2, through the whole FP-edge counts the logic would see."""
    if not all(math.isfinite(value) and value > 0 for value in (f_v1_hz, f_v2_hz, reference_hz)):
        raise BudgetError(f"no trim from {f_v1_hz!r} and {f_v2_hz!r} Hz with a {reference_hz!r} Hz reference")
    return trim_code_counts(counts(f_v1_hz, ratio, periods, reference_hz), counts(f_v2_hz, ratio, periods, reference_hz),
                            ratio, periods)


def gain_ratios(parameters):
    """Small-signal pump current over DC current for every code: measured at the codes in icp_slope_a (code to
    charge slope near alignment, in amperes), straight between them and held beyond the ends."""
    slopes = parameters.get("icp_slope_a")
    if not isinstance(slopes, dict) or not slopes:
        raise BudgetError("no small-signal pump current measured")
    codes, ratios = [], []
    for code, slope in sorted((int(code), float(slope)) for code, slope in slopes.items()):
        if not 0 <= code < CODES or not (math.isfinite(slope) and slope > 0):
            raise BudgetError(f"small-signal pump current {slope!r} A at code {code} is not usable")
        codes.append(code)
        ratios.append(slope / ((parameters["icp_up_a"][code] + parameters["icp_dn_a"][code]) / 2))
    return np.interp(np.arange(CODES), codes, ratios)


def gain_ratio(parameters, code):
    return float(gain_ratios(parameters)[code])


def lock_voltage(parameters, ratio, band):
    """Tuning curve of the band and the VCTRL at which it runs at N times the reference."""
    vdd = parameters["vdd"]
    taps = [parameters["ladder"][tap] * vdd for tap in ("VLO", "VMID", "VHI")]
    record = parameters["bands"][band]
    curve = tuning_curve(taps, [record[f"{tap}_hz"] for tap in ("vlo", "vmid", "vhi")])
    return curve, lock_point(curve, ratio * REFERENCE_HZ, taps[0], taps[2])


def loop_point(parameters, ratio, band, code):
    """Icp and Kvco of one N, with the band and code the logic chose. Icp is the pump current that the loop sees in
    lock, the DC current of the code times its small-signal ratio."""
    curve, volts = lock_voltage(parameters, ratio, band)
    icp = (parameters["icp_up_a"][code] + parameters["icp_dn_a"][code]) / 2 * gain_ratio(parameters, code)
    return dict(icp=icp, kvco=gain(curve, volts), vctrl=volts, curve=curve)


def chosen_codes(parameters, reference_hz=REFERENCE_HZ):
    """Band and pump code for every N by the logic's own rules, from the measured bands."""
    vdd = parameters["vdd"]
    bands = parameters["bands"]
    vmid = [record["vmid_hz"] for record in bands]
    chosen = {}
    for ratio in RATIOS:
        band = search_band(vmid, ratio, reference_hz)
        taps = [parameters["ladder"][tap] * vdd for tap in ("VLO", "VMID", "VHI")]
        curve = tuning_curve(taps, [bands[band][f"{tap}_hz"] for tap in ("vlo", "vmid", "vhi")])
        code = trim_code_frequencies(np.polyval(curve, TAP_V1 * vdd), np.polyval(curve, TAP_V2 * vdd), ratio,
                                     reference_hz)
        chosen[ratio] = (band, code)
    return chosen


def budget(parameters, chosen, reference_hz=REFERENCE_HZ):
    """Unity gain, phase margin and -3 dB bandwidth (closed loop, peaking included) for every N with its band and
    code, and the error of the loop gain Icp Kvco / N in lock against the one the trim aims at,
    Iu K fref / (2 M (V2 - V1))."""
    r = parameters["r_ohm"]
    c1 = parameters["c1_f"]
    c2 = parameters["c2_f"] + parameters["c_parasitic_f"]
    aim = parameters["iu_a"] * TRIM_GAIN * reference_hz / (2 * TRIM_PERIODS * (TAP_V2 - TAP_V1) * parameters["vdd"])
    rows = {}
    for ratio, (band, code) in sorted(chosen.items()):
        point = loop_point(parameters, ratio, band, code)

        def loop(freq, point=point, ratio=ratio):
            return open_loop(freq, point["icp"], point["kvco"], ratio, r, c1, c2, 1 / reference_hz)
        rows[ratio] = dict(band=band, code=code, icp=point["icp"], kvco=point["kvco"], vctrl=point["vctrl"],
                           unity=unity_gain(loop), margin=phase_margin(loop), bandwidth=closed_loop_bandwidth(loop),
                           gain_error=100 * (point["icp"] * point["kvco"] / ratio / aim - 1))
    return rows
