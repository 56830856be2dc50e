# Stand-in for ngspice in pipe mode

# It answers the commands that the session driver sends with the lines that
# ngspice prints, for a converter whose threshold is 3.7 mV minus 0.8 mV per
# trim step (plus with the sign bit set). FAKE_NGSPICE picks a fault:
# garbled, missing, blank, midlevel, exit, silent, or reversal (a co-simulation
# time reversal at the first, 0.5 ns maximum step) and reversal_always (at any step).

import math
import os
import sys
from pathlib import Path

LSB = 2.0 / 1024


def threshold(params):
    word = int(params.get("trimword", 0))
    sign = 1 if word & 32 else -1
    return 3.7e-3 + sign * (word & 31) * 0.8e-3


def node_value(node, params):
    vdiff = params.get("vdiff", 0.0)
    if node == "cmp":
        return params.get("vdd", 1.2) * (vdiff > threshold(params))
    code = min(max(math.floor((vdiff - threshold(params)) / LSB) + 512, 0), 1023)
    bit = int(node.removeprefix("code"))
    return params.get("vddd", 1.2) * (code >> bit & 1)


def main():
    fault = os.environ.get("FAKE_NGSPICE", "")
    params, values, temp, count = {}, {}, 27.0, 0
    for line in sys.stdin:
        count += 1
        words = line.split()
        if not words:
            continue
        print(f"ngspice {count} -> ", end="")
        command = words[0]

        # Answer one command
        if command == "quit":
            return
        if command == "echo":
            print(" ".join(words[1:]))
        elif command == "source":
            if not Path(words[1]).is_file():
                print(f"Command 'source' failed:\n{words[1]}: No such file or directory")
                print("    Simulation interrupted due to error!")
            else:
                print("\nCircuit: fake converter\n")
        elif command == "alterparam":
            name, value = words[1].split("=")
            params[name] = float(value)
        elif command == "reset":
            print("Reset re-loads circuit fake converter\n\nCircuit: fake converter\n")
        elif command == "option" and words[1].startswith("temp="):
            temp = float(words[1].split("=")[1])
        elif command == "tran":
            if fault == "reversal_always" or fault == "reversal" and float(words[1]) == 0.5e-9:
                print("Error: time reversal (2.08642e-07->2.086379167e-07) in Icarus Shim VPI!")
                continue
            if fault == "exit":
                sys.exit(1)
            if fault == "silent":
                sys.stdout.flush()
                sys.stdin.read()
                return
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n\nNo. of Data Rows : 1460\n")
        elif command == "meas":
            name, node = words[2], words[4][2:-1]
            values[name] = node_value(node, params)
            if fault == "midlevel":
                values[name] = params.get("vdd", 1.2) / 2
            if fault == "missing":
                print(f"\nError: measure  {name}  find(AT) : out of interval\n {line.strip()} failed!\n")
            elif fault != "blank":
                print(f"{name:<20}=  {values[name]:e}")
        elif command == "print":
            for name in words[1:]:
                if fault == "blank":
                    continue
                if fault == "missing":
                    print(f"Warning from checkvalid: vector {name} is not available or has zero length.")
                elif fault == "garbled":
                    print(f"{name} = 1.2e+0#0")
                else:
                    print(f"{name} = {values[name]:e}")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
