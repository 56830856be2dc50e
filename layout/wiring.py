# Wiring capacitance of the extracted comparator by net

import sys
from collections import Counter

NETLIST = "build/extracted/comparator.spice"

# Sum every extracted wiring capacitor into both of its nets
path = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".spice") else NETLIST
nets = [name for name in sys.argv[1:] if not name.endswith(".spice")]
total = Counter()
with open(path) as netlist:
    for line in netlist:
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("Cw"):
            value = float(fields[3]) * 1e15
            total[fields[1]] += value
            total[fields[2]] += value
if not total:
    sys.exit(f"no wiring capacitors in {path}")

print(f"wiring capacitance in {path}")
for net in nets or sorted(total, key=total.get, reverse=True)[:20]:
    print(f"{net:>16} {total[net]:8.2f} fF")
