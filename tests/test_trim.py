# Production trim procedure

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from sar10.converter import Converter
from sar10.session import Session, SimulationError
from sar10.trim import TrimError, trim

CASES = Path(__file__).resolve().parent / "cases"
FAKE = [sys.executable, "-u", str(CASES / "fake_ngspice.py")]


class ComparatorStub:
    """First decision at zero input for a comparator with a known offset.

    offset_mv is the input-referred threshold: the decision is 1 where the
    input lies above it. The sign bit moves it up by step_mv per magnitude
    step, the cleared sign bit down.
    """

    def __init__(self, offset_mv, step_mv, noise_mv=0.0, seed=None):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.noise_mv = noise_mv
        self.rng = np.random.default_rng(seed)
        self.calls = 0

    def threshold(self, word):
        sign = 1 if word & 32 else -1
        return self.offset_mv + sign * (word & 31) * self.step_mv

    def __call__(self, word):
        self.calls += 1
        noise = self.rng.normal(0.0, self.noise_mv) if self.noise_mv else 0.0
        return int(noise > self.threshold(word))


def quiet(text):
    pass


# Known answers, worked by hand: sign = untrimmed decision (1 for a negative
# offset), magnitude = the largest m whose threshold keeps the offset's sign
CASES_BY_HAND = [
    # offset, step, word, residual
    (6.3, 1.0, 6, 0.3),
    (-6.3, 1.0, 38, -0.3),
    (0.4, 1.0, 0, 0.4),
    (-0.4, 1.0, 32, -0.4),
    (23.6, 1.1, 21, 0.5),
    (-17.3, 0.95, 50, -0.2),
    (30.5, 1.0, 30, 0.5),
]


@pytest.mark.parametrize("offset, step, word, residual", CASES_BY_HAND)
def test_known_offsets(offset, step, word, residual):
    print(f"offset {offset} mV, step {step} mV: expecting word {word}")
    stub = ComparatorStub(offset, step)
    result = trim(stub, report=quiet)
    assert result.word == word
    assert not result.out_of_range
    assert stub.threshold(result.word) == pytest.approx(residual, abs=1e-9)
    assert stub.calls == 6


@pytest.mark.parametrize("offset, word, residual", [(10.39, 7, 1.29), (-10.39, 39, -1.29)])
def test_offset_just_below_a_step_boundary(offset, word, residual):
    # 10.39 mV lies 0.01 mV short of eight 1.3 mV steps, so seven are kept and
    # almost a whole step remains
    stub = ComparatorStub(offset, 1.3)
    result = trim(stub, report=quiet)
    assert result.word == word
    assert result.magnitude == 7
    assert stub.threshold(result.word) == pytest.approx(residual, abs=1e-9)


class ArrayStub(ComparatorStub):
    """A comparator whose trim shifts follow a drawn capacitor array rather than equal steps.

    Each magnitude bit switches its group of units plus a fixed wiring load onto one latch
    node, and the threshold moves by Vov * x / (2 + x) for a capacitive imbalance x, scaled
    here so that magnitude 1 moves it by first_step_mv.
    """

    def __init__(self, offset_mv, groups, wiring, first_step_mv, imbalance_per_unit=0.012):
        super().__init__(offset_mv, first_step_mv)
        loads = [imbalance_per_unit * (units + wiring) for units in groups]
        imbalance = [sum(load for bit, load in enumerate(loads) if m >> bit & 1) for m in range(32)]
        scale = first_step_mv / (imbalance[1] / (2 + imbalance[1]))
        self.shifts = [scale * x / (2 + x) for x in imbalance]

    def threshold(self, word):
        sign = 1 if word & 32 else -1
        return self.offset_mv + sign * self.shifts[word & 31]


def largest_jump(shifts):
    """The magnitude below the largest difference between adjacent codes, and that difference."""
    jumps = [high - low for low, high in zip(shifts, shifts[1:])]
    below = max(range(len(jumps)), key=jumps.__getitem__)
    return below, jumps[below]


# Binary groups with a quarter unit of wiring each, as drawn, and the 21-unit top group that
# review case Y2 turned down, with 0.8 of a unit of wiring
ARRAYS = {"binary": ([1, 2, 4, 8, 16], 0.25), "msb21": ([1, 2, 4, 8, 21], 0.8)}


@pytest.mark.parametrize("array", ARRAYS)
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_inside_the_largest_jump(array, sign):
    # Place the offset in the middle of the largest jump: the search keeps the code below it
    groups, wiring = ARRAYS[array]
    shifts = ArrayStub(0.0, groups, wiring, 1.2).shifts
    below, jump = largest_jump(shifts)
    offset = sign * (shifts[below] + shifts[below + 1]) / 2
    print(f"{array}: largest jump {jump:.3f} mV above magnitude {below}, offset {offset:+.3f} mV")
    stub = ArrayStub(offset, groups, wiring, 1.2)
    result = trim(stub, report=quiet)
    assert result.magnitude == below
    assert result.sign == (sign < 0)
    assert stub.threshold(result.word) == pytest.approx(sign * jump / 2, abs=1e-9)


def test_drawn_array_has_no_jump_above_its_first_step():
    shifts = ArrayStub(0.0, *ARRAYS["binary"], 1.2).shifts
    below, jump = largest_jump(shifts)
    print(f"binary: first step {shifts[1]:.3f} mV, largest jump {jump:.3f} mV above magnitude {below}")
    assert jump <= shifts[1] + 1e-9


def test_wide_top_group_leaves_more_than_a_step():
    # An offset just short of magnitude 16 keeps 15 and is left with almost the whole jump
    shifts = ArrayStub(0.0, *ARRAYS["msb21"], 1.2).shifts
    below, jump = largest_jump(shifts)
    assert below == 15
    offset = shifts[16] - 0.01
    stub = ArrayStub(offset, *ARRAYS["msb21"], 1.2)
    result = trim(stub, report=quiet)
    residual = stub.threshold(result.word)
    print(f"msb21: jump {jump:.3f} mV at magnitude 16, residual {residual:.3f} mV")
    assert result.magnitude == 15
    assert residual > shifts[1]


def test_noisy_comparator_needs_a_majority():
    # Check that the stub flips near the threshold at all
    stub = ComparatorStub(-4.6, 1.0, noise_mv=0.3, seed=11)
    near = [stub(37) for _ in range(200)]
    assert 0 < sum(near) < 200

    # Trim with seven votes a step
    stub = ComparatorStub(-4.6, 1.0, noise_mv=0.3, seed=11)
    result = trim(stub, votes=7, report=quiet)
    assert result.word == 36
    assert stub.calls == 6 * 7


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_noisy_comparator_over_seeds(seed):
    stub = ComparatorStub(12.3, 0.9, noise_mv=0.25, seed=seed)
    assert trim(stub, votes=7, report=quiet).word == 13


@pytest.mark.parametrize("offset, word", [(40.0, 31), (-40.0, 63)])
def test_offset_beyond_the_range(offset, word, capsys):
    result = trim(ComparatorStub(offset, 1.0))
    assert result.word == word
    assert result.out_of_range
    assert "out of range" in capsys.readouterr().out


def test_even_votes_are_refused():
    with pytest.raises(ValueError):
        trim(ComparatorStub(1.0, 1.0), votes=4, report=quiet)


@pytest.mark.parametrize("answer", [2, -1, None, "1", 0.5, float("nan"), True])
def test_unreadable_decision_stops(answer):
    with pytest.raises(TrimError):
        trim(lambda word: answer, report=quiet)


# ngspice side, through a stand-in process that answers as ngspice does

def fake_converter(tmp_path, fault="", deck=None):
    if deck is None:
        deck = tmp_path / "converter.sp"
        deck.write_text("* stand-in deck\n.end\n")
    env = dict(os.environ, FAKE_NGSPICE=fault)
    session = Session(deck, cwd=tmp_path, env=env, command=FAKE, run_seconds=20, log=tmp_path / "session.log")
    return session, Converter(session, report=quiet)


def test_trim_through_the_session(tmp_path):
    # 3.7 mV less 0.8 mV a step keeps four steps with the sign bit clear
    session, converter = fake_converter(tmp_path)
    with session:
        assert converter.trim().word == 4
    assert session.runs == 6


@pytest.mark.parametrize("fault", ["garbled", "missing", "blank", "midlevel", "exit"])
def test_bad_output_stops_the_trim(tmp_path, fault):
    session, converter = fake_converter(tmp_path, fault)
    with session, pytest.raises(SimulationError):
        converter.trim()


@pytest.mark.parametrize("fault", ["timestep", "lost_edge"])
def test_failed_run_is_rerun_once(tmp_path, fault):
    # a timestep too small, or a control edge lost, at the first step only
    session, converter = fake_converter(tmp_path, fault)
    with session:
        assert converter.trim().word == 4
    assert session.runs == 12


@pytest.mark.parametrize("fault, message", [("timestep_always", "Timestep too small"),
                                            ("lost_edge_always", "control edge was lost")])
def test_repeated_failure_stops_the_trim(tmp_path, fault, message):
    session, converter = fake_converter(tmp_path, fault)
    with session, pytest.raises(SimulationError, match=message):
        converter.trim()


def test_missing_deck_stops_the_trim(tmp_path):
    session, converter = fake_converter(tmp_path, deck=tmp_path / "nothing.sp")
    with session, pytest.raises(SimulationError):
        converter.trim()


def test_silent_simulator_times_out(tmp_path):
    session, converter = fake_converter(tmp_path, "silent")
    session.run_seconds = 2
    with session, pytest.raises(SimulationError, match="no marker"):
        converter.trim()
