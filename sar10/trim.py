# Production offset trim

from dataclasses import dataclass

SIGN = 1 << 5
MAGNITUDE_BITS = 5
FULL_MAGNITUDE = (1 << MAGNITUDE_BITS) - 1


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class TrimResult:
    untrimmed: int
    sign: int
    magnitude: int

    @property
    def word(self):
        return self.sign * SIGN | self.magnitude

    @property
    def out_of_range(self):
        return self.magnitude == FULL_MAGNITUDE


def read_decision(value):
    if isinstance(value, bool) or value not in (0, 1):
        raise TrimError(f"the decision source gave {value!r}, not 0 or 1")
    return int(value)


def majority(decide, word, votes):
    ones = sum(read_decision(decide(word)) for _ in range(votes))
    return int(2 * ones > votes)


def trim(decide, votes=1, report=print):
    """Search the trim word with zero differential input applied.

    decide(word) returns the first decision of one conversion (code[9])
    with the trim pins at word. On silicon votes must be odd and above
    one, because comparator noise near the threshold can flip a single
    decision. In ngspice a transient has no device noise, so votes=1.
    """
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be odd and positive, not {votes}")

    # Take the sign from the untrimmed decision
    untrimmed = majority(decide, 0, votes)
    sign = untrimmed
    report(f"trim: untrimmed decision {untrimmed}, sign bit {sign}")

    # Search the magnitude from the MSB down
    magnitude = 0
    step = 1 << (MAGNITUDE_BITS - 1)
    while step:
        trial = magnitude | step
        decision = majority(decide, sign * SIGN | trial, votes)
        if decision == untrimmed:
            magnitude = trial
        report(f"trim: magnitude {trial:2d} decides {decision}, keeping {magnitude}")
        step >>= 1

    result = TrimResult(untrimmed, sign, magnitude)
    report(f"trim: word {result.word} (sign {sign}, magnitude {magnitude})")
    if result.out_of_range:
        report("trim: out of range, the offset lies beyond the last trim step")
    return result
