# Threshold search on first decisions

from .trim import read_decision


class SearchError(RuntimeError):
    pass


def locate(decide, low, high, resolution, limit, report=print, unit=""):
    """Bracket of at most resolution in which decide(x) turns from 0 to 1, starting from low..high.

    The ends of the starting bracket are simulated only when the bisection ends next to one
    of them. An end that decides like its other side moves the bracket outward, doubling the
    step each time, as far as the limit.
    """
    if not -limit <= low < high <= limit:
        raise ValueError(f"bracket {low:g} to {high:g} {unit} does not lie within {limit:g} {unit}")
    known = {}

    def at(x):
        if x not in known:
            known[x] = read_decision(decide(x))
            report(f"  input {x:+8.4f} {unit} decides {known[x]}")
        return known[x]

    step = high - low
    while True:
        # Bisect inside the bracket
        while high - low > resolution:
            middle = (low + high) / 2
            if at(middle):
                high = middle
            else:
                low = middle

        # Check the ends and widen outward where they agree
        if at(low) == 1:
            while at(low) == 1:
                if low <= -limit:
                    raise SearchError(f"no crossing between {-limit:g} and {high:g} {unit}")
                if high in known and known[high] == 0:
                    raise SearchError(f"the decision falls from 1 to 0 as the input rises from {low:g} to {high:g} {unit}")
                high, low = low, max(low - step, -limit)
                step *= 2
            continue
        if at(high) == 0:
            while at(high) == 0:
                if high >= limit:
                    raise SearchError(f"no crossing between {low:g} and {limit:g} {unit}")
                if low in known and known[low] == 1:
                    raise SearchError(f"the decision falls from 1 to 0 as the input rises from {low:g} to {high:g} {unit}")
                low, high = high, min(high + step, limit)
                step *= 2
            continue
        return low, high
