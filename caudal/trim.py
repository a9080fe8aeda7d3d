# =============================================================================
# trim.py   Trim bank figures from stepped ring readings
# =============================================================================

import math

from caudal.measure import MeasureError

BITS = 5
MIDDLE = 16
TOP = 2 ** BITS - 1
CODES = tuple(range(TOP + 1))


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


def complete(seen):
    missing = sorted(set(CODES) - set(seen))
    if missing:
        raise MeasureError(f"no reading for trim codes {missing}")


def positive(reference):
    if not (isinstance(reference, (int, float)) and reference > 0):
        raise MeasureError(f"reference frequency {reference!r} is not positive")


def best_code(seen, target):
    """Measured code whose frequency lies nearest target; the lower code on a tie."""
    complete(seen)
    return min(CODES, key=lambda code: (abs(seen[code] - target), code))


def largest_step(seen, reference):
    """Largest change from one code to the next, in percent of reference, either way."""
    complete(seen)
    positive(reference)
    return max(100 * abs(seen[code + 1] - seen[code]) / reference for code in CODES[:-1])


def reversals(seen):
    """Codes whose next code is not slower."""
    complete(seen)
    return [code for code in CODES[:-1] if seen[code + 1] >= seen[code]]


def reach(seen, reference):
    """Pull of the bank from mid-code toward fast (code 0) and toward slow (code 31), in percent of reference.

    A bank wired the wrong way round gives negative pulls.
    """
    complete(seen)
    positive(reference)
    return 100 * (seen[0] - seen[MIDDLE]) / reference, 100 * (seen[MIDDLE] - seen[TOP]) / reference


def worst_bank(banks, reference):
    """Largest one-code step and smallest pull to either side over the readings of several ring counts."""
    banks = list(banks)
    if not banks:
        raise MeasureError("no trim readings")
    steps = [largest_step(seen, reference) for seen in banks]
    pulls = [pull for seen in banks for pull in reach(seen, reference)]
    return max(steps), min(pulls)


def worst_shift(single, others):
    """Largest free-running change from one ring to any other count, in percent, with its sign."""
    others = list(others)
    if not others or not single > 0 or not all(math.isfinite(value) and value > 0 for value in others):
        raise MeasureError(f"no join shift from {single!r} Hz to {others!r}")
    shifts = [100 * (value - single) / single for value in others]
    return max(shifts, key=abs)
