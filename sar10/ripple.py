"""Code shift under a square ripple on the analog supply."""

import sys

from .conversions import input_for_code
from .converter import TCLK, command

RIPPLE = 0.1
PERIOD = 4 * TCLK
LEAD = 3e-9
PHASES = 8
CODE = 512
TRIM_WORDS = (32 + 31, 31)


def ripple_delay(phase):
    """Start of the ripple for a phase: edges every two cycles, moved by half a cycle a phase,
    each beginning LEAD ahead of a clock edge."""
    return (phase * TCLK / 2 - LEAD) % PERIOD


def shift(rippled, quiet):
    """Largest code shift of the rippled conversions against the quiet one at the same trim word."""
    if not rippled:
        raise ValueError("no rippled conversion")
    return max(abs(code - quiet[word]) for word, code in rippled)


def measure(converter, setup, args):
    report = converter.report
    vdiff = input_for_code(CODE)
    point = setup.point

    # Convert quietly at both trim words
    quiet = {}
    for word in TRIM_WORDS:
        quiet[word] = converter.convert(word, vdiff, point)
        report(f"quiet, trim word {word}: code {quiet[word]}")

    # Convert with the ripple at eight phases, the trim words in turn
    rippled = []
    for phase in range(PHASES):
        word = TRIM_WORDS[phase % 2]
        delay = ripple_delay(phase)
        code = converter.convert(word, vdiff, point, extra={"ripple": RIPPLE, "ripple_delay": delay})
        rippled.append((word, code))
        report(f"ripple phase {phase} (delay {delay * 1e9:.2f} ns), trim word {word}: code {code}, "
               f"shift {code - quiet[word]:+d}")

    print(f"code_shift_lsb = {shift(rippled, quiet)}", flush=True)


if __name__ == "__main__":
    sys.exit(command("ripple", measure))
