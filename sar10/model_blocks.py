# Model parameters from block simulations

import contextlib
import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

from .converter import RETRIED, ROOT, TCLK, SetupError, logic_level, operating_point, write_deck
from .parallel import most_workers, run_tasks
from .session import Session, SimulationError, check_temperature, parse_values

BLOCKS = ROOT / "benches" / "model_blocks.sp"
COMPARATOR = ROOT / "benches" / "model_comparator.sp"
WEIGHTS = ROOT / "benches" / "model_weights.sp"

VCM = 0.65
FREQUENCY = 1e6
UNITS = 1024
BITS = 10
TRIM_BITS = 5
SIGN = 1 << TRIM_BITS

# Staircase timing: levels move 1 ns after each falling clock edge and cmp is read
# 35 ns after the rising edge, as in the trim testbench. The trim pins move 2 ns after
# the falling edge that starts their segment, inside the latch's reset phase, and the
# first decision of a segment takes the new word at once: with a settling clock
# added the thresholds came out the same to 0.03 mV (tt, comparator core extracted).
LEVELS_PER_SEGMENT = 3
READ_AFTER_EDGE = 35e-9
EDGE = 1e-9
TRIM_DELAY = 2e-9

# Hold the maximum step at 0.5 ns, as the converter benches do. At 2 ns the latch
# regenerated the wrong way at inputs up to 4 mV from the threshold (schematic core,
# ss_hot). A transient that stops on convergence is rerun at the next smaller step.
MAX_STEPS = (0.5e-9, 0.25e-9, 0.125e-9)

# The staircase's words are shared among this many copies of the testbench, which run
# at once where cores are idle. The grouping is fixed, so that the decisions do not
# depend on the machine's load.
COMPARATOR_PARTS = 3

# Expected trim weight per magnitude step at the testbench input, for the first brackets
WEIGHT_GUESS = 0.9e-3
FIRST_HALF_WIDTH = 8e-3
RESOLUTION = 0.13e-3
LIMIT = 0.2
MAX_PASSES = 10
SUPPLY_STEP = 0.06

# Capacitor mismatch comes from the kit's mismatch twin of the corner's capacitor
# section, one draw a seed. An array whose every weight lies within NOMINAL_TOLERANCE of
# its binary share is nominal. The kit's unit sigma is 0.67 %, and the AC reads nominal
# units back to about 1e-11.
MISMATCH_SEEDS = (1, 2, 3, 4, 5)
NOMINAL_TOLERANCE = 1e-6
CAP_SECTION = re.compile(r"(?im)^(\.lib\s+['\"]?\S*cornerCAP\.lib['\"]?\s+)(cap_[a-z]+?)(_mismatch)?[ \t]*$")
SEED_OPTION = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\S+")


class MeasurementError(RuntimeError):
    pass


@dataclass
class Search:
    """Bracket of one comparator threshold, narrowed a few levels at a time.

    low is the highest level known to decide 0 and high the lowest known to
    decide 1. With both known, the next levels split the bracket evenly. With
    one end missing, they step outward from the known end, and the step grows
    fourfold each pass.
    """
    center: float
    width: float
    limit: float = LIMIT
    low: float = None
    high: float = None
    seen: list = field(default_factory=list)

    def levels(self, count=LEVELS_PER_SEGMENT):
        if self.low is not None and self.high is not None:
            step = (self.high - self.low) / (count + 1)
            return [self.low + step * (index + 1) for index in range(count)]
        if self.low is None and self.high is None:
            return [self.center + self.width * (2 * index / (count - 1) - 1) for index in range(count)]
        if self.high is None:
            levels = [self.low + self.width * 2 ** index for index in range(count)]
        else:
            levels = [self.high - self.width * 2 ** (count - 1 - index) for index in range(count)]
        if max(map(abs, levels)) > self.limit:
            raise MeasurementError(f"no threshold within {self.limit * 1e3:g} mV (bracket {self.low}, {self.high} V)")
        return levels

    def record(self, levels, decisions):
        """Take the decisions at levels; stop on a decision that contradicts the others."""
        if len(levels) != len(decisions):
            raise MeasurementError(f"{len(decisions)} decisions for {len(levels)} levels")
        if (self.low is None) != (self.high is None):
            self.width *= 4
        self.seen += [(level, int(decision)) for level, decision in zip(levels, decisions)]
        ordered = sorted(self.seen)
        for (below, first), (above, second) in zip(ordered, ordered[1:]):
            if first > second:
                raise MeasurementError(f"the decision falls from 1 at {below * 1e3:+.4f} mV "
                                       f"to 0 at {above * 1e3:+.4f} mV")
        zeros = [level for level, decision in ordered if decision == 0]
        ones = [level for level, decision in ordered if decision == 1]
        self.low = max(zeros) if zeros else None
        self.high = min(ones) if ones else None

    def done(self, resolution=None):
        resolution = RESOLUTION if resolution is None else resolution
        return self.low is not None and self.high is not None and self.high - self.low <= resolution

    @property
    def threshold(self):
        if self.low is None or self.high is None:
            raise MeasurementError("the threshold is not bracketed")
        return (self.low + self.high) / 2


def segment_words():
    """Trim words of the staircase segments: untrimmed, then each magnitude bit with either sign."""
    return [0] + [SIGN | 1 << bit for bit in range(TRIM_BITS)] + [1 << bit for bit in range(TRIM_BITS)]


def first_search(word):
    magnitude = word & (SIGN - 1)
    sign = 1 if word & SIGN else -1
    return Search(center=sign * magnitude * WEIGHT_GUESS, width=FIRST_HALF_WIDTH)


def decision_clocks(segment, levels=LEVELS_PER_SEGMENT):
    """Clock periods whose rising edges take the levels of a segment; clock 0 settles the .ic."""
    return [1 + segment * levels + index for index in range(levels)]


def read_time(clock):
    return (clock + 0.5) * TCLK + READ_AFTER_EDGE


def stop_time(segments, levels=LEVELS_PER_SEGMENT):
    return read_time(decision_clocks(segments - 1, levels)[-1]) + EDGE


def level_name(segment, index):
    return f"level_{segment}_{index}"


def stimulus_lines(words, levels=LEVELS_PER_SEGMENT):
    """The staircase, a parameter per level, and the trim pins of each segment."""
    names = [[level_name(segment, index) for index in range(levels)] for segment in range(len(words))]
    lines = [".param " + " ".join(f"{name}=0" for row in names for name in row)]

    # Staircase from zero, one level a clock
    points = ["0 0"]
    value = "0"
    for segment, row in enumerate(names):
        for clock, target in zip(decision_clocks(segment, levels), row):
            start = clock * TCLK
            points.append(f"{start:.6g} {{{value}}} {start + EDGE:.6g} {{{target}}}")
            value = target
    lines.append("vstair stair 0 pwl(")
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")

    # Trim pins through 100 ohm, each bit moving where the segments change it
    for bit in range(TRIM_BITS + 1):
        level = [(word >> bit) & 1 for word in words]
        points = [f"0 {{vdd*{level[0]}}}"]
        for segment in range(1, len(words)):
            if level[segment] != level[segment - 1]:
                start = decision_clocks(segment, levels)[0] * TCLK + TRIM_DELAY
                points.append(f"{start:.6g} {{vdd*{level[segment - 1]}}} {start + EDGE:.6g} {{vdd*{level[segment]}}}")
        lines.append(f"vtrim{bit} trims{bit} 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rtrim{bit} trims{bit} trim{bit} 100")
    return lines


@dataclass
class Arrays:
    """Capacitances of the arrays and their top plates, reference and noise from the blocks testbench."""
    bits_p: list
    bits_n: list
    term_p: float
    term_n: float
    rest_p: float
    rest_n: float
    gate_inp: float
    gate_inn: float
    stand_in_p: float
    stand_in_n: float
    stand_in_rest_p: float
    stand_in_rest_n: float
    vref: float
    reference_current: float
    noise: float = None

    @property
    def array_p(self):
        return sum(self.bits_p) + self.term_p

    @property
    def array_n(self):
        return sum(self.bits_n) + self.term_n

    @property
    def atten(self):
        """Top-plate load beside the array, the mean of both sides: the converter's
        comparator takes the N top plate on inp and the P top plate on inn."""
        return (self.rest_p + self.gate_inn + self.rest_n + self.gate_inp) / 2

    @property
    def alpha(self):
        """Attenuation as the model computes it from the array and ATTEN_F."""
        return (self.array_p / (self.array_p + self.atten) + self.array_n / (self.array_n + self.atten)) / 2

    @property
    def stand_in_alpha(self):
        """Attenuation of the comparator testbench, whose P stand-in drives inp."""
        side_p = self.stand_in_p / (self.stand_in_p + self.stand_in_rest_p + self.gate_inp)
        side_n = self.stand_in_n / (self.stand_in_n + self.stand_in_rest_n + self.gate_inn)
        return (side_p + side_n) / 2


def plate_names(side):
    return [f"{side}{bit}" for bit in range(BITS)] + [f"{side}t"]


def blocks_commands(temp, with_noise):
    """ngspice commands of the blocks testbench and the names that they print."""
    omega = f"(2*pi*{FREQUENCY:g})"
    commands = ["set numdgt=12", "destroy all", f"alterparam vcm={VCM:g}", "reset", f"option temp={temp:g}", "option noinit",
                *operating_point(temp), "op",
                "let reference_current = -i(vvref)", "let vref_array = v(vref)",
                "print reference_current vref_array", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    names = ["reference_current", "vref_array"]

    # Capacitance of each bit, from its plate's current against the top plate's voltage
    for side in "pn":
        sources = []
        for plate in plate_names(side):
            name = f"c_{plate}"
            sources.append(f"i(vp{plate})")
            commands.append(f"let {name} = imag(i(vp{plate})/(v(top{side})-v(p{plate})))/{omega}")
            names.append(name)
        commands.append(f"let c_rest_{side} = imag((-i(vtop{side})-" + "-".join(sources) + f")/v(top{side}))/{omega}")
        commands.append(f"let c_stand_{side} = imag(i(vsbot{side})/(v(stop{side})-v(sbot{side})))/{omega}")
        commands.append(f"let c_stand_rest_{side} = imag((-i(vstop{side})-i(vsbot{side}))/v(stop{side}))/{omega}")
        commands.append(f"let c_gate_in{side} = imag(-i(vcmp{side})/v(cmp{side}))/{omega}")
        names += [f"c_rest_{side}", f"c_stand_{side}", f"c_stand_rest_{side}", f"c_gate_in{side}"]
    commands.append("print " + " ".join(names[2:]))

    # Input-referred noise of the comparator core, latch in reset
    if with_noise:
        commands += ["noise v(xcomparator.outp, xcomparator.outn) vcmpp dec 20 1 1G 1", "setplot noise2",
                     "let noise_total = inoise_total", "print noise_total"]
        names.append("noise_total")
    return commands, names


def arrays_from_values(values):
    """Arrays from the printed values; a capacitance that is not positive stops the measurement."""
    for name, value in values.items():
        if name.startswith("c_") and not value > 0:
            raise MeasurementError(f"{name} is {value:.4g} F, not a positive capacitance")
    if "noise_total" in values and not values["noise_total"] > 0:
        raise MeasurementError(f"the input-referred noise is {values['noise_total']:.4g} V, not positive")
    return Arrays(
        bits_p=[values[f"c_p{bit}"] for bit in range(BITS)], bits_n=[values[f"c_n{bit}"] for bit in range(BITS)],
        term_p=values["c_pt"], term_n=values["c_nt"], rest_p=values["c_rest_p"], rest_n=values["c_rest_n"],
        gate_inp=values["c_gate_inp"], gate_inn=values["c_gate_inn"],
        stand_in_p=values["c_stand_p"], stand_in_n=values["c_stand_n"],
        stand_in_rest_p=values["c_stand_rest_p"], stand_in_rest_n=values["c_stand_rest_n"],
        vref=values["vref_array"], reference_current=values["reference_current"], noise=values.get("noise_total"))


def measure_arrays(setup, with_noise=True, report=print):
    """Array capacitances, top-plate load, reference at the arrays and the core's noise at one corner."""
    report(f"blocks: operating point, {FREQUENCY / 1e6:g} MHz capacitances" + (" and .noise" if with_noise else ""))
    deck = write_deck(setup, BLOCKS, "model_blocks", saves=[])
    commands, names = blocks_commands(setup.point.temp, with_noise)
    with Session(deck, cwd=setup.folder, log=setup.folder / "model_blocks.log") as session:
        session.start()
        text = session.batch(commands)
    check_temperature(text, setup.point.temp)
    return arrays_from_values(parse_values(text, names))


def mismatch_header(text, seed):
    """The corner's header with its capacitor section switched to the kit's mismatch twin and the seed set."""
    sections = CAP_SECTION.findall(text)
    if len(sections) != 1:
        raise SetupError(f"the header holds {len(sections)} cornerCAP.lib lines of a known section, not one")
    text = CAP_SECTION.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)

    # Set the seed where the header gives one, else add it
    text, count = SEED_OPTION.subn(lambda match: f"{match[1]}{int(seed)}", text)
    if not count:
        text = text.rstrip("\n") + f"\n.option seed={int(seed)}\n"
    return text


@dataclass(frozen=True)
class Weights:
    """Bit and terminating capacitances of both arrays under one mismatch seed."""
    seed: int
    bits_p: tuple
    bits_n: tuple
    term_p: float
    term_n: float

    def values(self):
        values = {f"BIT_P{bit}_F": self.bits_p[bit] for bit in range(BITS)}
        values |= {f"BIT_N{bit}_F": self.bits_n[bit] for bit in range(BITS)}
        values |= {"TERM_P_F": self.term_p, "TERM_N_F": self.term_n,
                   "UNIT_F": (sum(self.bits_p) + self.term_p + sum(self.bits_n) + self.term_n) / (2 * UNITS)}
        return values

    def lines(self):
        return [f"seed {self.seed}: {name} = {float(value)!r}" for name, value in self.values().items()]

    def deviation(self, side):
        """Largest relative distance of a side's bits and terminating unit from their binary share of its array."""
        bits, term = (self.bits_p, self.term_p) if side == "p" else (self.bits_n, self.term_n)
        unit = (sum(bits) + term) / UNITS
        shares = [(value, 2 ** bit) for bit, value in enumerate(bits)] + [(term, 1)]
        return max(abs(value / (units * unit) - 1) for value, units in shares)


def weights_from_values(seed, values):
    for name, value in values.items():
        if not value > 0:
            raise MeasurementError(f"seed {seed}: {name} is {value:.4g} F, not a positive capacitance")
    return Weights(seed, tuple(values[f"c_p{bit}"] for bit in range(BITS)),
                   tuple(values[f"c_n{bit}"] for bit in range(BITS)), values["c_pt"], values["c_nt"])


def check_mismatch(weights):
    """Stop on a set of weights that carries no mismatch, or on two seeds that drew the same set."""
    for item in weights:
        for side in "pn":
            if item.deviation(side) < NOMINAL_TOLERANCE:
                raise MeasurementError(
                    f"seed {item.seed}: every {side.upper()} bit weighs its binary share of the array to within "
                    f"{item.deviation(side):.2g}, so these are nominal weights, not mismatch")
    for index, item in enumerate(weights):
        for other in weights[index + 1:]:
            if dataclasses.astuple(item)[1:] == dataclasses.astuple(other)[1:]:
                raise MeasurementError(f"seeds {item.seed} and {other.seed} gave the same weights, "
                                       "so the seed does not reach the draws")


def weights_commands():
    omega = f"(2*pi*{FREQUENCY:g})"
    commands = ["set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    names = []
    for side in "pn":
        for plate in plate_names(side):
            commands.append(f"let c_{plate} = imag(i(vp{plate})/(v(top{side})-v(p{plate})))/{omega}")
            names.append(f"c_{plate}")
    commands.append("print " + " ".join(names))
    return commands, names


def measure_weights(setup, seeds=MISMATCH_SEEDS, report=print):
    """Bit capacitances of both arrays with the kit's capacitor mismatch, one ngspice run a seed."""
    header_text = Path(setup.header).read_text()
    commands, names = weights_commands()
    setup.folder.mkdir(parents=True, exist_ok=True)
    decks = {}
    for seed in seeds:
        header = setup.folder / f"model_weights_header_{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        decks[seed] = write_deck(dataclasses.replace(setup, header=header), WEIGHTS, f"model_weights_{seed}", saves=[])

    # The seeds' runs are independent, so they run at once
    def seed_weights(seed):
        def run(say):
            with Session(decks[seed], cwd=setup.folder, log=setup.folder / f"model_weights_{seed}.log") as session:
                session.start()
                text = session.batch([*operating_point(setup.point.temp), *commands])
            check_temperature(text, setup.point.temp)
            weights = weights_from_values(seed, parse_values(text, names))
            say(f"weights: seed {seed}, MSB P {weights.bits_p[-1] * 1e15:.3f} fF, N {weights.bits_n[-1] * 1e15:.3f} fF, "
                f"largest departure from binary P {weights.deviation('p') * 100:.3f} %, "
                f"N {weights.deviation('n') * 100:.3f} %")
            return weights
        return run

    found = run_tasks([seed_weights(seed) for seed in seeds], most_workers(len(seeds)), report)
    check_mismatch(found)
    return found


@dataclass
class Comparator:
    """Thresholds of the comparator core at the testbench input in volts, by trim word."""
    thresholds: dict
    supply_step: float = None
    shifted: float = None

    @property
    def untrimmed(self):
        return self.thresholds[0]

    def weight(self, bit):
        """A magnitude bit's weight, the mean of its two signs; None where either was not measured."""
        high, low = self.thresholds.get(SIGN | 1 << bit), self.thresholds.get(1 << bit)
        if high is None or low is None:
            return None
        return (high - low) / 2

    @property
    def supply_slope(self):
        if self.supply_step is None:
            return None
        return (self.shifted - self.untrimmed) / self.supply_step


def split_words(words, parts):
    """The words in at most parts consecutive groups of nearly equal length, in their order."""
    words = list(words)
    parts = max(1, min(parts, len(words)))
    size, extra = divmod(len(words), parts)
    groups, start = [], 0
    for index in range(parts):
        end = start + size + (index < extra)
        groups.append(words[start:end])
        start = end
    return groups


class ComparatorBench:
    """First decisions of the core, many thresholds a transient.

    session is one ngspice session, or a list of sessions whose decks each hold the
    staircase of one group of the words (split_words), run at once. Every segment
    starts from the same levels as in one long staircase and takes its decisions on its
    own clocks, so each threshold is searched alike however the words are grouped.
    """

    def __init__(self, session, setup, words, report=print):
        self.sessions = list(session) if isinstance(session, (list, tuple)) else [session]
        self.setup = setup
        self.words = list(words)
        self.parts = split_words(self.words, len(self.sessions))
        self.report = report
        self.transients = 0

    def run(self, searches, vdd):
        """One transient a group through its first segments, the groups at once; records each segment's decisions.

        searches follow the words' order, and may stop short of the last words.
        """
        groups, start = [], 0
        for session, part in zip(self.sessions, self.parts):
            group = searches[start:start + len(part)]
            if group:
                groups.append((session, group))
            start += len(part)
        if start < len(searches):
            raise ValueError(f"{len(searches)} searches for {len(self.words)} words")
        run_tasks([lambda say, session=session, group=group: self.run_group(session, group, vdd, say)
                   for session, group in groups], most_workers(len(groups)), self.report)
        self.transients += len(groups)

    def run_group(self, session, searches, vdd, report):
        """One transient through the first len(searches) segments of a session's deck."""
        levels = [search.levels() for search in searches]
        params = {"vdd": vdd, "vcm": VCM}
        params |= {level_name(segment, index): value for segment, row in enumerate(levels)
                   for index, value in enumerate(row)}
        measures = {}
        for segment in range(len(searches)):
            for index, clock in enumerate(decision_clocks(segment)):
                measures[f"d_{segment}_{index}"] = f"find v(cmp) at={read_time(clock):.6g}"
        for step, smaller in zip(MAX_STEPS, MAX_STEPS[1:] + (None,)):
            try:
                values = session.run(params, self.setup.point.temp, f"tran {step:.6g} {stop_time(len(searches)):.6g}",
                                     measures, before=operating_point(self.setup.point.temp))
                break
            except SimulationError as error:
                if smaller is None or not any(cause in str(error) for cause in RETRIED):
                    raise
                # Name no ngspice message here: signoff voids a run whose output shows one
                report(f"comparator: the transient did not converge at a {step * 1e9:g} ns maximum step, "
                       f"rerun at {smaller * 1e9:g} ns")
        for segment, search in enumerate(searches):
            decisions = [logic_level(values[f"d_{segment}_{index}"], vdd, "cmp") for index in range(len(levels[segment]))]
            search.record(levels[segment], decisions)

    def search(self, searches, vdd, label):
        for count in range(MAX_PASSES):
            self.run(searches, vdd)
            self.report(f"comparator: {label}, pass {count + 1}, brackets in mV: "
                        + ", ".join(describe(search) for search in searches))
            if all(search.done() for search in searches):
                return [search.threshold for search in searches]
        raise MeasurementError(f"{label}: thresholds not within {RESOLUTION * 1e3:g} mV after {MAX_PASSES} passes")

    def measure(self, with_supply=True):
        point = self.setup.point
        searches = [first_search(word) for word in self.words]
        thresholds = self.search(searches, point.vdd, f"vdda {point.vdd:g} V")
        result = Comparator(dict(zip(self.words, thresholds)))

        # Untrimmed threshold once more 60 mV toward the middle of the supply range, below it at the middle
        if with_supply:
            step = SUPPLY_STEP if point.vdd < 1.2 else -SUPPLY_STEP
            shifted = Search(center=result.untrimmed, width=FIRST_HALF_WIDTH / 4)
            result.shifted = self.search([shifted], point.vdd + step, f"vdda {point.vdd + step:g} V, word 0")[0]
            result.supply_step = step
        return result


def describe(search):
    if search.low is None or search.high is None:
        return "open"
    return f"{search.low * 1e3:+.3f}..{search.high * 1e3:+.3f}"


def measure_comparator(setup, words=None, with_supply=True, report=print):
    """Thresholds of the core at trim words (by default every word that the model needs)."""
    words = segment_words() if words is None else list(words)
    if not words or words[0] != 0:
        raise ValueError(f"the first segment must be untrimmed, not {words}")
    report(f"comparator: first decisions through the array stand-ins at trim words {' '.join(map(str, words))}")
    parts = split_words(words, COMPARATOR_PARTS)
    with contextlib.ExitStack() as stack:
        sessions = []
        for index, part in enumerate(parts):
            name = "model_comparator" + (f"_{index + 1}" if index else "")
            deck = write_deck(setup, COMPARATOR, name, saves=["cmp"])
            text = deck.read_text().replace("\n.end\n", "\n" + "\n".join(stimulus_lines(part)) + "\n.end\n")
            deck.write_text(text)
            sessions.append(stack.enter_context(Session(deck, cwd=setup.folder, log=setup.folder / f"{name}.log")))
        if len(parts) > 1:
            report("comparator: words in " + ", ".join(" ".join(map(str, part)) for part in parts)
                   + f", {len(parts)} testbenches at once")
        bench = ComparatorBench(sessions, setup, words, report)
        result = bench.measure(with_supply)
        report(f"comparator: {bench.transients} transients")
    return result


def words_for(trim_word):
    """Untrimmed, then both signs of each magnitude bit that trim_word sets."""
    bits = [bit for bit in range(TRIM_BITS) if trim_word >> bit & 1]
    return [0] + [SIGN | 1 << bit for bit in bits] + [1 << bit for bit in bits]


@dataclass
class Parameters:
    """The model's parameters of one corner, by the model's own names, and what was left unmeasured."""
    values: dict
    unmeasured: list
    alpha: float
    stand_in_alpha: float

    def lines(self):
        # Shortest exact form, so that a rerun from the log runs the same model
        lines = [f"{name} = {float(value)!r}" for name, value in self.values.items() if name not in self.unmeasured]
        lines += [f"{name} not measured in this run, passed as {self.values[name]:g}" for name in self.unmeasured]
        return lines


def model_parameters(arrays, comparator, point):
    """Model parameters from the block results, every comparator figure referred to the converter input.

    The comparator testbench drives the core through stand-ins whose attenuation
    differs a little from the arrays', so its thresholds are scaled by the ratio
    of the two. Bits whose weights were not measured, the noise and the supply
    slope where absent, pass as 0 and are listed as unmeasured.
    """
    ratio = arrays.stand_in_alpha / arrays.alpha
    values = {"VREF_V": arrays.vref, "VCM_V": VCM, "UNIT_F": (arrays.array_p + arrays.array_n) / (2 * UNITS)}
    values |= {f"BIT_P{bit}_F": arrays.bits_p[bit] for bit in range(BITS)}
    values |= {f"BIT_N{bit}_F": arrays.bits_n[bit] for bit in range(BITS)}
    values |= {"TERM_P_F": arrays.term_p, "TERM_N_F": arrays.term_n, "ATTEN_F": arrays.atten, "TEMP_C": point.temp,
               "VOS_V": comparator.untrimmed * ratio}
    unmeasured = []
    for bit in range(TRIM_BITS):
        weight = comparator.weight(bit)
        values[f"TRIM_W{bit}_V"] = 0.0 if weight is None else weight * ratio
        if weight is None:
            unmeasured.append(f"TRIM_W{bit}_V")
    values["NOISE_V"] = 0.0 if arrays.noise is None else arrays.noise / arrays.alpha
    slope = comparator.supply_slope
    values["SUPPLY_SENS"] = 0.0 if slope is None else slope * ratio
    values["VDDA_V"] = point.vdd
    unmeasured += ["NOISE_V"] * (arrays.noise is None) + ["SUPPLY_SENS"] * (slope is None)
    return Parameters(values, unmeasured, arrays.alpha, arrays.stand_in_alpha)


def measure_parameters(setup, words=None, with_noise=True, with_supply=True, report=print):
    """Every model parameter at the setup's corner, from the blocks alone."""
    def blocks(say):
        arrays = measure_arrays(setup, with_noise, say)
        say(f"blocks: array P {arrays.array_p * 1e12:.5f} pF, N {arrays.array_n * 1e12:.5f} pF, "
            f"top-plate load {arrays.atten * 1e15:.2f} fF, attenuation {arrays.alpha:.5f} "
            f"(stand-ins {arrays.stand_in_alpha:.5f}), reference current {arrays.reference_current * 1e9:.3g} nA")
        return arrays

    # The two testbenches share nothing, so they run at once
    arrays, comparator = run_tasks([blocks, lambda say: measure_comparator(setup, words, with_supply, say)],
                                   most_workers(2), report)
    return model_parameters(arrays, comparator, setup.point)
