# =============================================================================
# trim.py   Trim bank figures from stepped ring readings
# =============================================================================

import math

from caudal.measure import MeasureError

BITS = 5
MIDDLE = 16
TOP = 2 ** BITS - 1
# The step into code 2^k turns bit k on and every bit below it off, so the carries 0-1, 1-2,
# 3-4, 7-8 and 15-16 hold every distinct one-code step of a binary bank; 31 closes the range.
CARRIES = (0, 1, 3, 7, 15)
SWEEP = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31)


def readings(codes, found):
    """Map each trim code to its frequency (Hz), refusing unequal lists, repeated codes or bad values."""
    codes, found = list(codes), list(found)
    if len(codes) != len(found) or not codes:
        raise MeasureError(f"{len(codes)} trim codes against {len(found)} readings")
    if len(set(codes)) != len(codes):
        raise MeasureError(f"trim codes repeat: {codes}")
    for code, frequency in zip(codes, found):
        if not isinstance(code, int) or not 0 <= code <= TOP:
            raise MeasureError(f"trim code {code!r} is outside 0 to {TOP}")
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"trim code {code}: reading {frequency!r} is not a frequency")
    return dict(zip(codes, map(float, found)))


def needed(seen, codes):
    missing = sorted(set(codes) - set(seen))
    if missing:
        raise MeasureError(f"no reading for trim codes {missing}")


def bit_steps(seen):
    """Frequency drop (Hz) of each bit turned on alone from code 0."""
    needed(seen, [0] + [1 << bit for bit in range(BITS)])
    return [seen[0] - seen[1 << bit] for bit in range(BITS)]


def predicted(seen, code):
    """Frequency at any code, each bit's drop taken as independent of the others."""
    steps = bit_steps(seen)
    return seen[0] - sum(step for bit, step in enumerate(steps) if code >> bit & 1)


def best_code(seen, target):
    """Code whose predicted frequency lies nearest target; the lower code on a tie."""
    return min(range(TOP + 1), key=lambda code: (abs(predicted(seen, code) - target), code))


def largest_step(seen, reference):
    """Largest change of one code, in percent of reference, over every carry of the bank."""
    needed(seen, [code for carry in CARRIES for code in (carry, carry + 1)])
    if not reference > 0:
        raise MeasureError(f"reference frequency {reference!r} is not positive")
    return max(100 * abs(seen[carry + 1] - seen[carry]) / reference for carry in CARRIES)


def reversals(seen):
    """Carries at which the next code is not slower."""
    needed(seen, [code for carry in CARRIES for code in (carry, carry + 1)])
    return [carry for carry in CARRIES if seen[carry + 1] >= seen[carry]]


def reach(seen, reference):
    """Pull of the bank from mid-code toward fast (code 0) and toward slow (code 31), in percent of reference.

    A bank wired the wrong way round gives negative pulls.
    """
    needed(seen, [0, MIDDLE, TOP])
    if not reference > 0:
        raise MeasureError(f"reference frequency {reference!r} is not positive")
    return 100 * (seen[0] - seen[MIDDLE]) / reference, 100 * (seen[MIDDLE] - seen[TOP]) / reference


def worst_shift(single, others):
    """Largest free-running change from one ring to any other count, in percent, with its sign."""
    others = list(others)
    if not others or not single > 0 or not all(math.isfinite(value) and value > 0 for value in others):
        raise MeasureError(f"no join shift from {single!r} Hz to {others!r}")
    shifts = [100 * (value - single) / single for value in others]
    return max(shifts, key=abs)


def worst_bank(banks, reference):
    """Largest one-code step and smallest pull to either side over the readings of several ring counts."""
    banks = list(banks)
    if not banks:
        raise MeasureError("no trim readings")
    steps = [largest_step(seen, reference) for seen in banks]
    pulls = [pull for seen in banks for pull in reach(seen, reference)]
    return max(steps), min(pulls)
