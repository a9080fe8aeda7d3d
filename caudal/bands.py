# =============================================================================
# bands.py   Band coverage figures from ring-bench frequencies
# =============================================================================

import math

from caudal.measure import MeasureError

SLOWEST = 7
FASTEST = 0


def coverage(table, patterns, bands, low, high):
    """fmin (largest bottom of the slowest band), fmax (smallest top of the fastest band) and the smallest
    overlap of adjacent bands in percent, over every pattern. table maps (pattern, band, vctrl) to Hz."""
    bottoms, tops, overlaps = [], [], []
    for pattern in patterns:
        for band in bands:
            try:
                if table[(pattern, band, high)] <= table[(pattern, band, low)]:
                    raise MeasureError(f"band {band} does not rise with control voltage ({pattern})")
            except KeyError:
                raise MeasureError(f"no point for band {band} ({pattern})") from None
        bottoms.append(table[(pattern, SLOWEST, low)])
        tops.append(table[(pattern, FASTEST, high)])
        for band in bands:
            if band == SLOWEST:
                continue
            faster_bottom = table[(pattern, band, low)]
            slower_top = table[(pattern, band + 1, high)]
            overlaps.append(100 * (slower_top - faster_bottom) / faster_bottom)
    return max(bottoms), min(tops), min(overlaps)


def pick_band(seen, target):
    """Slowest band (highest code) whose frequency at mid control reaches the target; with none, the fastest.

    seen maps band codes to their frequencies in Hz.
    """
    if not seen:
        raise MeasureError("no band was measured")
    reaching = [band for band, found in seen.items() if found >= target]
    return max(reaching) if reaching else min(seen)


# Each bit alone must slow the ring more than the bit below it, and the top bit alone
# more than the two lower bits together. A bit order slipped in the sub-ring keeps the
# same set of eight capacitances, so coverage alone never shows it.
ORDER_PAIRS = ((0, 1), (1, 2), (2, 4), (3, 4))


def order_errors(seen):
    """Pairs of band codes (faster, slower) whose measured frequencies are not in that order.

    seen maps the band codes 0 to 4 to a frequency in Hz, or to the readings (first, second) of the two
    halves of a window whose clock still moves. A pair is judged only when the spans of its two codes
    do not overlap: the faster code's lowest reading must lie above the slower code's highest, and a
    pair whose spans overlap is refused, since drift alone could set its order.
    """
    missing = sorted({code for pair in ORDER_PAIRS for code in pair} - set(seen))
    if missing:
        raise MeasureError(f"no reading for band codes {missing}")
    span = {code: (min(value), max(value)) if isinstance(value, tuple) else (value, value)
            for code, value in seen.items()}
    wrong = []
    for faster, slower in ORDER_PAIRS:
        if span[faster][0] > span[slower][1]:
            continue
        if span[faster][1] <= span[slower][0]:
            wrong.append((faster, slower))
            continue
        raise MeasureError(f"band codes {faster} and {slower} overlap in their readings "
                           f"({span[faster][0] / 1e6:.4f} to {span[faster][1] / 1e6:.4f} MHz against "
                           f"{span[slower][0] / 1e6:.4f} to {span[slower][1] / 1e6:.4f} MHz): order undecided")
    return wrong


# Frequency ratio of adjacent band codes: 1.137 to 1.148 over codes 0 to 4 (band-order bench, tt)
BAND_RATIO = 1.14


def step_band(found, band, target, ratio=BAND_RATIO):
    """Band code nearest target, from a frequency found at band and the ratio of adjacent codes."""
    if found <= 0 or ratio <= 1:
        raise MeasureError(f"no band step from {found:g} Hz with a band ratio of {ratio:g}")
    return int(min(SLOWEST, max(FASTEST, band + round(math.log(found / target) / math.log(ratio)))))


def nearest_band(table, pattern, bands, low, high, target):
    """Band whose span over low to high holds target nearest its middle, by the mean of its two end readings."""
    try:
        spans = {band: (table[(pattern, band, low)], table[(pattern, band, high)]) for band in bands}
    except KeyError as missing:
        raise MeasureError(f"no point {missing} for the band nearest {target / 1e6:g} MHz") from None
    holding = [band for band, (bottom, top) in spans.items() if bottom <= target <= top]
    if not holding:
        raise MeasureError(f"no band spans {target / 1e6:g} MHz ({pattern})")
    return min(holding, key=lambda band: (abs(sum(spans[band]) / 2 - target), band))
