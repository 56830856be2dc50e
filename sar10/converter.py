# Converter runs in a few ngspice sessions

import argparse
import os
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from .parallel import most_workers, say
from .session import SessionPool, SimulationError
from .trim import trim

ROOT = Path(__file__).resolve().parent.parent
LINKING = threading.Lock()
FIXTURE = ROOT / "benches" / "fixture.spice"

TCLK = 83.333e-9
LSB = 2.0 / 1024
TRAN_STEPS = (0.5e-9, 0.25e-9, 0.125e-9)
# Errors rerun at the next smaller step, with their words in the progress report
RETRIED = {"Timestep too small": "the time step fell below its minimum",
           "iteration limit": "the iteration limit was reached",
           "simulation(s) aborted": "ngspice gave up the analysis",
           "control edge was lost": "a control edge was lost"}
FIRST_DECISION_AT = 3.4 * TCLK
FIRST_DECISION_STOP = 3.45 * TCLK
CODE_AT = 13.3 * TCLK
CONVERSION_STOP = 13.35 * TCLK
RESIDUE_LEAD = 1e-9
TRIM_PARAM = "trimword"
CLOCK_NODE = "xsar.clkc"
SAVED = ["cmp", "xsar.clkc", "preset", "track", "eval", *(f"dac_{side}{bit}" for side in "pn" for bit in range(10)),
         *(f"code{bit}" for bit in range(9, -1, -1)), "valid", "xsar.topp", "xsar.topn"]

# Find the operating point below 0 C by a transient from zero (optran, 1 ns steps
# over 300 ns) with one analog solution for the gates (noopalter). Newton, gmin and
# source stepping often fail at -40 C. The gates hold every output at 0 V until
# 0.1 ns, so skipping the event rounds cannot change the analog side (design note
# Operating point of the converter testbench). 300 ns leaves the regulated rail at
# 200 ns within 1 uV of a 1 us transient at ss_cold and ff_cold and saves about 9 s
# of every run (design note Simulation time).
COLD_OPERATING_POINT = ("option noopalter", "optran 0 0 0 1n 300n 0")
COLD_BELOW = 0.0


def operating_point(temp):
    """The commands that choose how ngspice finds the operating point at temp."""
    return COLD_OPERATING_POINT if temp < COLD_BELOW else ()

# Keep a few ngspice processes for the whole bench, one for runs made one at a time and
# more for independent runs made at once. Every run resets, which reparses the
# netlist and starts the control's gates from their initial state, and the same
# netlist and seed give the same mismatch draws, so a run gives the same values in
# any process as in a fresh one (to the last printed digit at tt, design note
# Simulation time). A run without the reset keeps the gates' state from the run before
# and decides wrong.
FRESH_PROCESS_PER_RUN = False

# Integration of the whole-converter runs, set after every reset because the reset
# reloads the header's options. The comparison with the reference settings (gear,
# reltol 3e-4) is in the design note Simulation time.
INTEGRATION = ("option method=trap", "option reltol=1e-3")


class SetupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    vdd: float
    vddd: float
    temp: float

    def __str__(self):
        return f"vdd {self.vdd:g} V, vddd {self.vddd:g} V, {self.temp:g} C"


TRIM_POINT = Point(vdd=1.2, vddd=1.2, temp=27.0)


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    point: Point
    seed: str = ""


def decision_edge(bit):
    """The rising clock edge at which the latch takes a bit: bit 9 at 3 tclk, bit 0 at 12."""
    return (12 - bit) * TCLK


def logic_level(volts, supply, node):
    """0 or 1 from a node that should sit at a rail."""
    if -0.1 * supply <= volts < 0.1 * supply:
        return 0
    if 0.9 * supply < volts <= 1.1 * supply:
        return 1
    raise SimulationError(f"{node} is at {volts:.4g} V, not at a level of a {supply:g} V supply")


def is_conversion(stop):
    """Whether a run ending at stop holds a whole conversion rather than a first decision."""
    return stop > CONVERSION_STOP - 0.01 * TCLK


def control_states(stop):
    """[(time, {node: level})] that the SAR control's outputs must hold in a run ending at stop.

    In preset all DAC lines are high; at the first decision the first trial is on
    the DACs (dac_p 1000000000, dac_n 0111111111) with eval high; after a whole
    conversion the DACs are high again and the next tracking phase has started.
    """
    dacs = [f"dac_{side}{bit}" for side in "pn" for bit in range(10)]
    preset = {"preset": 1, "track": 0, "eval": 0, **{dac: 1 for dac in dacs}}
    first = {"preset": 0, "track": 0, "eval": 1, **{dac: int(dac.endswith("9") != dac.startswith("dac_n")) for dac in dacs}}
    states = [(0.9 * TCLK, preset), (FIRST_DECISION_AT, first)]
    if is_conversion(stop):
        states.append((CODE_AT, {"preset": 0, "track": 1, "eval": 0, **{dac: 1 for dac in dacs}}))
    return states


def control_measures(stop):
    """Measures of the control's outputs and of the latch clock's average over the run."""
    if is_conversion(stop):
        window = (2.9 * TCLK, 12.9 * TCLK)
    else:
        window = (3.02 * TCLK, FIRST_DECISION_AT)
    measures = {"clock_avg": f"avg v({CLOCK_NODE}) from={window[0]:.6g} to={window[1]:.6g}"}
    for index, (time, levels) in enumerate(control_states(stop)):
        measures |= {f"ctl{index}_{node}": f"find v({node}) at={time:.6g}" for node in levels}
    return measures


def check_control(values, stop, vdd, vddd):
    """Stop on a control output off its expected level or a latch clock short of its pulses.

    The latch clock holds ten half-period pulses in a conversion and stays high
    over the first decision.
    """
    share = values["clock_avg"] / vdd
    low, high = (0.4, 0.6) if is_conversion(stop) else (0.8, 1.1)
    if not low <= share <= high:
        raise SimulationError(f"the latch clock averaged {share:.3f} of the supply, not {low:g} to {high:g}: "
                              "a control edge was lost")
    check_levels(lambda index, time, node: values[f"ctl{index}_{node}"], stop, vddd)


def check_levels(volts_at, stop, vddd):
    """Stop on a control output off its expected level; volts_at(index, time, node) reads it."""
    for index, (time, levels) in enumerate(control_states(stop)):
        for node, level in levels.items():
            volts = volts_at(index, time, node)
            if abs(volts - level * vddd) > 0.1 * vddd:
                raise SimulationError(f"{node} is at {volts:.4g} V at {time * 1e9:.1f} ns, not at logic {level}: "
                                      "a control edge was lost")


def setup_from_environment(environ=os.environ):
    """The work folder, header, netlist and corner that the sign-off tool passes."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise SetupError("not set: " + " ".join(missing) + " (run the bench through signoff sim)")
    try:
        point = Point(float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_VDDD"]), float(environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise SetupError(f"unreadable corner setting: {error}") from None
    return Setup(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                 environ["SIGNOFF_CORNER"], point, environ.get("SIGNOFF_SEED", ""))


def inline(text, link):
    """Read in the project's includes and point $ROOT at a link in the run folder.

    ngspice lowers the case of some paths (d_cosim's sim_args among them), so a
    file that a deck names through $ROOT is reached through the lower-case
    relative link instead of the root's path.
    """
    def read(match):
        return inline((ROOT / match[1]).read_text(), link)

    text = re.sub(r"(?im)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$", read, text)
    return text.replace("$ROOT", link)


def write_deck(setup, fixture, name, saves=SAVED, control=()):
    for path in (setup.header, setup.netlist, fixture):
        if not Path(path).is_file():
            raise SetupError(f"missing {path}")
    setup.folder.mkdir(parents=True, exist_ok=True)

    # Link the project root into the run folder, once for decks written at once
    link = setup.folder / "root"
    with LINKING:
        if not (link.is_symlink() and Path(os.readlink(link)) == ROOT):
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(ROOT)

    body = inline(Path(fixture).read_text(), "root")
    lines = [f"* sar10 {name} session", f'.include "{setup.header}"', f'.include "{setup.netlist}"', body]
    lines += [".save " + " ".join(f"v({node})" for node in saves[index:index + 40]) for index in range(0, len(saves), 40)]
    if control:
        lines += [".control", *control, ".endc"]
    lines.append(".end")
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def with_step_fallback(run, report):
    """run(step) at the first maximum step, and again at each smaller one on a retried error.

    The kit's MOS models stop now and then with a timestep too small, and an
    earlier socket (Icarus under d_cosim) dropped control edges without a
    message. A smaller step changes the step sequence. The third step was added
    after a CI ripple run at ff, -40 C stopped with its log lost, so its cause
    is a guess.

    The report gives the cause in its own words, because signoff voids a run whose
    output holds ngspice's error text, even one that a smaller step rescued.
    """
    for step, retry in zip(TRAN_STEPS, TRAN_STEPS[1:] + (None,)):
        try:
            return run(step)
        except SimulationError as error:
            causes = [words for cause, words in RETRIED.items() if cause in str(error)]
            if not causes or retry is None:
                raise
            report(f"  {causes[0]} at a {step * 1e9:g} ns maximum step; rerun with a {retry * 1e9:g} ns maximum step")


class Converter:
    """First decisions and conversions of one sample at any supply and temperature.

    session is one Session or a SessionPool; with a pool, runs made from several threads
    at once (sar10/parallel.py) go to its processes, up to workers at a time.
    """

    def __init__(self, session, report=print):
        self.session = session
        self.report = report

    @property
    def workers(self):
        """The most runs to make at once: the pool's size (sar10/parallel.py starts fewer while the cores are busy)."""
        return getattr(self.session, "size", 1)

    def simulate(self, word, vdiff, point, stop, measures, extra=None):
        params = {"vdd": point.vdd, "vddd": point.vddd, "vdiff": vdiff, TRIM_PARAM: word, **(extra or {})}
        measures = {**measures, **control_measures(stop)}

        def run(step):
            values = self.session.run(params, point.temp, f"tran {step:.6g} {stop:.6g}", measures,
                                      before=INTEGRATION + operating_point(point.temp))
            check_control(values, stop, point.vdd, point.vddd)
            return values

        return with_step_fallback(run, self.report)

    def first_decision(self, word, vdiff, point, extra=None):
        values = self.simulate(word, vdiff, point, FIRST_DECISION_STOP,
                               {"decision": f"find v(cmp) at={FIRST_DECISION_AT:.6g}"}, extra)
        return logic_level(values["decision"], point.vdd, "cmp")

    def convert(self, word, vdiff, point, extra=None):
        return self.convert_with_residues(word, vdiff, point, extra, bits=())[0]

    def convert_with_residues(self, word, vdiff, point, extra=None, bits=(1, 0)):
        """The code, and the comparator's input (top N less top P) just ahead of each listed bit's decision."""
        measures = {f"code{bit}": f"find v(code{bit}) at={CODE_AT:.6g}" for bit in range(10)}
        for bit in bits:
            at = decision_edge(bit) - RESIDUE_LEAD
            measures |= {f"topp{bit}": f"find v(xsar.topp) at={at:.6g}", f"topn{bit}": f"find v(xsar.topn) at={at:.6g}"}
        values = self.simulate(word, vdiff, point, CONVERSION_STOP, measures, extra)
        code = sum(logic_level(values[f"code{bit}"], point.vddd, f"code{bit}") << bit for bit in range(10))
        return code, {bit: values[f"topn{bit}"] - values[f"topp{bit}"] for bit in bits}

    def trim(self, votes=1):
        """Trim at zero input, 27 C and 1.2 V. One vote: transients in ngspice have no device noise."""
        self.report(f"trim at {TRIM_POINT}")
        return trim(lambda word: self.first_decision(word, 0.0, TRIM_POINT), votes=votes, report=self.report)


def progress(text):
    say(text)


def command(name, measure, argv=None):
    """Run measure(converter, setup, args) as a sign-off bench (signoff sim or signoff run)."""
    parser = argparse.ArgumentParser(prog=f"python3 -m sar10.{name}")
    parser.add_argument("--fixture", type=Path, default=FIXTURE, help="converter testbench body")
    args = parser.parse_args(argv)

    try:
        setup = setup_from_environment()
        progress(f"{name}: corner {setup.corner}" + (f", seed {setup.seed}" if setup.seed else "")
                 + f", {setup.point}, work folder {setup.folder}")
        deck = write_deck(setup, args.fixture, name)
        with SessionPool(deck, most_workers(), cwd=setup.folder, fresh_process=FRESH_PROCESS_PER_RUN,
                         log=setup.folder / f"{name}.log") as session:
            measure(Converter(session, report=progress), setup, args)
            if session.runs:
                progress(f"{name}: {session.runs} runs in {session.starts} ngspice processes")
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"{name}: stopped: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
