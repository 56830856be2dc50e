"""Load resistor share of the preamplifier noise"""

import argparse
import re
import sys

from .netlist import NetlistError, resistors_of

UNITS_PER_SIDE = 7
TERM = re.compile(r"^inoise_total_n\.(\S+)\.nr1\s*=\s*(\S+)\s*$")


def load_string(resistors, rail, end):
    """The resistors of the unbranched string that runs from rail to end.

    The load units are found by their nets, so an extracted core, whose devices
    are renamed, is read like the schematic.
    """

    def touching(net):
        return [unit for unit in resistors if net in unit.ends]

    for first in touching(rail):
        string, net = [first], first.ends[1] if first.ends[0] == rail else first.ends[0]
        while net != end and len(touching(net)) == 2:
            unit = next(unit for unit in touching(net) if unit is not string[-1])
            string.append(unit)
            net = unit.ends[1] if unit.ends[0] == net else unit.ends[0]
        if net == end:
            return string
    raise NetlistError(f"no unbranched resistor string runs from {rail} to {end}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar10.loadnoise")
    parser.add_argument("netlist")
    parser.add_argument("terms")
    parser.add_argument("--instance", default="xdut")
    args = parser.parse_args(argv)

    try:
        resistors = resistors_of([args.netlist], "comparator", args.instance)
        rail = f"{args.instance}.rail"
        units = [unit for end in ("outp", "outn") for unit in load_string(resistors, rail, f"{args.instance}.{end}")]
    except NetlistError as error:
        print(f"error: {error}")
        return 1
    if len(units) != 2 * UNITS_PER_SIDE:
        print(f"error: {len(units)} load units, expected {2 * UNITS_PER_SIDE}")
        return 1

    terms = {}
    with open(args.terms) as listing:
        for line in listing:
            match = TERM.match(line.strip())
            if match:
                terms[match[1]] = float(match[2])
    missing = [unit.path for unit in units if unit.path not in terms]
    if missing:
        print(f"error: load noise terms missing for {', '.join(missing)}")
        return 1
    print(f"load_noise_mv = {1000 * sum(terms[unit.path] ** 2 for unit in units) ** 0.5:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
