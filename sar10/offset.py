# Comparator offset before and after trim

import sys
from dataclasses import dataclass

from .converter import TRIM_POINT, Point, command
from .parallel import run_tasks
from .search import SearchError, locate
from .trim import read_decision

# The trim step only places the first brackets, which widen when the threshold lies
# outside. The extracted core's first step is about 1.3 mV at 27 C and 1.2 V.
STEP_GUESS_MV = 1.3
RESOLUTION_MV = 0.1
LIMIT_MV = 60.0
# Half width of the bracket about the trim point's trimmed threshold at the crossings
HELD_HALF_WIDTH_MV = 0.4
HELD_POINTS = (
    TRIM_POINT,
    Point(vdd=1.08, vddd=1.08, temp=-40.0),
    Point(vdd=1.08, vddd=1.08, temp=85.0),
    Point(vdd=1.32, vddd=1.32, temp=-40.0),
    Point(vdd=1.32, vddd=1.32, temp=85.0),
)


# Capacitive imbalance that each magnitude bit, trim0 first, puts on its latch node: the
# group's unit capacitors and extracted wiring (commit 3802b3f) over the node capacitance
# that fits the trim testbench's first step of 1.28 mV and span of 28.505 mV at tt
BIT_IMBALANCE = (0.0182, 0.0343, 0.0666, 0.1307, 0.2528)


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
    """The input in mV at which decide(mv) turns from 0 to 1, starting from the bracket low..high.

    The bracket is narrowed to the resolution, so its middle lies within half the
    resolution of the threshold. Its ends are simulated only where the bisection needs them.
    """
    try:
        return Threshold(*locate(decide, low, high, resolution, limit, report=report, unit="mV"))
    except SearchError as error:
        raise MeasurementError(str(error)) from None


def untrimmed_bracket(result, step=STEP_GUESS_MV):
    """The step that the kept magnitude brackets: the offset lies beyond it but short of the next."""
    inner, outer = result.magnitude * step, (result.magnitude + 1) * step
    return (-outer, -inner) if result.untrimmed else (inner, outer)


def trimmed_bracket(result, step=STEP_GUESS_MV):
    """The trimmed threshold keeps the sign of the untrimmed one and lies within a step."""
    return (-step, 0.0) if result.untrimmed else (0.0, step)


def latch_shift(imbalance):
    return imbalance / (2 + imbalance)


def imbalance(magnitude):
    return sum(share for bit, share in enumerate(BIT_IMBALANCE) if magnitude >> bit & 1)


def span_estimate(shift_mv, magnitude):
    """The shift of magnitude 31 in mV, from the measured shift of the kept magnitude.

    A capacitive imbalance x moves the latch threshold by Vov * x / (2 + x), so the overdrive
    and gain of the sample scale every code alike and only the array's shape is assumed.
    Magnitude 0 moves nothing and gives no estimate.
    """
    if magnitude == 0:
        return None
    return abs(shift_mv) * latch_shift(imbalance(31)) / latch_shift(imbalance(magnitude))


def held_bracket(threshold, half_width=HELD_HALF_WIDTH_MV):
    """Bracket about the trim point's trimmed threshold, for the same code at another point."""
    return threshold - half_width, threshold + half_width


def measure(converter, setup, args):
    report = converter.report
    result = converter.trim()
    report(f"trim code {result.word} (sign {result.sign}, magnitude {result.magnitude})")
    if result.out_of_range:
        report("trim code out of range")

    def decisions(word, point):
        return lambda mv: converter.first_decision(word, mv * 1e-3, point)

    def held(point, bracket):
        """The trimmed threshold at a point, from a bracket."""
        def run(say):
            say(f"trimmed threshold at {point}")
            threshold = find_threshold(decisions(result.word, point), *bracket, report=say)
            say(f"trimmed threshold {threshold.mv:+.3f} mV at {point}")
            return threshold.mv
        return run

    def untrimmed(say):
        say(f"untrimmed threshold at {TRIM_POINT}")
        threshold = find_threshold(decisions(0, TRIM_POINT), *untrimmed_bracket(result), report=say)
        say(f"untrimmed threshold {threshold.mv:+.3f} mV")
        return threshold

    # Measure the untrimmed threshold and hold the code at the trim point, both at once
    # where the converter has more than one process, then hold it at the supply and
    # temperature crossings, all four at once
    workers = getattr(converter, "workers", 1)
    before, at_trim = run_tasks([untrimmed, held(TRIM_POINT, trimmed_bracket(result))], workers, report)
    after = [at_trim]
    after += run_tasks([held(point, held_bracket(at_trim)) for point in HELD_POINTS[1:]], workers, report)

    # Repeat one untrimmed decision to show that the draws held
    report("repeating an untrimmed decision")
    again = read_decision(decisions(0, TRIM_POINT)(before.high))
    if again != 1:
        raise MeasurementError(f"the untrimmed decision at {before.high:+.3f} mV changed from 1 to {again} "
                               "during the session, so the mismatch draws changed")

    print(f"offset_before_mv = {before.mv:.3f}")
    print(f"offset_after_mv = {max(map(abs, after)):.3f}", flush=True)

    # Scale the kept magnitude's shift at the trim point to the whole range
    span = span_estimate(after[0] - before.mv, result.magnitude)
    if span is None:
        report("no span estimate: the trim kept magnitude 0")
    else:
        print(f"span_estimate_mv = {span:.3f}", flush=True)


if __name__ == "__main__":
    sys.exit(command("offset", measure))
