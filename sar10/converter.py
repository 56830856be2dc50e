# Converter runs in one ngspice session

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .session import Session, SimulationError
from .trim import trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"

TCLK = 83.333e-9
LSB = 2.0 / 1024
TRAN_STEPS = (0.5e-9, 0.25e-9)
RETRIED = ("time reversal", "Timestep too small")
FIRST_DECISION_AT = 3.4 * TCLK
FIRST_DECISION_STOP = 3.45 * TCLK
CODE_AT = 13.3 * TCLK
CONVERSION_STOP = 13.35 * TCLK
TRIM_PARAM = "trimword"
SAVED = ["cmp", *(f"code{bit}" for bit in range(9, -1, -1)), "valid"]

# The Icarus image of the SAR control runs once per ngspice process, and a
# second tran holds its outputs at 0 V. Every run therefore starts a fresh
# ngspice on the same deck. The same netlist and seed give the same mismatch
# draws, so all runs still simulate one sample. Set this to False to keep one
# process for all runs once the co-simulation restarts on reset.
FRESH_PROCESS_PER_RUN = True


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


def logic_level(volts, supply, node):
    """0 or 1 from a node that should sit at a rail."""
    if -0.1 * supply <= volts < 0.1 * supply:
        return 0
    if 0.9 * supply < volts <= 1.1 * supply:
        return 1
    raise SimulationError(f"{node} is at {volts:.4g} V, not at a level of a {supply:g} V supply")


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

    ngspice lowers the case of d_cosim's sim_args, so the Icarus image is
    reached through the lower-case relative link instead of the root's path.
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

    # Link the project root into the run folder
    link = setup.folder / "root"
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


class Converter:
    """First decisions and conversions of one sample at any supply and temperature."""

    def __init__(self, session, report=print):
        self.session = session
        self.report = report

    def simulate(self, word, vdiff, point, stop, measures, extra=None):
        params = {"vdd": point.vdd, "vddd": point.vddd, "vdiff": vdiff, TRIM_PARAM: word, **(extra or {})}

        # d_cosim cannot abandon a timestep, so a step that ngspice rejects
        # after the Icarus image ran ahead stops the run with a time reversal,
        # and the kit's MOS models stop now and then with a timestep too small.
        # Rerun such a run with a smaller maximum step, which changes the
        # step sequence, and stop if that fails too.
        for step, retry in zip(TRAN_STEPS, TRAN_STEPS[1:] + (None,)):
            try:
                return self.session.run(params, point.temp, f"tran {step:.6g} {stop:.6g}", measures)
            except SimulationError as error:
                if not any(cause in str(error) for cause in RETRIED) or retry is None:
                    raise
                self.report(f"  {error}; rerun with a {retry * 1e9:g} ns maximum step")

    def first_decision(self, word, vdiff, point, extra=None):
        values = self.simulate(word, vdiff, point, FIRST_DECISION_STOP,
                               {"decision": f"find v(cmp) at={FIRST_DECISION_AT:.6g}"}, extra)
        return logic_level(values["decision"], point.vdd, "cmp")

    def convert(self, word, vdiff, point, extra=None):
        measures = {f"code{bit}": f"find v(code{bit}) at={CODE_AT:.6g}" for bit in range(10)}
        values = self.simulate(word, vdiff, point, CONVERSION_STOP, measures, extra)
        return sum(logic_level(values[f"code{bit}"], point.vddd, f"code{bit}") << bit for bit in range(10))

    def trim(self, votes=1):
        """Trim at zero input, 27 C and 1.2 V. One vote: transients in ngspice have no device noise."""
        self.report(f"trim at {TRIM_POINT}")
        return trim(lambda word: self.first_decision(word, 0.0, TRIM_POINT), votes=votes, report=self.report)


def progress(text):
    print(text, flush=True)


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
        with Session(deck, cwd=setup.folder, fresh_process=FRESH_PROCESS_PER_RUN,
                     log=setup.folder / f"{name}.log") as session:
            measure(Converter(session, report=progress), setup, args)
            progress(f"{name}: {session.runs} runs in {session.starts} ngspice processes")
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"{name}: stopped: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
