# ============================================================================
# tracker.py    Pump-code schedule and re-trim rule of the drift tracker
# ============================================================================

import math

from model import plant

# Schedule: code = code_cal x (ib_vco / ib_vco,cal)^EXPONENT
EXPONENT   = 2.35
UNITY      = 256
MARGIN     = 64
CODE_RANGE = (1, 127)

# Re-trim: the count at the target over the window, and the rule's constants
TARGET_COUNT = 4096
HALF_STEP    = 2
GAIN_SHIFT   = 2
ROUNDS       = 8
SIZE_LIMIT   = (1 << 11) - 1

# Integrator and modulator of the RTL tracker: one DAC step in 2^FRACTION_BITS cycles
FRACTION_BITS = 10
DITHER_CYCLES = 16


def _level(level):
    if isinstance(level, bool) or not isinstance(level, int) or not 0 <= level < 1 << plant.TRK_BITS:
        raise ValueError(f"trk must be a DAC code, not {level!r}")
    return level


def scale(level, exponent=EXPONENT):
    """The schedule's scale at a DAC code, rounded in units of 1/UNITY."""
    ratio = plant.bias_ratio(_level(level))
    return math.floor(UNITY * ratio ** exponent + 0.5)


def target(code_cal, level, exponent=EXPONENT):
    """Scheduled code in units of 1/UNITY, as the logic walks it."""
    if isinstance(code_cal, bool) or not isinstance(code_cal, int) or not 0 <= code_cal <= CODE_RANGE[1]:
        raise ValueError(f"code_cal must be a pump code, not {code_cal!r}")
    return code_cal * scale(level, exponent)


def scheduled_code(code_cal, level, code, exponent=EXPONENT):
    """The pump code after the logic's one-step moves from code have come to rest."""
    value = target(code_cal, level, exponent)
    while True:
        if value >= code * UNITY + (UNITY - MARGIN) and code < CODE_RANGE[1]:
            code += 1
        elif value <= code * UNITY - (UNITY - MARGIN) and code > CODE_RANGE[0]:
            code -= 1
        else:
            return code


def ideal_code(code_cal, trk, exponent=EXPONENT):
    return code_cal * plant.bias_ratio(trk) ** exponent


# ----------------------------------------------------------------------------
# Re-trim
# ----------------------------------------------------------------------------

class RetrimError(RuntimeError):
    pass


def retrim(count, level, rounds=ROUNDS):
    """The logic's re-trim on count(level), the ring's count at tap s; returns the final code and rounds.

    Raises RetrimError where eight rounds do not converge.
    """
    top = (1 << plant.TRK_BITS) - 1
    previous = None
    single_up = None
    gain = 0
    for round_index in range(rounds):
        error = count(level) - TARGET_COUNT
        size = min(abs(error), SIZE_LIMIT)
        flipped = previous is not None and (error < 0) != (previous[0] < 0)
        bracketed = flipped and single_up is not None
        if size <= HALF_STEP or bracketed:
            if bracketed and size > previous[1]:
                level = min(max(level + (-1 if single_up else 1), 0), top)
            return level, round_index + 1
        if round_index == rounds - 1:
            break
        if flipped and gain < 3:
            gain += 1
        shift = GAIN_SHIFT + gain
        scaled = (size + (1 << (shift - 1))) >> shift
        move = max(scaled, 1) * (1 if error < 0 else -1)
        level = min(max(level + move, 0), top)
        previous = (error, size)
        single_up = (move == 1) if abs(move) == 1 else None
    raise RetrimError(f"no convergence within {rounds} rounds, trk at {level}")
