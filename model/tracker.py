# ============================================================================
# tracker.py    Replica code and re-trim rule of the tracker
# ============================================================================

from model import plant

CODE_RANGE = (1, 255)

# Re-trim: the count at the target over the window, and the rule's constants
TARGET_COUNT   = 4096
HALF_STEP      = 2
GAIN_SHIFT     = 2
ROUNDS         = 8
SIZE_LIMIT     = (1 << 11) - 1
QUOTIENT_LIMIT = (1 << 10) - 1

# Integrator and modulator of the RTL tracker: one DAC step in 2^FRACTION_BITS cycles
FRACTION_BITS = 8
DITHER_CYCLES = 16

# Replica slope: the prescaled replica counted at s - REPLICA_HALF and s + REPLICA_HALF,
# REPLICA_CYCLES reference cycles each after a settling wait, so one update takes
# UPDATE_CYCLES (66.7 us at 250 MHz).
PRESCALE       = 8
REPLICA_HALF   = 4
REPLICA_CYCLES = 8192
REPLICA_SETTLE = 150
UPDATE_CYCLES  = 2 * (REPLICA_SETTLE + REPLICA_CYCLES)
REPLICA_FLOOR  = 64


# ----------------------------------------------------------------------------
# Replica code
# ----------------------------------------------------------------------------

class ReplicaError(RuntimeError):
    pass


def replica_code(code_cal, chord_cal, chord_now, code_range=CODE_RANGE):
    """code_cal x chord_cal / chord_now, rounded half up, clamped to the pump's range.

    Returns (code, clamped). A chord below REPLICA_FLOOR raises ReplicaError, as the logic raises
    cal_error.
    """
    for name, value in (("code_cal", code_cal), ("chord_cal", chord_cal), ("chord_now", chord_now)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{name} must be an integer, not {value!r}")
    if not code_range[0] <= code_cal <= code_range[1]:
        raise ValueError(f"code_cal must be a pump code, not {code_cal}")
    for name, value in (("chord_cal", chord_cal), ("chord_now", chord_now)):
        if value < REPLICA_FLOOR:
            raise ReplicaError(f"replica chord {name} of {value} counts is below {REPLICA_FLOOR}")
    code = (2 * code_cal * chord_cal + chord_now) // (2 * chord_now)
    clamped = min(max(code, code_range[0]), code_range[1])
    return clamped, clamped != code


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
    last_move = 0
    slope = None
    for round_index in range(rounds):
        raw = count(level) - TARGET_COUNT
        size = min(abs(raw), SIZE_LIMIT)
        error = -size if raw < 0 else size
        flipped = previous is not None and (error < 0) != (previous < 0)
        bracketed = flipped and single_up is not None
        if size <= HALF_STEP or bracketed:
            if bracketed and size > abs(previous):
                level = min(max(level + (-1 if single_up else 1), 0), top)
            return level, round_index + 1
        if round_index == rounds - 1:
            break

        # secant on the last move that changed the count the right way
        if previous is not None and last_move != 0:
            change = (error - previous) if last_move > 0 else (previous - error)
            if change > 0:
                slope = (change, abs(last_move))
        if slope is None:
            scaled = (size + (1 << (GAIN_SHIFT - 1))) >> GAIN_SHIFT
        else:
            scaled = min((size * slope[1] + (slope[0] >> 1)) // slope[0], QUOTIENT_LIMIT)

        landed = min(max(level + max(scaled, 1) * (1 if error < 0 else -1), 0), top)
        last_move, level = landed - level, landed
        previous = error
        single_up = (last_move == 1) if abs(last_move) == 1 else None
    raise RetrimError(f"no convergence within {rounds} rounds, trk at {level}")
