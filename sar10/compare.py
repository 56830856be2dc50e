# Compare two runs of a converter bench

import argparse
import re
import sys
from pathlib import Path

from .session import NUMBER

# Logged items of the conversions, offset and ripple benches: kind, pattern, and the
# label and values that its groups give. Thresholds are compared as numbers, codes exactly.
ITEMS = [
    ("code", re.compile(r"^trim code (\d+) \(sign"), lambda g: [("trim code", int(g[0]))]),
    ("code", re.compile(rf"^input\s+({NUMBER}) mV expects code\s+\d+ and gives\s+(\d+),"),
     lambda g: [(f"input {g[0]} mV", int(g[1]))]),
    ("threshold_mv", re.compile(rf"^untrimmed threshold ({NUMBER}) mV$"), lambda g: [("untrimmed", float(g[0]))]),
    ("threshold_mv", re.compile(rf"^trimmed threshold ({NUMBER}) mV at (vdd .*)$"), lambda g: [(g[1], float(g[0]))]),
    ("threshold_lsb", re.compile(rf"^trim word (\d+): quiet threshold ({NUMBER}) LSB"),
     lambda g: [(f"word {g[0]}", float(g[1]))]),
    ("code", re.compile(r"^trim word (\d+): input placed at .* quiet code (\d+)$"),
     lambda g: [(f"word {g[0]} quiet", int(g[1]))]),
    ("code", re.compile(r"^ripple phase (\d) .*: code (\d+),"), lambda g: [(f"phase {g[0]}", int(g[1]))]),
    ("end_lsb", re.compile(rf"^ripple phase (\d) .* input shift at bits 1 and 0 ({NUMBER}) and ({NUMBER}) LSB$"),
     lambda g: [(f"phase {g[0]} bit 1", float(g[1])), (f"phase {g[0]} bit 0", float(g[2]))]),
    ("shift_lsb", re.compile(rf"^trim word (\d+), phase (\d): threshold shift ({NUMBER}) LSB"),
     lambda g: [(f"word {g[0]} phase {g[1]}", float(g[2]))]),
    ("figure", re.compile(rf"^(\w+_(?:lsb|mv)) = ({NUMBER})$"), lambda g: [(g[0], float(g[1]))]),
]


class CompareError(RuntimeError):
    pass


def items(text):
    """[(kind, label, value)] of a bench log, in the order logged."""
    found = []
    for line in text.splitlines():
        for kind, pattern, read in ITEMS:
            match = pattern.match(line.strip())
            if match:
                found += [(kind, label, value) for label, value in read(match.groups())]
    return found


def compare(reference, other):
    """{kind: (count, largest difference, unequal codes)} of two logs of the same bench."""
    first, second = items(reference), items(other)
    if not first:
        raise CompareError("the reference log holds no item")
    if [(kind, label) for kind, label, _ in first] != [(kind, label) for kind, label, _ in second]:
        raise CompareError("the two logs do not hold the same items in the same order")
    summary = {}
    for (kind, label, a), (_, _, b) in zip(first, second):
        count, largest, unequal = summary.get(kind, (0, 0.0, []))
        if kind == "code" and a != b:
            unequal = unequal + [f"{label}: {a} against {b}"]
        summary[kind] = (count + 1, max(largest, abs(a - b)), unequal)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar10.compare",
                                     description="Items of two command.log files of one bench, side by side")
    parser.add_argument("reference", type=Path)
    parser.add_argument("other", type=Path)
    args = parser.parse_args(argv)
    try:
        summary = compare(args.reference.read_text(), args.other.read_text())
    except (CompareError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for kind, (count, largest, unequal) in summary.items():
        print(f"{kind:<14} {count:>4} items, largest difference {largest:.4g}"
              + (f", unequal: {'; '.join(unequal)}" if unequal else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
