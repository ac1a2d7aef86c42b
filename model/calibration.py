# ============================================================================
# calibration.py    Band search, stored tap and pump code on counts
# ============================================================================

import numbers

# Sequencer timing, in reference cycles
BIAS_WAIT_CYCLES = 8192
SETTLE_CYCLES    = 150
SEARCH_CYCLES    = 512
SLOPE_CYCLES     = 4096

# Taps
MIDDLE_TAP = 16
CHORD_TAPS = (8, 24)
TAP_LOW    = 2
TAP_HIGH   = 29
LAST_TAP   = 31

# Code rule: two slope chords, s +- 4 and s +- 8
INNER_HALF_SPAN = 4
OUTER_HALF_SPAN = 8
FULL_SPAN       = 2 * OUTER_HALF_SPAN
K               = 12566
COUNT_FLOOR     = 64
INNER_FLOOR     = COUNT_FLOOR // 2
COMBINED_FLOOR  = 3 * COUNT_FLOOR
CODE_LOW        = 1
CODE_HIGH       = 127
BANDS           = 16

# A floor of 64 on the chord would reject a good part at the slow corner,
# where the chord of taps 8 and 24 reads about 35 counts.
CHORD_FLOOR = 16

# STATUS[7:4]
CAUSES = {"count floor": 1, "code range": 2, "tap range": 3, "time-out": 4, "aborted": 5}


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
    value = _integer("count", value)
    if value < 0:
        raise ValueError(f"a count cannot be negative ({value})")
    return value


def _round_half_up(numerator, denominator):
    """round(numerator / denominator) with halves rounded up, on integers, denominator above zero."""
    return (2 * numerator + denominator) // (2 * denominator)


def code_rule(dn4, dn8, span4, span8, k=K):
    """Pump code from the signed count differences of the inner (s +- 4) and outer (s +- 8) chords.

    With both chords whole, D = 8 dn4 - dn8 is three times the count
    difference over 16 taps with the curvature taken out, and the code is
    round(3K / D). Where the outer chord is clamped at an end of the string,
    the inner chord alone gives round(K span4 / (16 dn4)).
    """
    dn4, dn8, span4, span8, k = (_integer(name, value) for name, value in
                                 (("dn4", dn4), ("dn8", dn8), ("span4", span4), ("span8", span8), ("k", k)))
    whole = span8 == FULL_SPAN
    if not 1 <= span4 <= 2 * INNER_HALF_SPAN or not span4 <= span8 <= FULL_SPAN or (whole and span4 != 8) or k < 1:
        raise ValueError(f"spans {span4} and {span8} do not fit the chords, or k {k} is not above zero")
    if dn4 < INNER_FLOOR:
        raise CalibrationError("count floor", f"inner count difference {dn4} below {INNER_FLOOR}")
    if whole:
        combined = 8 * dn4 - dn8
        if dn8 < COUNT_FLOOR:
            raise CalibrationError("count floor", f"outer count difference {dn8} below {COUNT_FLOOR}")
        if combined < COMBINED_FLOOR:
            raise CalibrationError("count floor", f"8 dn4 - dn8 = {combined} below {COMBINED_FLOOR}")
        code = _round_half_up(3 * k, combined)
    else:
        code = _round_half_up(k * span4, FULL_SPAN * dn4)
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
    if not TAP_LOW <= tap <= TAP_HIGH:
        raise CalibrationError("tap range", f"stored tap {tap} outside {TAP_LOW} to {TAP_HIGH}")
    return tap


def slope_taps(tap):
    """The four slope taps s - 8, s - 4, s + 4 and s + 8, clamped to the string, in the order counted."""
    return (max(0, tap - OUTER_HALF_SPAN), max(0, tap - INNER_HALF_SPAN),
            min(LAST_TAP, tap + INNER_HALF_SPAN), min(LAST_TAP, tap + OUTER_HALF_SPAN))


# ----------------------------------------------------------------------------
# Whole calibration
# ----------------------------------------------------------------------------

def search_band(count, target=SEARCH_CYCLES):
    """Binary search from the MSB at the middle tap, then the nearer of the two bracketing bands.

    A count above the target means the ring is too fast, so the band code goes
    up (band 0 is the fastest). The last band tried and its neighbour on the
    other side of the target are compared, and a tie keeps the lower code.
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
        return last
    other_count = _count(count(other, MIDDLE_TAP, SEARCH_CYCLES))
    if abs(other_count - target) < abs(last_count - target):
        return other
    if abs(other_count - target) == abs(last_count - target):
        return min(last, other)
    return last


def calibrate(count, *, k=K):
    """Runs the calibration on count(band, tap, cycles); returns the committed values or raises."""
    band = search_band(count)

    c8 = _count(count(band, CHORD_TAPS[0], SEARCH_CYCLES))
    c24 = _count(count(band, CHORD_TAPS[1], SEARCH_CYCLES))
    tap = stored_tap(c8, c24)

    low_outer, low_inner, high_inner, high_outer = slope_taps(tap)
    count_a = _count(count(band, low_outer, SLOPE_CYCLES))
    count_c = _count(count(band, low_inner, SLOPE_CYCLES))
    count_d = _count(count(band, high_inner, SLOPE_CYCLES))
    count_b = _count(count(band, high_outer, SLOPE_CYCLES))
    code = code_rule(count_d - count_c, count_b - count_a, high_inner - low_inner, high_outer - low_outer, k)
    return {"band": band, "tap": tap, "code": code,
            "count_a": count_a, "count_b": count_b, "count_c": count_c, "count_d": count_d}
