"""Code and threshold shift under a square ripple on the analog supply."""

import math
import sys

from . import search
from .converter import LSB, TCLK, command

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


def measure(converter, setup, args):
    report = converter.report
    point = setup.point

    def decisions(word, extra):
        return lambda lsb: converter.first_decision(word, lsb * LSB, point, extra=extra)

    # Find the first-decision threshold at each trim word
    threshold, placed, quiet, placement = {}, {}, {}, 0.0
    for word in TRIM_WORDS:
        if threshold:
            mirror = -next(iter(threshold.values()))
            low, high = mirror - MIRROR_HALF_WIDTH_LSB, mirror + MIRROR_HALF_WIDTH_LSB
        else:
            low, high = FIRST_BRACKET_LSB if word & 32 else (-FIRST_BRACKET_LSB[1], -FIRST_BRACKET_LSB[0])
        report(f"trim word {word}: threshold bracket {low:+.3f} to {high:+.3f} LSB")
        low, high = locate(decisions(word, QUIET), low, high, QUIET_RESOLUTION_LSB, report=report)
        threshold[word] = (low + high) / 2
        error = (high - low) / 2
        placement = max(placement, error)
        report(f"trim word {word}: quiet threshold {threshold[word]:+.4f} LSB "
               f"({threshold[word] * LSB * 1e3:+.3f} mV) within {error:.4f} LSB")

        # Place the input at the centre of the word's code as this trim word sees it
        placed[word] = threshold[word] + 0.5 + CODES[word] - 512
        quiet[word] = converter.convert_with_residues(word, placed[word] * LSB, point, extra=QUIET)
        report(f"trim word {word}: input placed at {placed[word]:+.4f} LSB, placement error at most "
               f"{error:.4f} LSB, quiet code {quiet[word][0]}")
        check_code(quiet[word][0], CODES[word], f"trim word {word}, quiet conversion at the placed input")

    # Convert with the ripple at eight phases
    rippled, ends = [], []
    for phase in range(PHASES):
        word = trim_word(phase)
        delay = ripple_delay(phase)
        code, residues = converter.convert_with_residues(word, placed[word] * LSB, point,
                                                         extra={"ripple": RIPPLE, "ripple_delay": delay})
        rippled.append((word, code))
        quiet_code, quiet_residues = quiet[word]
        moved = end_shifts(code, residues, quiet_code, quiet_residues, residue_gain(quiet_code, quiet_residues))
        ends.append((word, moved))
        report(f"ripple phase {phase} (delay {delay * 1e9:.2f} ns), trim word {word}: code {code}, "
               f"shift {code - quiet_code:+d}, input shift at bits 1 and 0 " + " and ".join(f"{x:+.4f}" for x in moved) + " LSB")

    # Shift the first-decision threshold under the ripple
    shifts = {word: [] for word in TRIM_WORDS}
    for word in TRIM_WORDS:
        for name, edge in (("rising", DECISION_EDGE), ("falling", SAMPLING_EDGE)):
            for phase, direction in phases_ahead_of(edge):
                extra = {"ripple": RIPPLE, "ripple_delay": ripple_delay(phase)}
                report(f"trim word {word}: threshold with vdda {'rising' if direction > 0 else 'falling'} "
                       f"{LEAD * 1e9:g} ns ahead of the {name} clock edge at {edge * 1e9:.2f} ns (phase {phase})")
                low, high = locate(decisions(word, extra), threshold[word] - 0.5, threshold[word] + 0.5,
                                   RIPPLED_RESOLUTION_LSB, report=report)
                moved = (low + high) / 2 - threshold[word]
                shifts[word].append(moved)
                report(f"trim word {word}, phase {phase}: threshold shift {moved:+.4f} LSB "
                       f"within {(high - low) / 2 + QUIET_RESOLUTION_LSB / 2:.4f} LSB")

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
