# ============================================================================
# calibration.py    Band search, stored tap and pump code on counts
# ============================================================================

import numbers

# Sequencer timing, in reference cycles
BIAS_WAIT_CYCLES = 8192
SETTLE_CYCLES    = 150
SEARCH_CYCLES    = 512

# Taps. The slope pairs cover taps TAP_LOW to TAP_HIGH, so that a forced tap
# can be counted anywhere on the string, but the chord stores only taps
# STORE_LOW to STORE_HIGH, off the knees of the tuning curve.
MIDDLE_TAP = 16
CHORD_TAPS = (8, 24)
TAP_LOW    = 2
TAP_HIGH   = 29
STORE_LOW  = 8
STORE_HIGH = 24
LAST_TAP   = 31

# Code rule
K              = 12566
RULE_CYCLES    = 4096
FULL_SPAN      = 16
COUNT_FLOOR    = 64
INNER_FLOOR    = COUNT_FLOOR // 2
COMBINED_FLOOR = 1300
CODE_LOW       = 1
CODE_HIGH      = 127
BANDS          = 16
COUNT_BITS     = 17
COUNT_MAX      = (1 << COUNT_BITS) - 1

# Slope pairs as (inner half span, reference cycles a count), widest first.
# A count doubles as the span halves, which keeps 8 dn_h - dn_2h alike on a
# straight curve. Each length is the next power of two above what the
# combination floor needs in every band of the stored tuning tables
# (schematic), except the narrow pair's. That pair needs up to 98,800 cycles
# at tap 2, where the curve flattens, and 2^17 would overflow the counter,
# so it counts 7 x 2^14.
SLOPE_PAIRS = ((4, 16384), (2, 32768), (1, 114688))

# A floor of 64 on the chord would reject a good part at the slow corner,
# where the chord of taps 8 and 24 reads about 35 counts.
CHORD_FLOOR = 16

# STATUS[7:4]
CAUSES = {"count floor": 1, "code range": 2, "tap range": 3, "time-out": 4, "aborted": 5, "replica": 6}


class CalibrationError(Exception):
    def __init__(self, cause, detail=""):
        if cause not in CAUSES:
            raise ValueError(f"unknown calibration error cause {cause!r}")
        super().__init__(f"{cause}: {detail}" if detail else cause)
        self.cause = cause
        self.detail = detail


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _count(value):
    """A count as the counter holds it, which saturates at COUNT_MAX."""
    value = _integer("count", value)
    if value < 0:
        raise ValueError(f"a count cannot be negative ({value})")
    return min(value, COUNT_MAX)


def _round_half_up(numerator, denominator):
    """round(numerator / denominator) with halves rounded up, on integers, denominator above zero."""
    return (2 * numerator + denominator) // (2 * denominator)


def slope_pair(tap):
    """(inner half span, cycles a count) of the widest pair whose chords s +- h and s +- 2h fit the string."""
    tap = _integer("tap", tap)
    for half, cycles in SLOPE_PAIRS:
        if 2 * half <= tap <= LAST_TAP - 2 * half:
            return half, cycles
    raise ValueError(f"no slope pair fits around tap {tap}")


def code_rule(inner, outer, half, k=K):
    """Pump code from the signed count differences of the inner (s +- h) and outer (s +- 2h) chords.

    D = 8 inner - outer is three times the count difference over 4h taps
    with the curvature taken out. The code is K over the count difference
    over FULL_SPAN taps in RULE_CYCLES, so with the pair's count length L
    it is round(3 K 4h L / (FULL_SPAN RULE_CYCLES D)).
    """
    inner, outer, half, k = (_integer(name, value) for name, value in
                             (("inner", inner), ("outer", outer), ("half", half), ("k", k)))
    cycles = dict(SLOPE_PAIRS).get(half)
    if cycles is None or k < 1:
        raise ValueError(f"half span {half} is not one of a slope pair, or k {k} is not above zero")
    combined = 8 * inner - outer
    if inner < INNER_FLOOR:
        raise CalibrationError("count floor", f"inner count difference {inner} below {INNER_FLOOR}")
    if outer < COUNT_FLOOR:
        raise CalibrationError("count floor", f"outer count difference {outer} below {COUNT_FLOOR}")
    if combined < COMBINED_FLOOR:
        raise CalibrationError("count floor", f"8 inner - outer = {combined} below {COMBINED_FLOOR}")
    code = _round_half_up(3 * k * 4 * half * cycles, FULL_SPAN * RULE_CYCLES * combined)
    if not CODE_LOW <= code <= CODE_HIGH:
        raise CalibrationError("code range", f"code {code} outside {CODE_LOW} to {CODE_HIGH}")
    return code


def stored_tap(c8, c24, target=SEARCH_CYCLES):
    """Tap round(8 + 16 x (target - c8) / (c24 - c8)) by linear interpolation of the chord."""
    c8 = _integer("c8", c8)
    c24 = _integer("c24", c24)
    difference = c24 - c8
    if difference < CHORD_FLOOR:
        raise CalibrationError("count floor", f"chord count difference {difference} below {CHORD_FLOOR}")
    low, high = CHORD_TAPS
    tap = low + _round_half_up((high - low) * (target - c8), difference)
    if not STORE_LOW <= tap <= STORE_HIGH:
        raise CalibrationError("tap range", f"stored tap {tap} outside {STORE_LOW} to {STORE_HIGH}")
    return tap


def slope_taps(tap):
    """The four slope taps s - 2h, s - h, s + h and s + 2h of the tap's pair, in the order counted."""
    half, _ = slope_pair(tap)
    return tap - 2 * half, tap - half, tap + half, tap + 2 * half


# ----------------------------------------------------------------------------
# Whole calibration
# ----------------------------------------------------------------------------

def bracket(count, target=SEARCH_CYCLES):
    """Binary search from the MSB at the middle tap; returns the nearer and the other bracketing band.

    A count above the target means the ring is too fast, so the band code goes
    up (band 0 is the fastest). The last band tried and its neighbour on the
    other side of the target are compared, and a tie keeps the lower code. The
    other band is None where the slowest band is still fast.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        found = _count(count(trial, MIDDLE_TAP, SEARCH_CYCLES))
        if found > target:
            band = trial
    last, last_count = trial, found

    other = last + 1 if last_count > target else last - 1
    if other >= BANDS:
        return last, None
    other_count = _count(count(other, MIDDLE_TAP, SEARCH_CYCLES))
    if abs(other_count - target) < abs(last_count - target):
        return other, last
    if abs(other_count - target) == abs(last_count - target):
        return min(last, other), max(last, other)
    return last, other


def search_band(count, target=SEARCH_CYCLES):
    """The nearer of the two bands that bracket the target."""
    return bracket(count, target)[0]


def chord_tap(count, band):
    """Chord counts of a band at taps 8 and 24 and the stored tap that they place."""
    c8 = _count(count(band, CHORD_TAPS[0], SEARCH_CYCLES))
    c24 = _count(count(band, CHORD_TAPS[1], SEARCH_CYCLES))
    return stored_tap(c8, c24)


def calibrate(count, *, k=K):
    """Runs the calibration on count(band, tap, cycles); returns the committed values or raises."""
    band, other = bracket(count)

    # The other bracketing band is counted only where the nearer one places
    # its tap outside the stored range.
    try:
        tap = chord_tap(count, band)
    except CalibrationError as error:
        if error.cause != "tap range" or other is None:
            raise
        band = other
        tap = chord_tap(count, band)

    half, cycles = slope_pair(tap)
    low_outer, low_inner, high_inner, high_outer = slope_taps(tap)
    count_a = _count(count(band, low_outer, cycles))
    count_c = _count(count(band, low_inner, cycles))
    count_d = _count(count(band, high_inner, cycles))
    count_b = _count(count(band, high_outer, cycles))
    code = code_rule(count_d - count_c, count_b - count_a, half, k)
    return {"band": band, "tap": tap, "code": code,
            "count_a": count_a, "count_b": count_b, "count_c": count_c, "count_d": count_d}
