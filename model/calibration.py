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
CODE_HIGH      = 255
BANDS          = 16
COUNT_BITS     = 19
COUNT_MAX      = (1 << COUNT_BITS) - 1

# Slope pairs as (inner half span, reference cycles a count), widest first.
# A count doubles as the span halves, which keeps 8 dn_h - dn_2h alike on a
# straight curve. Each length is the next power of two above what the
# combination floor needs in every band of the stored tuning tables
# (schematic), except the narrow pair's. That pair needs up to 98,800 cycles
# at tap 2, where the curve flattens, and 2^17 would overflow the counter
# once doubled twice, so it counts 7 x 2^14.
SLOPE_PAIRS = ((4, 16384), (2, 32768), (1, 114688))

# A slope that misses a floor is counted again, at the shortest power-of-two
# multiple of its pair's length (up to 2^DOUBLINGS) at which the differences
# it gave would meet every floor. Two doublings meet the floor at every tap from
# 2 to 29 in every band of the stored tuning tables and at the corners of the
# drift square (schematic tables with their pushing), where tap 2 at 0.665 V and
# -40 C needs both. A slope that would miss it even then asks for a code above
# 460, so it fails at once. The longest count, the narrow pair's at s + 2 and
# four times its length, reaches 465,000 of the counter's 524,287.
DOUBLINGS = 2

# A floor of 64 on the chord would reject a good part at the slow corner,
# where the chord of taps 8 and 24 reads about 35 counts.
CHORD_FLOOR = 16

# RATIO holds N - 16 in four bits, and only 8 to 15 give a ratio of 24 to 31
RATIO_LOW  = 8
RATIO_BITS = 4

# STATUS[7:4]
CAUSES = {"count floor": 1, "code range": 2, "tap range": 3, "time-out": 4, "aborted": 5, "replica": 6,
          "ratio": 7}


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


def code_rule(inner, outer, half, k=K, doublings=0):
    """Pump code from the signed count differences of the inner (s +- h) and outer (s +- 2h) chords.

    D = 8 inner - outer is three times the count difference over 4h taps
    with the curvature taken out. The code is K over the count difference
    over FULL_SPAN taps in RULE_CYCLES, so with the pair's count length L,
    doubled the given number of times, it is
    round(3 K 4h L 2^doublings / (FULL_SPAN RULE_CYCLES D)).
    """
    inner, outer, half, k, doublings = (_integer(name, value) for name, value in
                                        (("inner", inner), ("outer", outer), ("half", half), ("k", k),
                                         ("doublings", doublings)))
    cycles = dict(SLOPE_PAIRS).get(half)
    if cycles is None or k < 1 or not 0 <= doublings <= DOUBLINGS:
        raise ValueError(f"half span {half} is not one of a slope pair, k {k} is not above zero, "
                         f"or {doublings} doublings lie outside 0 to {DOUBLINGS}")
    combined = 8 * inner - outer
    if inner < INNER_FLOOR:
        raise CalibrationError("count floor", f"inner count difference {inner} below {INNER_FLOOR}")
    if outer < COUNT_FLOOR:
        raise CalibrationError("count floor", f"outer count difference {outer} below {COUNT_FLOOR}")
    if combined < COMBINED_FLOOR:
        raise CalibrationError("count floor", f"8 inner - outer = {combined} below {COMBINED_FLOOR}")
    code = _round_half_up(3 * k * 4 * half * (cycles << doublings), FULL_SPAN * RULE_CYCLES * combined)
    if not CODE_LOW <= code <= CODE_HIGH:
        raise CalibrationError("code range", f"code {code} outside {CODE_LOW} to {CODE_HIGH}")
    return code


def longer_count(inner, outer, doublings):
    """Doublings of the next slope count after one that missed a floor, or None where DOUBLINGS would miss too."""
    inner, outer, doublings = (_integer(name, value) for name, value in
                               (("inner", inner), ("outer", outer), ("doublings", doublings)))
    combined = 8 * inner - outer
    for more in range(doublings + 1, DOUBLINGS + 1):
        scale = 1 << (more - doublings)
        if inner * scale >= INNER_FLOOR and outer * scale >= COUNT_FLOOR and combined * scale >= COMBINED_FLOOR:
            return more
    return None


def divider_ratio(field):
    """N of a RATIO field; 0 to 7 ask for N below 24 and are refused."""
    field = _integer("ratio field", field)
    if not 0 <= field < 1 << RATIO_BITS:
        raise ValueError(f"RATIO field {field} does not fit {RATIO_BITS} bits")
    if field < RATIO_LOW:
        raise CalibrationError("ratio", f"RATIO {field} asks for N = {field + 16}, below {RATIO_LOW + 16}")
    return field + 16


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


def slope_code(count, band, tap, k=K):
    """Counts the slope pair around a stored tap, lengthened until it meets the floors, and sets the code.

    Returns the code, the counts at s - 2h, s + 2h, s - h and s + h (as
    count_a, count_b, count_c and count_d) and the doublings of the last count.
    """
    half, cycles = slope_pair(tap)
    doublings = 0
    while True:
        count_a, count_c, count_d, count_b = (_count(count(band, item, cycles << doublings))
                                              for item in slope_taps(tap))
        inner, outer = count_d - count_c, count_b - count_a
        try:
            code = code_rule(inner, outer, half, k, doublings)
        except CalibrationError as error:
            longer = longer_count(inner, outer, doublings) if error.cause == "count floor" else None
            if longer is None:
                raise
            doublings = longer
            continue
        return {"code": code, "count_a": count_a, "count_b": count_b, "count_c": count_c, "count_d": count_d,
                "doublings": doublings}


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

    return {"band": band, "tap": tap} | slope_code(count, band, tap, k)
