"""Arithmetic of the ripple and stress benches."""

import math
import re

import numpy as np
import pytest

from sar10 import converter, netlist, ripple, stress
from sar10.converter import LSB, TCLK, Point, Setup
from sar10.session import SimulationError
from sar10.trim import TrimError


# Ripple phases

def test_ripple_delay_leads_clock_edges():
    print("ripple delays:", [round(ripple.ripple_delay(phase) * 1e9, 3) for phase in range(8)])
    assert ripple.ripple_delay(0) == pytest.approx(4 * TCLK - 3e-9)
    assert ripple.ripple_delay(1) == pytest.approx(TCLK / 2 - 3e-9)
    assert ripple.ripple_delay(7) == pytest.approx(3.5 * TCLK - 3e-9)
    assert all(0 <= ripple.ripple_delay(phase) < 4 * TCLK for phase in range(8))


def test_ripple_edges_alternate():
    edges = ripple.ripple_edges(1, 13 * TCLK)
    assert [direction for _, direction in edges] == [1, -1, 1, -1, 1, -1, 1][:len(edges)]
    assert [time / TCLK for time, _ in edges] == pytest.approx([0.5 - 3e-9 / TCLK + 2 * index for index in range(len(edges))])


def test_phases_ahead_of_the_first_decision():
    # Phase 2 starts its ripple at tclk - 3 ns and falls two cycles later, 3 ns ahead of the
    # decision at 3 tclk, and phase 6 rises there; phases 1 and 5 fall and rise 3 ns ahead
    # of the sampling instant
    assert ripple.phases_ahead_of(3 * TCLK) == [(2, -1), (6, 1)]
    assert ripple.phases_ahead_of(2.5 * TCLK) == [(1, -1), (5, 1)]
    with pytest.raises(ValueError):
        ripple.phases_ahead_of(2.7 * TCLK)


def test_each_trim_word_meets_both_kinds_of_edge():
    # Even phases lead rising clock edges, odd phases falling ones
    kinds = {word: set() for word in ripple.TRIM_WORDS}
    for phase in range(ripple.PHASES):
        kinds[ripple.trim_word(phase)].add(phase % 2)
    print("edge kinds by trim word:", kinds)
    assert kinds == {word: {0, 1} for word in ripple.TRIM_WORDS}
    assert [ripple.trim_word(phase) for phase in range(4)] == [63, 63, 31, 31]


@pytest.mark.parametrize("rippled", [[(63, 507), (31, 520)], [(31, 520), (63, 507)]])
def test_shift_picks_largest_against_own_trim(rippled):
    quiet = {63: 505, 31: 521}
    assert ripple.shift(rippled, quiet) == 2


def test_shift_without_runs_fails():
    with pytest.raises(ValueError):
        ripple.shift([], {63: 1})


# Threshold search

def quiet(text):
    pass


def counting(threshold):
    calls = []

    def decide(lsb):
        calls.append(lsb)
        return int(lsb > threshold)
    return decide, calls


@pytest.mark.parametrize("threshold", [12.63, 12.01, 12.99, -7.44])
def test_locate_inside_the_bracket(threshold):
    start = math.floor(threshold)
    decide, calls = counting(threshold)
    low, high = ripple.locate(decide, start, start + 1, 1 / 16, report=quiet)
    print(f"threshold {threshold}: {low} to {high} after {len(calls)} decisions")
    assert low < threshold <= high
    assert high - low == pytest.approx(1 / 16)
    assert 4 <= len(calls) <= 5


@pytest.mark.parametrize("threshold", [17.3, -3.2, 10.9, 13.05])
def test_locate_outside_the_bracket(threshold):
    decide, calls = counting(threshold)
    low, high = ripple.locate(decide, 12.0, 13.0, 1 / 8, report=quiet)
    assert low < threshold <= high
    assert high - low <= 1 / 8
    assert len(calls) <= 16


def test_locate_widens_by_doubling():
    decide, calls = counting(17.3)
    ripple.locate(decide, 12.0, 13.0, 1 / 8, report=quiet)
    assert calls[:7] == [12.5, 12.75, 12.875, 13.0, 14.0, 16.0, 20.0]


@pytest.mark.parametrize("decide", [lambda lsb: 1, lambda lsb: 0, lambda lsb: int(lsb < 12.4)])
def test_locate_without_a_rising_crossing_fails(decide):
    with pytest.raises(ripple.RippleError, match="no crossing"):
        ripple.locate(decide, 12.0, 13.0, 1 / 8, report=quiet)


@pytest.mark.parametrize("answer", [None, 0.5, "1", 2])
def test_locate_garbled_decision_fails(answer):
    with pytest.raises(TrimError):
        ripple.locate(lambda lsb: answer, 12.0, 13.0, 1 / 8, report=quiet)


@pytest.mark.parametrize("code, expected", [(0, 1), (1023, 1022), (514, 512), (510, 512), (True, 1), (None, 512)])
def test_quiet_code_checks(code, expected):
    with pytest.raises(ripple.RippleError):
        ripple.check_code(code, expected, "quiet")


def test_quiet_code_within_one_lsb_passes():
    for code in (511, 512, 513):
        ripple.check_code(code, 512, "quiet")


# Ripple bench against a converter with known thresholds

class RippleConverter:
    """Converter whose threshold sits at a known input in LSB for each trim word, moved by the ripple.

    moves maps (word, phase) to the first-decision threshold move in LSB under the ripple
    of that phase, and end_moves to the input shift that the last two decisions see.
    """

    GAIN = 1.4e-3

    def __init__(self, thresholds, moves, code=None, decision=None, end_moves=None):
        self.thresholds = thresholds
        self.moves = moves
        self.end_moves = end_moves or {}
        self.code = code
        self.decision = decision
        self.lines = []
        self.report = self.lines.append
        self.placed = {}

    def phase(self, extra):
        if not extra["ripple"]:
            return None
        return next(phase for phase in range(ripple.PHASES)
                    if math.isclose(ripple.ripple_delay(phase), extra["ripple_delay"]))

    def threshold(self, word, extra):
        phase = self.phase(extra)
        return self.thresholds[word] + (0.0 if phase is None else self.moves.get((word, phase), 0.0))

    def first_decision(self, word, vdiff, point, extra=None):
        if self.decision is not None:
            return self.decision
        return int(vdiff / LSB > self.threshold(word, extra))

    def convert_with_residues(self, word, vdiff, point, extra=None, bits=(1, 0)):
        phase = self.phase(extra)
        if phase is None:
            self.placed[word] = vdiff / LSB
        level = vdiff / LSB - self.thresholds[word] + 512 + (0.0 if phase is None else self.end_moves.get((word, phase), 0.0))
        code = min(max(math.floor(level), 0), 1023) if self.code is None else self.code
        return code, {bit: self.GAIN * (level - ripple.trial(code, bit)) for bit in bits}


SETUP = Setup(None, None, None, "tt", Point(1.2, 1.2, 27.0))
THRESHOLDS = {63: 12.63, 31: -12.37}


def run(converter, capsys):
    ripple.measure(converter, SETUP, None)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    shifts = {}
    for line in converter.lines:
        match = re.match(r"trim word (\d+), phase (\d): threshold shift ([-+][\d.]+) LSB", line)
        if match:
            shifts[int(match[1]), int(match[2])] = float(match[3])
    return found, shifts


@pytest.mark.parametrize("moves, largest", [
    ({(63, 2): -0.41, (63, 1): 0.2, (31, 2): 0.05, (31, 1): -0.1}, 0.41),
    ({(63, 2): 0.05, (63, 1): -0.1, (31, 2): -0.41, (31, 1): 0.2}, 0.41),
    ({(63, 2): 0.2, (63, 6): -0.3, (31, 5): 0.45, (31, 1): -0.1}, 0.45),
    ({(63, 5): -0.45, (63, 1): 0.1, (31, 6): 0.3, (31, 2): -0.2}, 0.45),
])
def test_threshold_shift_known_answer(moves, largest, capsys):
    converter = RippleConverter(THRESHOLDS, moves)
    found, shifts = run(converter, capsys)
    print(found, shifts)
    assert set(shifts) == {(word, phase) for word in ripple.TRIM_WORDS for phase in (1, 2, 5, 6)}
    for key, shift in shifts.items():
        assert shift == pytest.approx(moves.get(key, 0.0), abs=3 / 32)
    assert found["threshold_shift_lsb"] == pytest.approx(largest, abs=3 / 32)
    assert found["code_shift_lsb"] == 0
    assert found["placement_error_lsb"] <= 1 / 32


@pytest.mark.parametrize("end_moves, moves, end", [
    ({(63, 4): 0.3, (31, 3): -0.1}, {(63, 2): 0.2, (31, 1): -0.15}, 0.5),
    ({(63, 4): 0.1, (31, 3): -0.3}, {(63, 2): 0.2, (31, 1): -0.15}, 0.45),
    ({(31, 3): -0.3, (63, 4): 0.1}, {(31, 1): -0.15, (63, 2): 0.2}, 0.45),
])
def test_end_decisions_add_the_comparator_shift(end_moves, moves, end, capsys):
    found, _ = run(RippleConverter(THRESHOLDS, moves, end_moves=end_moves), capsys)
    print(found)
    assert found["end_shift_lsb"] == pytest.approx(end, abs=3 / 32)
    assert found["threshold_shift_lsb"] == pytest.approx(max(end, 0.2), abs=3 / 32)


def test_trial_levels():
    assert ripple.trial(512, 1) == 514
    assert ripple.trial(512, 0) == 513
    assert ripple.trial(515, 1) == 514
    assert ripple.trial(515, 0) == 515


@pytest.mark.parametrize("code", [512, 513, 514, 515])
def test_end_shift_known_answer(code):
    gain = 1.3e-3
    quiet = {bit: gain * (code + 0.5 - ripple.trial(code, bit)) for bit in (1, 0)}
    assert ripple.residue_gain(code, quiet) == pytest.approx(gain)
    moved = {bit: gain * (code + 0.8 - ripple.trial(code, bit)) for bit in (1, 0)}
    assert ripple.end_shifts(code, moved, code, quiet, gain) == pytest.approx([0.3, 0.3])
    # A code one higher under the ripple: its trials are read against the quiet ones
    higher = code + 1
    moved = {bit: gain * (code + 1.1 - ripple.trial(higher, bit)) for bit in (1, 0)}
    assert ripple.end_shifts(higher, moved, code, quiet, gain) == pytest.approx([0.6, 0.6])


def test_residues_against_the_trial_order_stop_the_bench():
    with pytest.raises(ripple.RippleError, match="against their order"):
        ripple.residue_gain(512, {1: 2e-3, 0: 1e-3})


def test_input_placed_half_an_lsb_above_the_threshold(capsys):
    converter = RippleConverter(THRESHOLDS, {})
    run(converter, capsys)
    for word, threshold in THRESHOLDS.items():
        assert converter.placed[word] == pytest.approx(threshold + 0.5 + ripple.CODES[word] - 512, abs=1 / 32)


@pytest.mark.parametrize("end_moves, shift", [({(63, 4): 0.7}, 1), ({(31, 7): -1.6}, 2), ({(63, 0): -0.3, (31, 3): 0.2}, 0)])
def test_code_shift_of_rippled_conversions(end_moves, shift, capsys):
    found, _ = run(RippleConverter(THRESHOLDS, {}, end_moves=end_moves), capsys)
    assert found["code_shift_lsb"] == shift


@pytest.mark.parametrize("code", [512, 515, 0, 1023, 499])
def test_constant_codes_stop_the_bench(code, capsys):
    with pytest.raises(ripple.RippleError):
        ripple.measure(RippleConverter(THRESHOLDS, {}, code=code), SETUP, None)
    assert "code_shift_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("decision", [0, 1])
def test_stuck_decisions_stop_the_bench(decision, capsys):
    with pytest.raises(ripple.RippleError, match="no crossing"):
        ripple.measure(RippleConverter(THRESHOLDS, {}, decision=decision), SETUP, None)
    assert "threshold_shift_lsb" not in capsys.readouterr().out


def test_codes_at_the_rail_stop_the_bench():
    with pytest.raises(ripple.RippleError, match="no crossing|rail"):
        ripple.measure(RippleConverter({63: 600.0, 31: -12.37}, {}), SETUP, None)


# Stress

def mos(path, drain, gate, source, bulk="0"):
    return netlist.Mos(path, "sg13_lv_nmos", drain, gate, source, bulk)


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_known_answer(order):
    vectors = {"vdda": np.full(3, 1.2), "a": np.array([0.0, 1.2, 0.6]), "b": np.array([0.0, -0.3, 0.0]),
               "g": np.array([0.0, 1.5, 0.0])}
    devices = [mos("x1", "a", "g", "0"), mos("x2", "a", "g", "b")][::order]
    ratio, where, gate_bulk = stress.peaks(devices, vectors, vectors["vdda"])
    print("peak", ratio, where, "gate-bulk", gate_bulk)
    assert ratio == pytest.approx(1.8 / 1.2)
    assert where == "x2 gs"
    assert gate_bulk == pytest.approx(1.5 / 1.2)


def test_peaks_of_a_net_not_saved_fail():
    with pytest.raises(SimulationError, match="not saved"):
        stress.peaks([mos("x1", "a", "missing", "0")], {"a": np.zeros(2)}, np.ones(2))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_peaks_of_a_non_finite_trace_fail(bad):
    vectors = {"vdda": np.full(3, 1.2), "a": np.array([0.0, bad, 0.6]), "g": np.zeros(3)}
    with pytest.raises(SimulationError, match="not finite"):
        stress.peaks([mos("x1", "a", "g", "0")], vectors, vectors["vdda"])


@pytest.mark.parametrize("supply", [[1.2, 0.0, 1.2], [1.2, -0.1, 1.2], [0.0, 0.0, 0.0], [1.2, np.nan, 1.2], []])
def test_supply_at_or_below_zero_fails(supply):
    supply = np.array(supply)
    vectors = {"a": np.zeros(supply.size), "g": np.zeros(supply.size)}
    with pytest.raises(SimulationError):
        stress.peaks([mos("x1", "a", "g", "0")], vectors, supply)


def traces(points=4):
    nets = ["vdda", "a", "xsar.topp"]
    vectors = {"time": np.arange(points) * 1e-9, **{net: np.full(points, 0.5) for net in nets}}
    return vectors, nets


def test_complete_traces_pass():
    vectors, nets = traces()
    stress.check_traces(vectors, nets)


@pytest.mark.parametrize("change", ["nan", "inf", "missing", "short", "no time", "empty"])
def test_garbled_or_missing_traces_fail(change):
    vectors, nets = traces()
    if change == "nan":
        vectors["a"][2] = np.nan
    elif change == "inf":
        vectors["xsar.topp"][0] = np.inf
    elif change == "missing":
        del vectors["a"]
    elif change == "short":
        vectors["a"] = vectors["a"][:3]
    elif change == "no time":
        del vectors["time"]
    else:
        vectors, nets = traces(0)
    with pytest.raises(SimulationError):
        stress.check_traces(vectors, nets)


@pytest.mark.parametrize("swap", [False, True])
def test_top_plate_range(swap):
    low, high = np.array([0.70, -0.22, 0.65]), np.array([0.70, 1.17, 0.66])
    if swap:
        low, high = high, low
    vectors = {"xsar.topp": low, "xsar.topn": high}
    assert stress.top_range(vectors) == (pytest.approx(-0.22), pytest.approx(1.17))


def test_plate_excursion_both_rails():
    vectors = {plate: np.zeros(3) for plate in stress.PLATES}
    vectors[stress.PLATES[0]] = np.array([0.0, 1.03, 0.5])
    vectors[stress.PLATES[5]] = np.array([0.0, -0.04, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.04)
    vectors[stress.PLATES[5]] = np.array([0.0, -0.02, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.03)
    vectors[stress.PLATES[5]] = np.array([0.0, -0.07, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.07)


def control_trace(pulses, lost=None, supply=1.2):
    """Latch clock with the given number of pulses from the fourth period, and the control's outputs.

    The outputs hold the levels that the converter expects at each checked moment;
    the output named lost stays at 0 V.
    """
    time = np.linspace(0, 15 * TCLK, 15001)
    phase = time / TCLK
    vectors = {"time": time, stress.CLOCK: supply * ((phase >= 3) & (phase < 3 + pulses) & (phase % 1 < 0.5))}
    states = converter.control_states(converter.CONVERSION_STOP)
    for node in states[0][1]:
        levels = np.zeros_like(time)
        for (moment, state), end in zip(states, [s[0] for s in states[1:]] + [time[-1] + 1]):
            start = moment - 0.5 * TCLK
            levels[(time >= start) & (time < end)] = state[node]
        vectors[node] = supply * levels * (node != lost)
    return vectors


def test_ten_latch_clock_pulses_and_right_levels_pass():
    stress.check_control(control_trace(10), 1.2, 1.2)


@pytest.mark.parametrize("pulses", [0, 9])
def test_lost_latch_clock_pulses_fail(pulses):
    with pytest.raises(SimulationError, match="control edge was lost"):
        stress.check_control(control_trace(pulses), 1.2, 1.2)


@pytest.mark.parametrize("lost", ["dac_p9", "dac_n4", "eval"])
def test_lost_control_output_fails(lost):
    with pytest.raises(SimulationError, match="control edge was lost"):
        stress.check_control(control_trace(10, lost), 1.2, 1.2)


def test_devices_above_the_supply_are_listed_worst_first():
    time = np.arange(6) * 1e-9
    vectors = {"vdda": np.full(6, 1.0), "time": time,
               "a": np.array([0.0, 1.1, 1.2, 0.5, 1.05, 0.0]),
               "g": np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.3]),
               "c": np.full(6, 0.5)}
    devices = [mos("xsar.xcomp.xm1", "a", "c", "0"), mos("xsar.xm2", "c", "g", "0"), mos("xm3", "c", "c", "0")]
    rows, number = stress.above(devices, vectors, vectors["vdda"], time)
    print(rows)
    assert number == 2
    assert [row[1] for row in rows] == ["xsar.xm2", "xsar.xcomp.xm1"]
    ratio, path, pair, nodes, block, moment, total, stretch = rows[1]
    assert (ratio, pair, nodes, block) == (pytest.approx(1.2), "ds", "a to 0", "xsar.xcomp")
    assert moment == pytest.approx(2e-9)
    # above 1.0 at 1, 2 and 4 ns, each sample weighted by the step to the next
    assert total == pytest.approx(3e-9)
    assert stretch == pytest.approx(2e-9)
    assert rows[0][2] == "gs" and rows[0][4] == "xsar"


def test_the_listing_agrees_with_the_peak():
    time = np.arange(3) * 1e-9
    vectors = {"vdda": np.full(3, 1.2), "time": time, "a": np.array([0.0, 1.2, 0.6]),
               "b": np.array([0.0, -0.3, 0.0]), "g": np.array([0.0, 1.5, 0.0])}
    devices = [mos("x1", "a", "g", "0"), mos("x2", "a", "g", "b")]
    ratio, where, _ = stress.peaks(devices, vectors, vectors["vdda"])
    rows, _ = stress.above(devices, vectors, vectors["vdda"], time)
    assert rows[0][0] == pytest.approx(ratio)
    assert f"{rows[0][1]} {rows[0][2]}" == where
    assert rows[0][4] == "top level"


def test_a_listing_without_its_time_axis_fails():
    vectors = {"vdda": np.full(3, 1.2), "a": np.zeros(3), "g": np.zeros(3)}
    with pytest.raises(SimulationError, match="time axis"):
        stress.above([mos("x1", "a", "g", "0")], vectors, vectors["vdda"], np.zeros(2))


@pytest.mark.parametrize("moves", [
    # Shifts that follow the sign of the trim word and the direction of the ripple edge,
    # as the trim weight moving with vdda gives them
    {(63, 2): 1.06, (63, 6): -1.19, (31, 2): -1.06, (31, 6): 1.06,
     (63, 1): 0.06, (63, 5): -0.06, (31, 1): -0.19, (31, 5): 0.06},
    # Shifts that break that rule: all of one sign, so every prediction is wrong
    {(63, 2): 1.06, (63, 6): 1.19, (31, 2): 1.06, (31, 6): 1.3,
     (63, 1): 0.6, (63, 5): 0.7, (31, 1): 0.9, (31, 5): 0.8},
])
def test_predicted_brackets_find_every_shift(moves, capsys):
    found, shifts = run(RippleConverter(THRESHOLDS, moves), capsys)
    print(found, shifts)
    for key, shift in moves.items():
        assert shifts[key] == pytest.approx(shift, abs=3 / 32)
    assert found["threshold_shift_lsb"] == pytest.approx(max(map(abs, moves.values())), abs=3 / 32)
