# Comparator offset before and after trim

import sys
from dataclasses import dataclass

from .converter import TRIM_POINT, Point, command
from .trim import read_decision

STEP_MV = 1.0
RESOLUTION_MV = 0.1
LIMIT_MV = 60.0
HELD_POINTS = (
    TRIM_POINT,
    Point(vdd=1.08, vddd=1.08, temp=-40.0),
    Point(vdd=1.08, vddd=1.08, temp=85.0),
    Point(vdd=1.32, vddd=1.32, temp=-40.0),
    Point(vdd=1.32, vddd=1.32, temp=85.0),
)


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Threshold:
    low: float
    high: float

    @property
    def mv(self):
        return (self.low + self.high) / 2


def find_threshold(decide, low, high, resolution=RESOLUTION_MV, limit=LIMIT_MV, report=print):
    """The input in mV at which decide(mv) turns from 0 to 1, found from the bracket low..high.

    The bracket is narrowed to the resolution, so its middle lies within
    half the resolution of the threshold.
    """
    if not -limit <= low < high <= limit:
        raise ValueError(f"bracket {low:g} to {high:g} mV does not lie within {limit:g} mV")

    def at(mv):
        decision = read_decision(decide(mv))
        report(f"  input {mv:+8.3f} mV decides {decision}")
        return decision

    # Widen the bracket until its ends decide differently
    low_decision, high_decision = at(low), at(high)
    while low_decision == high_decision:
        width = 2 * (high - low)
        if low_decision == 1:
            if low <= -limit:
                raise MeasurementError(f"no crossing between {-limit:g} and {high:g} mV")
            high, high_decision = low, low_decision
            low = max(low - width, -limit)
            low_decision = at(low)
        else:
            if high >= limit:
                raise MeasurementError(f"no crossing between {low:g} and {limit:g} mV")
            low, low_decision = high, high_decision
            high = min(high + width, limit)
            high_decision = at(high)
    if low_decision == 1:
        raise MeasurementError(f"the decision falls from 1 to 0 as the input rises from {low:g} to {high:g} mV")

    # Bisect down to the resolution
    while high - low > resolution:
        middle = (low + high) / 2
        if at(middle):
            high = middle
        else:
            low = middle
    return Threshold(low, high)


def untrimmed_bracket(result, step=STEP_MV):
    """The step that the kept magnitude brackets: the offset lies beyond it but short of the next."""
    inner, outer = result.magnitude * step, (result.magnitude + 1) * step
    return (-outer, -inner) if result.untrimmed else (inner, outer)


def trimmed_bracket(result, step=STEP_MV):
    """The trimmed threshold keeps the sign of the untrimmed one and lies within a step."""
    return (-step, 0.0) if result.untrimmed else (0.0, step)


def measure(converter, setup, args):
    report = converter.report
    result = converter.trim()
    report(f"trim code {result.word} (sign {result.sign}, magnitude {result.magnitude})")
    if result.out_of_range:
        report("trim code out of range")

    def decisions(word, point):
        return lambda mv: converter.first_decision(word, mv * 1e-3, point)

    # Measure the untrimmed threshold
    report(f"untrimmed threshold at {TRIM_POINT}")
    before = find_threshold(decisions(0, TRIM_POINT), *untrimmed_bracket(result), report=report)
    report(f"untrimmed threshold {before.mv:+.3f} mV")

    # Hold the code at the trim point and at the supply and temperature crossings
    after = []
    for point in HELD_POINTS:
        report(f"trimmed threshold at {point}")
        threshold = find_threshold(decisions(result.word, point), *trimmed_bracket(result), report=report)
        report(f"trimmed threshold {threshold.mv:+.3f} mV at {point}")
        after.append(threshold.mv)

    # Repeat untrimmed decisions to show that the draws held
    report("repeating untrimmed decisions")
    untrimmed = decisions(0, TRIM_POINT)
    again = [read_decision(untrimmed(mv)) for mv in (0.0, before.low, before.high)]
    if again != [result.untrimmed, 0, 1]:
        raise MeasurementError(f"the untrimmed decisions changed during the session: {again} at 0, "
                               f"{before.low:+.3f} and {before.high:+.3f} mV against "
                               f"{[result.untrimmed, 0, 1]}, so the mismatch draws changed")

    print(f"offset_before_mv = {before.mv:.3f}")
    print(f"offset_after_mv = {max(map(abs, after)):.3f}", flush=True)


if __name__ == "__main__":
    sys.exit(command("offset", measure))
