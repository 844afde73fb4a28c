"""Output current trim search."""

from collections import namedtuple
import math

TrimResult = namedtuple("TrimResult", ["code", "currents", "deviation", "tried"])


class TrimRangeError(ValueError):
    pass


def bits(code, width=5):
    """Return the trim pins MSB first, (trim4, trim3, trim2, trim1, trim0) for five bits."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << width:
        raise ValueError(f"trim code {code!r} is outside 0..{(1 << width) - 1}")
    return tuple((code >> bit) & 1 for bit in reversed(range(width)))


def _deviation(currents, target):
    return max(abs(current - target) for current in currents)


def search(measure, target=5.0, bits=5):
    """Find the code whose worst output is nearest the target.

    The binary search keeps a bit when the mean output is at or below the
    target, so it ends on the highest code below the target. Its neighbours
    are then compared by their worst output, and a tie keeps the code seen
    first in the order found code, code - 1, code + 1.
    """
    if not math.isfinite(target):
        raise ValueError(f"trim target {target!r} is not finite")
    if bits < 1:
        raise ValueError(f"trim width {bits!r} must be at least one bit")
    top = (1 << bits) - 1
    cache = {}
    tried = []

    def currents_at(code):
        if code not in cache:
            values = measure(code)
            if values is None or len(values) == 0:
                raise ValueError(f"code {code} returned no output currents")
            values = tuple(float(value) for value in values)
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"code {code} returned non-finite currents {values}")
            cache[code] = values
            tried.append((code, values))
        return cache[code]

    def mean_at(code):
        values = currents_at(code)
        return sum(values) / len(values)

    # Search MSB first
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if mean_at(trial) <= target:
            code = trial

    # Check the range ends
    if code == top and mean_at(top) < target:
        raise TrimRangeError(
            f"code {top} gives a mean of {mean_at(top):.4g} uA, "
            f"below the {target:.4g} uA target")
    if code == 0 and mean_at(0) > target:
        raise TrimRangeError(
            f"code 0 gives a mean of {mean_at(0):.4g} uA, "
            f"above the {target:.4g} uA target")

    # Compare the neighbours by worst output
    best = code
    best_deviation = _deviation(currents_at(code), target)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= top:
            deviation = _deviation(currents_at(neighbour), target)
            if deviation < best_deviation:
                best, best_deviation = neighbour, deviation

    return TrimResult(best, cache[best], best_deviation, tried)
