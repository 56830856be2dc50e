# Stand-in for ngspice in pipe mode

# It answers the commands that the session driver sends with the lines that
# ngspice prints, for a converter whose threshold is 3.7 mV minus 0.8 mV per
# trim step (plus with the sign bit set). FAKE_NGSPICE picks a fault:
# garbled, missing, blank, midlevel, exit, silent, or timestep (a timestep too
# small at the first, 0.5 ns maximum step), timestep_always (at any step),
# lost_edge (the latch clock stays low at the first step, as when the co-simulation
# drops the eval edge) and lost_edge_always.

import math
import os
import sys
from pathlib import Path

LSB = 2.0 / 1024
TCLK = 83.333e-9


def threshold(params):
    word = int(params.get("trimword", 0))
    sign = 1 if word & 32 else -1
    return 3.7e-3 + sign * (word & 31) * 0.8e-3


def control_level(node, time):
    """The SAR control's output at a time: preset, the first trial, then tracking again."""
    phase = time / TCLK
    if phase < 1.0:
        state = {"preset": 1, "track": 0, "eval": 0}
    elif phase >= 13.0:
        state = {"preset": 0, "track": 1, "eval": 0}
    else:
        state = {"preset": 0, "track": 0, "eval": int(2.5 <= phase < 12.5)}
    if node in state:
        return state[node]
    trial = 2.5 <= phase < 12.5
    return int(not trial or node.endswith("9") != node.startswith("dac_n"))


def node_value(node, params, window_end=0.0, time=0.0):
    vdiff = params.get("vdiff", 0.0)
    if node in ("preset", "track", "eval") or node.startswith("dac_"):
        return params.get("vddd", 1.2) * control_level(node, time)
    if node == "xsar.clkc":
        # the latch clock's average: high over a first decision, half the conversion
        return params.get("vdd", 1.2) * (0.5 if window_end > 0.5e-6 else 1.0)
    if node == "cmp":
        return params.get("vdd", 1.2) * (vdiff > threshold(params))
    code = min(max(math.floor((vdiff - threshold(params)) / LSB) + 512, 0), 1023)
    bit = int(node.removeprefix("code"))
    return params.get("vddd", 1.2) * (code >> bit & 1)


def main():
    fault = os.environ.get("FAKE_NGSPICE", "")
    params, values, temp, count, step = {}, {}, 27.0, 0, 0.0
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
            step = float(words[1])
            if fault == "timestep_always" or fault == "timestep" and float(words[1]) == 0.5e-9:
                print("doAnalyses: TRAN:  Timestep too small; time = 2.52817e-07, timestep = 6.25e-22: cause unrecorded.")
                print("tran simulation(s) aborted")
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
            end = next((float(word[3:]) for word in words if word.startswith("to=")), 0.0)
            at = next((float(word[3:]) for word in words if word.startswith("at=")), 0.0)
            values[name] = node_value(node, params, end, at)
            if node == "xsar.clkc" and (fault == "lost_edge_always" or fault == "lost_edge" and step == 0.5e-9):
                values[name] = 0.0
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
