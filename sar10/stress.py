"""Voltage stress of every MOS over a full-scale conversion and the return to tracking."""

import subprocess
import sys

import numpy as np

from . import converter, netlist, rawfile
from .session import SimulationError, check_transcript

TCLK = converter.TCLK
STOP = 15.2 * TCLK
SUPPLY = "vdda"
PLATES = [f"xsar.{side}{bit}" for side in ("pp", "pn") for bit in (*range(10), "t")]
TOP_PLATES = ["xsar.topp", "xsar.topn"]
CLOCK = converter.CLOCK_NODE

# Steps the input from -1 V to +1 V differential 80 ns into tracking, with every plate
# tracked down to its input, then converts the full-scale input, presets and tracks again.
STIMULUS = {"vdiff": 1.0, "vstep": 2.0, "tstep": 1.0 * TCLK + 80e-9}

# The control's socket holds its outputs at 0 V in the operating point and releases them
# 0.1 ns in, a start-up of the testbench rather than of the macro. The
# judgement starts when reset is released.
START = 20e-9
LISTING = "stress_devices.txt"
WORST = 20


def peaks(devices, vectors, supply):
    """(largest terminal ratio, its device and pair, largest gate-bulk ratio) over the run."""
    def volts(net):
        if net == "0":
            return 0.0
        if net not in vectors:
            raise SimulationError(f"net {net} was not saved")
        return vectors[net]

    check_supply(supply)
    worst, where, gate_bulk = 0.0, "", 0.0
    for device in devices:
        drain, gate, source, bulk = (volts(net) for net in (device.drain, device.gate, device.source, device.bulk))
        for pair, difference in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source), ("gb", gate - bulk)):
            ratio = float(np.max(np.abs(difference / supply)))
            if not np.isfinite(ratio):
                raise SimulationError(f"{device.path}: the {pair} voltage is not finite")
            if pair == "gb":
                gate_bulk = max(gate_bulk, ratio)
            elif ratio > worst:
                worst, where = ratio, f"{device.path} {pair}"
    return worst, where, gate_bulk


def above(devices, vectors, supply, time, limit=1.0, count=WORST):
    """The worst devices whose gate-source, gate-drain or drain-source voltage passes limit x supply.

    One row a device, at its worst pair: (ratio, device, pair, node pair, block, time of the
    peak, time above the limit in all, longest stretch above it), largest ratio first.
    """
    check_supply(supply)
    time = np.asarray(time)
    if time.size != np.asarray(supply).size:
        raise SimulationError(f"the time axis has {time.size} points against {np.asarray(supply).size} of the supply")
    step = np.diff(time, append=time[-1])
    rows = []
    for device in devices:
        nets = {"d": device.drain, "g": device.gate, "s": device.source}
        best = None
        for pair in ("gs", "gd", "ds"):
            a, b = nets[pair[0]], nets[pair[1]]
            ratio = np.abs((vector(vectors, a) - vector(vectors, b)) / supply)
            peak = int(np.argmax(ratio))
            if ratio[peak] > limit and (best is None or ratio[peak] > best[0]):
                over = ratio > limit
                best = (float(ratio[peak]), pair, f"{a} to {b}", float(time[peak]),
                        float(np.sum(step[over])), longest(over, step))
        if best:
            ratio, pair, nodes, moment, total, stretch = best
            block = device.path.rsplit(".", 1)[0] if "." in device.path else "top level"
            rows.append((ratio, device.path, pair, nodes, block, moment, total, stretch))
    rows.sort(key=lambda row: (-row[0], row[1]))
    return rows[:count], len(rows)


def longest(over, step):
    """Longest run of consecutive samples marked in over, in seconds."""
    best = run = 0.0
    for flag, width in zip(over, step):
        run = run + width if flag else 0.0
        best = max(best, run)
    return float(best)


def vector(vectors, net):
    if net == "0":
        return 0.0
    if net not in vectors:
        raise SimulationError(f"net {net} was not saved")
    return vectors[net]


def check_supply(supply):
    supply = np.asarray(supply)
    if supply.size == 0 or not np.all(np.isfinite(supply)):
        raise SimulationError("the supply trace is empty or not finite")
    if np.min(supply) <= 0:
        raise SimulationError(f"the supply falls to {np.min(supply):.4g} V, at or below zero")


def check_traces(vectors, nets):
    """Stop on a saved net that is missing, of another length than time, empty or not finite."""
    if "time" not in vectors or vectors["time"].size < 2:
        raise SimulationError("the raw file holds no time axis")
    points = vectors["time"].size
    missing = [net for net in nets if net not in vectors]
    if missing:
        raise SimulationError(f"{len(missing)} saved nets are missing from the raw file, such as {missing[0]}")
    for net in ("time", *nets):
        trace = vectors[net]
        if trace.size != points:
            raise SimulationError(f"{net} has {trace.size} points against {points} of time")
        if not np.all(np.isfinite(trace)):
            raise SimulationError(f"{net} is not finite at {np.count_nonzero(~np.isfinite(trace))} points")


def top_range(vectors):
    """Lowest and highest top-plate voltage, in volts."""
    return (min(float(np.min(vectors[plate])) for plate in TOP_PLATES),
            max(float(np.max(vectors[plate])) for plate in TOP_PLATES))


def plate_excursion(vectors, vref):
    """Largest excursion of any bottom plate below 0 V or above vref, in volts."""
    return max(max(float(np.max(vectors[plate] - vref)), float(np.max(-vectors[plate]))) for plate in PLATES)


def normalise(vectors):
    named = {}
    for name, values in vectors.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        named[name] = values
    return named


def check_control(vectors, vdd, vddd):
    """Ten latch clock pulses in the conversion and the control's outputs at their levels.

    A socket can drop an output event without a message (Icarus under d_cosim did),
    so the run is checked against the states that the SAR control must hold (see the
    converter).
    """
    time, clock = vectors["time"], vectors[CLOCK]
    window = (time >= 2.9 * TCLK) & (time <= 12.9 * TCLK)
    high = clock[window] > vdd / 2
    pulses = int(np.count_nonzero(high[1:] & ~high[:-1]))
    if pulses != 10:
        raise SimulationError(f"the latch clock pulsed {pulses} times in the conversion, not 10: a control edge was lost")
    converter.check_levels(lambda index, moment, node: float(np.interp(moment, time, vectors[node])),
                           converter.CONVERSION_STOP, vddd)


def write_listing(path, rows):
    """Every device above the limit, one tab-separated line each, largest ratio first."""
    with open(path, "w") as listing:
        listing.write("ratio\tdevice\tpair\tnodes\tblock\tpeak_ns\tabove_ns\tlongest_ns\n")
        for ratio, path_, pair, nodes, block, moment, total, stretch in rows:
            listing.write(f"{ratio:.4f}\t{path_}\t{pair}\t{nodes}\t{block}\t{moment * 1e9:.2f}\t"
                          f"{total * 1e9:.2f}\t{stretch * 1e9:.2f}\n")


def simulate(setup, nets, step):
    """Run the stress transient at one maximum step; the vectors from the start of the judgement."""
    control = [f"alterparam {name}={value:.6g}" for name, value in STIMULUS.items()]
    control += ["reset", *converter.operating_point(setup.point.temp), f"tran {step:.6g} {STOP:.6g}",
                "set filetype=binary", "write stress.raw"]
    deck = converter.write_deck(setup, converter.FIXTURE, "stress", saves=nets, control=control)
    converter.progress(f"stress: simulating {deck.name} at a {step * 1e9:g} ns maximum step")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (setup.folder / "stress.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}, see stress.log")
    check_transcript(log)

    vectors = normalise(rawfile.read(setup.folder / "stress.raw"))
    check_traces(vectors, nets)
    check_supply(vectors[SUPPLY])
    check_control(vectors, setup.point.vdd, setup.point.vddd)
    window = vectors["time"] >= START
    if not np.any(window) or vectors["time"][-1] < STOP * 0.999:
        raise SimulationError(f"the run ends at {vectors['time'][-1] * 1e9:.2f} ns, short of {STOP * 1e9:.2f} ns")
    return {name: values[window] for name, values in vectors.items()}


def measure(converter_run, setup, args):
    # find every MOS under the macro, then save exactly their nets
    deck = converter.write_deck(setup, converter.FIXTURE, "stress", saves=[], control=[])
    devices = netlist.mos_devices([deck])
    if not devices:
        raise SimulationError("no MOS device found under the macro")
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    control = {node for _, levels in converter.control_states(converter.CONVERSION_STOP) for node in levels}
    nets = sorted((nets | set(PLATES) | set(TOP_PLATES) | control | {SUPPLY, "vref", CLOCK}) - {"0"})
    converter.progress(f"stress: {len(devices)} MOS devices, {len(nets)} nets saved")

    # simulate, with the converter runs' fallback to a smaller step
    vectors = converter.with_step_fallback(lambda step: simulate(setup, nets, step), converter.progress)

    # judge every device
    ratio, where, gate_bulk = peaks(devices, vectors, vectors[SUPPLY])
    excursion = plate_excursion(vectors, vectors["vref"])
    lowest, highest = top_range(vectors)
    converter.progress(f"stress: largest ratio at {where}")
    every, number = above(devices, vectors, vectors[SUPPLY], vectors["time"], count=None)
    write_listing(setup.folder / LISTING, every)
    rows = every[:WORST]
    converter.progress(f"stress: {number} devices pass 1.0 x vdda across gate-source, gate-drain or "
                       f"drain-source; the worst {len(rows)}, each at its worst pair:")
    converter.progress("stress:   ratio  device  pair  nodes  block  peak at (ns)  above 1.0 in all (ns)  longest (ns)")
    for ratio_, path, pair, nodes, block, moment, total, stretch in rows:
        converter.progress(f"stress:   {ratio_:.4f}  {path}  {pair}  {nodes}  {block}  {moment * 1e9:.2f}  "
                           f"{total * 1e9:.2f}  {stretch * 1e9:.2f}")
    converter.progress(f"stress: all {number} listed in {setup.folder / LISTING}")
    print(f"peak_ratio = {ratio:.5f}")
    print(f"gate_bulk_ratio = {gate_bulk:.5f}")
    print(f"plate_excursion_mv = {excursion * 1e3:.3f}")
    print(f"top_min_v = {lowest:.4f}")
    print(f"top_max_v = {highest:.4f}", flush=True)


def main(argv=None):
    return converter.command("stress", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
