"""Code and threshold shift under a square ripple on the analog supply."""

import math
import sys

from . import search
from .converter import LSB, TCLK, command
from .parallel import run_tasks

RIPPLE = 0.1
PERIOD = 4 * TCLK
LEAD = 3e-9
PHASES = 8
TRIM_WORDS = (32 + 31, 31)
# Mid-scale code of each trim word's conversions. The two differ by more than the
# 1 LSB that a quiet code may miss by, so a converter with a stuck code stops the bench.
CODES = {32 + 31: 512, 31: 515}
# First bracket of the positive trim word's threshold: the trim moves the threshold by
# about 11 to 17 LSB over the corners. The negative word's threshold lies near its mirror.
FIRST_BRACKET_LSB = (9.0, 19.0)
MIRROR_HALF_WIDTH_LSB = 1.0
END_BITS = (1, 0)
QUIET = {"ripple": 0.0, "ripple_delay": 0.0}

# The latch takes bit 9 on the rising edge of cycle 2, and the sampling instant is
# the falling edge before it
DECISION_EDGE = 3.0 * TCLK
SAMPLING_EDGE = 2.5 * TCLK

QUIET_RESOLUTION_LSB = 1 / 16
RIPPLED_RESOLUTION_LSB = 1 / 8
LIMIT_LSB = 48.0

# At each clock edge the threshold under the first phase with a ripple edge ahead of it
# is searched at the positive trim word, from half a LSB either side of the quiet
# threshold. The trim weight moves with vdda, so the shift follows the sign of the trim
# word and the direction of the ripple edge (design note Supply ripple moves the trim
# weight): the other three searches at that clock edge start a quarter LSB either side
# of the shift that this rule predicts. A bracket whose ends decide alike widens
# outward, so a wrong prediction costs decisions, never a wrong figure.
REFERENCE_HALF_WIDTH_LSB = 0.5
PREDICTED_HALF_WIDTH_LSB = 0.25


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
    """Bracket of at most resolution in which decide(x) turns from 0 to 1, starting from low..high."""
    try:
        return search.locate(decide, low, high, resolution, limit, report=report, unit="LSB")
    except search.SearchError as error:
        raise RippleError(str(error)) from None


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


def trial(code, bit):
    """Trial level of a bit's decision: the code's higher bits with this bit set."""
    return (code >> (bit + 1) << (bit + 1)) | (1 << bit)


def residue_gain(code, residues):
    """Comparator input per LSB of trial level, from the last two trials of one conversion."""
    high, low = END_BITS
    step = trial(code, low) - trial(code, high)
    gain = (residues[high] - residues[low]) / step
    if not gain > 0:
        raise RippleError(f"the comparator input moved {residues[high] - residues[low]:+.4g} V between the "
                          f"last two trials of code {code}, against their order")
    return gain


def end_shifts(code, residues, quiet_code, quiet_residues, gain):
    """Input shift in LSB that each of the last decisions sees against the quiet conversion."""
    return [(residues[bit] - quiet_residues[bit]) / gain + trial(code, bit) - trial(quiet_code, bit)
            for bit in END_BITS]


def predicted_shift(reference, word, direction, reference_direction):
    """The shift at a trim word and ripple direction, from the reference search at the same clock edge."""
    sign = 1 if word & 32 else -1
    return reference * sign * direction * reference_direction


def measure(converter, setup, args):
    report = converter.report
    point = setup.point

    def decisions(word, extra):
        return lambda lsb: converter.first_decision(word, lsb * LSB, point, extra=extra)

    workers = getattr(converter, "workers", 1)

    def find_quiet(word, low, high, say):
        say(f"trim word {word}: threshold bracket {low:+.3f} to {high:+.3f} LSB")
        low, high = locate(decisions(word, QUIET), low, high, QUIET_RESOLUTION_LSB, report=say)
        found = (low + high) / 2
        say(f"trim word {word}: quiet threshold {found:+.4f} LSB ({found * LSB * 1e3:+.3f} mV) "
            f"within {(high - low) / 2:.4f} LSB")
        return found, (high - low) / 2

    def convert_quiet(word, found, error, say):
        """Place the input at the centre of the word's code as this trim word sees it, and convert it."""
        placed = found + 0.5 + CODES[word] - 512
        result = converter.convert_with_residues(word, placed * LSB, point, extra=QUIET)
        say(f"trim word {word}: input placed at {placed:+.4f} LSB, placement error at most "
            f"{error:.4f} LSB, quiet code {result[0]}")
        check_code(result[0], CODES[word], f"trim word {word}, quiet conversion at the placed input")
        return placed, result

    # Find the first-decision threshold of the positive trim word, then convert at it
    # while the negative word's threshold is found near its mirror and converted
    positive, negative = TRIM_WORDS
    threshold, errors, placed, quiet = {}, {}, {}, {}
    low, high = FIRST_BRACKET_LSB if positive & 32 else (-FIRST_BRACKET_LSB[1], -FIRST_BRACKET_LSB[0])
    threshold[positive], errors[positive] = find_quiet(positive, low, high, report)

    def quiet_positive(say):
        return convert_quiet(positive, threshold[positive], errors[positive], say)

    def quiet_negative(say):
        mirror = -threshold[positive]
        found, error = find_quiet(negative, mirror - MIRROR_HALF_WIDTH_LSB, mirror + MIRROR_HALF_WIDTH_LSB, say)
        return (found, error), convert_quiet(negative, found, error, say)

    (placed[positive], quiet[positive]), ((found, error), (placed[negative], quiet[negative])) = run_tasks(
        [quiet_positive, quiet_negative], workers, report)
    threshold[negative], errors[negative] = found, error
    placement = max(errors.values())

    # Convert with the ripple at eight phases
    def rippled_conversion(phase):
        def run(say):
            word = trim_word(phase)
            delay = ripple_delay(phase)
            code, residues = converter.convert_with_residues(word, placed[word] * LSB, point,
                                                             extra={"ripple": RIPPLE, "ripple_delay": delay})
            quiet_code, quiet_residues = quiet[word]
            moved = end_shifts(code, residues, quiet_code, quiet_residues, residue_gain(quiet_code, quiet_residues))
            say(f"ripple phase {phase} (delay {delay * 1e9:.2f} ns), trim word {word}: code {code}, "
                f"shift {code - quiet_code:+d}, input shift at bits 1 and 0 " + " and ".join(f"{x:+.4f}" for x in moved)
                + " LSB")
            return (word, code), (word, moved)
        return run

    # Shift the first-decision threshold under the ripple
    def rippled_threshold(word, name, edge, phase, direction, guess, half_width):
        def run(say):
            extra = {"ripple": RIPPLE, "ripple_delay": ripple_delay(phase)}
            say(f"trim word {word}: threshold with vdda {'rising' if direction > 0 else 'falling'} "
                f"{LEAD * 1e9:g} ns ahead of the {name} clock edge at {edge * 1e9:.2f} ns (phase {phase})")
            centre = threshold[word] + guess
            low, high = locate(decisions(word, extra), centre - half_width, centre + half_width,
                               RIPPLED_RESOLUTION_LSB, report=say)
            moved = (low + high) / 2 - threshold[word]
            say(f"trim word {word}, phase {phase}: threshold shift {moved:+.4f} LSB "
                f"within {(high - low) / 2 + QUIET_RESOLUTION_LSB / 2:.4f} LSB")
            return word, moved
        return run

    edges = [(name, edge, phases_ahead_of(edge)) for name, edge in (("rising", DECISION_EDGE), ("falling", SAMPLING_EDGE))]
    references = [rippled_threshold(positive, name, edge, *found[0], 0.0, REFERENCE_HALF_WIDTH_LSB)
                  for name, edge, found in edges]
    done = run_tasks([rippled_conversion(phase) for phase in range(PHASES)] + references, workers, report)
    rippled, ends = [item[0] for item in done[:PHASES]], [item[1] for item in done[:PHASES]]
    reference_shifts = [moved for _, moved in done[PHASES:]]

    predicted = []
    for (name, edge, found), reference in zip(edges, reference_shifts):
        reference_direction = found[0][1]
        for word in TRIM_WORDS:
            for index, (phase, direction) in enumerate(found):
                if word == positive and index == 0:
                    continue
                guess = predicted_shift(reference, word, direction, reference_direction)
                predicted.append(rippled_threshold(word, name, edge, phase, direction, guess, PREDICTED_HALF_WIDTH_LSB))
    shifts = {word: [] for word in TRIM_WORDS}
    for word, moved in [(positive, moved) for moved in reference_shifts] + run_tasks(predicted, workers, report):
        shifts[word].append(moved)

    # Add the comparator's own largest shift at the word to the end decisions' input shift
    first = max(abs(moved) for moved in sum(shifts.values(), []))
    end = max(max(map(abs, moved)) + max(map(abs, shifts[word])) for word, moved in ends)
    report(f"first-decision threshold shift {first:.4f} LSB, end decisions {end:.4f} LSB")

    print(f"code_shift_lsb = {shift(rippled, {word: result[0] for word, result in quiet.items()})}")
    print(f"end_shift_lsb = {end:.4f}")
    print(f"threshold_shift_lsb = {max(first, end):.4f}")
    print(f"placement_error_lsb = {placement:.4f}", flush=True)


if __name__ == "__main__":
    sys.exit(command("ripple", measure))
