"""Code and threshold shift under a square ripple on the analog supply."""

import math
import sys

from .converter import LSB, TCLK, command
from .trim import read_decision

RIPPLE = 0.1
PERIOD = 4 * TCLK
LEAD = 3e-9
PHASES = 8
CODE = 512
NOMINAL_LSB = CODE - 512 + 0.5
TRIM_WORDS = (32 + 31, 31)
QUIET = {"ripple": 0.0, "ripple_delay": 0.0}

# The latch takes bit 9 on the rising edge of cycle 2, and the sampling instant is
# the falling edge before it
DECISION_EDGE = 3.0 * TCLK
SAMPLING_EDGE = 2.5 * TCLK

QUIET_RESOLUTION_LSB = 1 / 16
RIPPLED_RESOLUTION_LSB = 1 / 8
LIMIT_LSB = 48.0


class RippleError(RuntimeError):
    pass


def ripple_delay(phase):
    """Start of the ripple for a phase: edges every two cycles, moved by half a cycle a phase,
    each beginning LEAD ahead of a clock edge."""
    return (phase * TCLK / 2 - LEAD) % PERIOD


def ripple_edges(phase, stop):
    """(time, +1 for a rising or -1 for a falling step of vdda) of every ripple edge before stop."""
    edges, time, direction = [], ripple_delay(phase), 1
    while time < stop:
        edges.append((time, direction))
        time += PERIOD / 2
        direction = -direction
    return edges


def phases_ahead_of(edge):
    """(phase, direction) of every phase with a ripple edge LEAD ahead of a clock edge: one rising
    and one falling step of vdda."""
    found = []
    for phase in range(PHASES):
        for time, direction in ripple_edges(phase, edge):
            if math.isclose(time, edge - LEAD, abs_tol=1e-12):
                found.append((phase, direction))
    if not found:
        raise ValueError(f"no phase has a ripple edge {LEAD * 1e9:g} ns ahead of {edge * 1e9:.3f} ns")
    return found


def trim_word(phase):
    """Trim word of a rippled conversion: each word meets edges ahead of rising and of falling clock edges."""
    return TRIM_WORDS[(phase // 2) % 2]


def locate(decide, low, high, resolution, limit=LIMIT_LSB, report=print):
    """Bracket of at most resolution in which decide(x) turns from 0 to 1, starting from low..high.

    The ends of the starting bracket are simulated only when the bisection ends next to one
    of them. An end that decides like its other side moves the bracket outward, doubling the
    step each time, as far as the limit.
    """
    if not -limit <= low < high <= limit:
        raise ValueError(f"bracket {low:g} to {high:g} LSB does not lie within {limit:g} LSB")
    known = {}

    def at(x):
        if x not in known:
            known[x] = read_decision(decide(x))
            report(f"  input {x:+8.4f} LSB decides {known[x]}")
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
                    raise RippleError(f"no crossing between {-limit:g} and {high:g} LSB")
                high, low = low, max(low - step, -limit)
                step *= 2
            continue
        if at(high) == 0:
            while at(high) == 0:
                if high >= limit:
                    raise RippleError(f"no crossing between {low:g} and {limit:g} LSB")
                low, high = high, min(high + step, limit)
                step *= 2
            continue
        return low, high


def check_code(code, expected, what):
    """Stop on a quiet code that is unreadable, on a rail, or more than 1 LSB from the expected code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise RippleError(f"{what}: unreadable code {code!r}")
    if code in (0, 1023):
        raise RippleError(f"{what}: code {code} is on a rail")
    if expected is not None and abs(code - expected) > 1:
        raise RippleError(f"{what}: code {code} lies more than 1 LSB from the expected {expected}")


def shift(rippled, quiet):
    """Largest code shift of the rippled conversions against the quiet one at the same trim word."""
    if not rippled:
        raise ValueError("no rippled conversion")
    return max(abs(code - quiet[word]) for word, code in rippled)


def measure(converter, setup, args):
    report = converter.report
    point = setup.point

    def decisions(word, extra):
        return lambda lsb: converter.first_decision(word, lsb * LSB, point, extra=extra)

    # Find the first-decision threshold at each trim word inside the step of its quiet code
    threshold, placed, quiet, placement = {}, {}, {}, 0.0
    for word in TRIM_WORDS:
        nominal = converter.convert(word, NOMINAL_LSB * LSB, point, extra=QUIET)
        report(f"trim word {word}: input {NOMINAL_LSB:+.2f} LSB converts quietly to code {nominal}")
        check_code(nominal, None, f"trim word {word}, quiet conversion at {NOMINAL_LSB:+.2f} LSB")
        low, high = NOMINAL_LSB + 511 - nominal, NOMINAL_LSB + 512 - nominal
        report(f"trim word {word}: threshold bracket {low:+.3f} to {high:+.3f} LSB")
        low, high = locate(decisions(word, QUIET), low, high, QUIET_RESOLUTION_LSB, report=report)
        threshold[word] = (low + high) / 2
        error = (high - low) / 2
        report(f"trim word {word}: quiet threshold {threshold[word]:+.4f} LSB "
               f"({threshold[word] * LSB * 1e3:+.3f} mV) within {error:.4f} LSB")
        expected = math.floor(NOMINAL_LSB - threshold[word]) + 512
        check_code(nominal, expected, f"trim word {word}, quiet conversion at {NOMINAL_LSB:+.2f} LSB")

        # Place the input at the centre of code 512 as this trim word sees it
        placed[word] = threshold[word] + 0.5
        quiet[word] = converter.convert(word, placed[word] * LSB, point, extra=QUIET)
        report(f"trim word {word}: input placed at {placed[word]:+.4f} LSB, placement error at most "
               f"{error:.4f} LSB, quiet code {quiet[word]}")
        check_code(quiet[word], CODE, f"trim word {word}, quiet conversion at the placed input")
        placement = max(placement, error)

    # Convert with the ripple at eight phases
    rippled = []
    for phase in range(PHASES):
        word = trim_word(phase)
        delay = ripple_delay(phase)
        code = converter.convert(word, placed[word] * LSB, point, extra={"ripple": RIPPLE, "ripple_delay": delay})
        rippled.append((word, code))
        report(f"ripple phase {phase} (delay {delay * 1e9:.2f} ns), trim word {word}: code {code}, "
               f"shift {code - quiet[word]:+d}")

    # Shift the first-decision threshold under the ripple
    shifts = []
    for word in TRIM_WORDS:
        for name, edge in (("rising", DECISION_EDGE), ("falling", SAMPLING_EDGE)):
            for phase, direction in phases_ahead_of(edge):
                extra = {"ripple": RIPPLE, "ripple_delay": ripple_delay(phase)}
                report(f"trim word {word}: threshold with vdda {'rising' if direction > 0 else 'falling'} "
                       f"{LEAD * 1e9:g} ns ahead of the {name} clock edge at {edge * 1e9:.2f} ns (phase {phase})")
                low, high = locate(decisions(word, extra), threshold[word] - 0.5, threshold[word] + 0.5,
                                   RIPPLED_RESOLUTION_LSB, report=report)
                moved = (low + high) / 2 - threshold[word]
                shifts.append(moved)
                report(f"trim word {word}, phase {phase}: threshold shift {moved:+.4f} LSB "
                       f"within {(high - low) / 2 + QUIET_RESOLUTION_LSB / 2:.4f} LSB")

    print(f"code_shift_lsb = {shift(rippled, quiet)}")
    print(f"threshold_shift_lsb = {max(map(abs, shifts)):.4f}")
    print(f"placement_error_lsb = {placement:.4f}", flush=True)


if __name__ == "__main__":
    sys.exit(command("ripple", measure))
