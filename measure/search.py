# ==============================================================================
# search.py    Bisection on a converter response
# ==============================================================================
import math


class SearchError(Exception):
    pass


def bisect(probe, low, high, steps):
    """Locate the single change of a two-valued response between low and high.

    probe(x) runs one conversion at input x and returns a bool. The search
    fails unless the bracket ends give different answers. Returns the
    midpoint of the last bracket and the answer at low.
    """
    if not high > low:
        raise SearchError("empty bracket")
    at_low = bool(probe(low))
    at_high = bool(probe(high))
    if at_low == at_high:
        raise SearchError(f"no change between {low:.4g} and {high:.4g}")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        if bool(probe(middle)) == at_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), at_low


def window_limits(threshold_pos, threshold_neg):
    """Smaller and larger detector threshold over both signs, in LSB.

    Either argument may be a list of thresholds of that sign (for example
    from several decisions); a negative side is given by its magnitude.
    """
    values = []
    for side in (threshold_pos, threshold_neg):
        values.extend(abs(v) for v in (side if isinstance(side, (list, tuple)) else [side]))
    if not values:
        raise SearchError("no threshold measured")
    return min(values), max(values)


def code_errors(inputs, codes, trip, mid=512):
    """Codes more than one step from the ideal code of their input, in LSB from trip."""
    if len(inputs) != len(codes) or not len(inputs):
        raise ValueError("one code an input is needed")
    ideal = [mid + math.floor(x - trip) for x in inputs]
    return sum(1 for code, expected in zip(codes, ideal) if abs(code - expected) > 1)
