# Model parameters from block simulations

import shutil

import pytest

from sar10 import model_blocks
from sar10.converter import ROOT, TCLK, Point, Setup
from sar10.model_blocks import (Arrays, Comparator, ComparatorBench, MeasurementError, Search, arrays_from_values,
                                blocks_commands, decision_clocks, model_parameters, read_time, segment_words,
                                stimulus_lines, stop_time, words_for)
from sar10.runs import figure
from sar10.session import Session, SimulationError, parse_values

CASES = ROOT / "tests" / "cases"
POINT = Point(vdd=1.2, vddd=1.2, temp=27.0)


@pytest.fixture
def ngspice():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def quiet(text):
    pass


def search_with(threshold, search, passes=model_blocks.MAX_PASSES):
    for count in range(passes):
        levels = search.levels()
        search.record(levels, [int(level > threshold) for level in levels])
        if search.done():
            return count + 1
    raise AssertionError("the search did not finish")


@pytest.mark.parametrize("threshold", [0.37e-3, -5.2e-3, 7.9e-3, 23.4e-3, -61.0e-3])
def test_search_brackets_a_known_threshold(threshold):
    search = Search(center=0.0, width=8e-3)
    passes = search_with(threshold, search)
    print(f"threshold {threshold * 1e3:+.3f} mV: {search.low * 1e3:+.4f}..{search.high * 1e3:+.4f} in {passes} passes")
    assert search.low <= threshold < search.high
    assert search.high - search.low <= model_blocks.RESOLUTION
    assert search.threshold == pytest.approx(threshold, abs=model_blocks.RESOLUTION / 2)


def test_search_inside_its_first_bracket_takes_four_passes():
    assert search_with(1.1e-3, Search(center=0.0, width=8e-3)) == 4


def test_contradicting_decisions_stop_the_search():
    search = Search(center=0.0, width=8e-3)
    with pytest.raises(MeasurementError):
        search.record([-8e-3, 0.0, 8e-3], [1, 0, 1])
    search = Search(center=0.0, width=8e-3)
    search.record([-8e-3, 0.0, 8e-3], [0, 1, 1])
    with pytest.raises(MeasurementError):
        search.record(search.levels(), [1, 1, 0])


def test_search_stops_at_its_limit():
    search = Search(center=0.0, width=8e-3)
    with pytest.raises(MeasurementError):
        search_with(0.5, search)


def test_unbracketed_threshold_is_refused():
    with pytest.raises(MeasurementError):
        Search(center=0.0, width=8e-3).threshold


def test_words_of_the_staircase():
    assert segment_words() == [0, 33, 34, 36, 40, 48, 1, 2, 4, 8, 16]
    assert words_for(0) == [0]
    assert words_for(32) == [0]
    assert words_for(5) == [0, 33, 36, 1, 4]
    assert words_for(32 | 18) == [0, 34, 48, 2, 16]


def test_decisions_fall_inside_the_high_clock_phase():
    for clock in decision_clocks(0) + decision_clocks(10):
        start = clock * TCLK
        assert start + TCLK / 2 + 1e-9 < read_time(clock) < start + TCLK
    assert decision_clocks(1) == [4, 5, 6]
    assert stop_time(2) > read_time(6)


def test_trim_pins_follow_the_segments():
    lines = stimulus_lines([0, 33, 1])
    sign = next(line for line in lines if line.startswith("vtrim5 "))
    bit0 = next(line for line in lines if line.startswith("vtrim0 "))
    bit1 = next(line for line in lines if line.startswith("vtrim1 "))
    print(sign, bit0, bit1, sep="\n")

    # Sign high for segment 1 alone, bit 0 high from segment 1 on, bit 1 never
    assert "{vdd*0} " in sign and sign.count("{vdd*1}") == 2
    assert f"{4 * TCLK + 2e-9:.6g} {{vdd*0}} {4 * TCLK + 3e-9:.6g} {{vdd*1}}" in sign
    assert f"{7 * TCLK + 2e-9:.6g} {{vdd*1}} {7 * TCLK + 3e-9:.6g} {{vdd*0}}" in sign
    assert bit0.count("{vdd*1}") == 1
    assert bit1 == "vtrim1 trims1 0 pwl(0 {vdd*0})"


def ideal_comparator_deck(folder, words, offset, weights, slope):
    """A behavioural comparator on the staircase: threshold = offset + trim + slope * (vdda - 1.2)."""
    magnitude = " + ".join(f"{weight:g}*(v(trim{bit}) > 0.6)" for bit, weight in enumerate(weights))
    lines = ["* ideal comparator on the model's staircase", ".param vdd=1.2 vcm=0.65",
             "vvdda vdda 0 {vdd}",
             f"bcmp cmp 0 v = v(vdda) * (v(stair) > ({offset:g} + {slope:g}*(v(vdda) - 1.2)"
             f" + (v(trim5) > 0.6 ? 1 : -1) * ({magnitude})))",
             *stimulus_lines(words), *(f"ctrim{bit} trim{bit} 0 1f" for bit in range(6)), ".end"]
    deck = folder / "ideal_comparator.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


@pytest.mark.parametrize("offset", [0.61e-3, -24.0e-3])
def test_comparator_bench_finds_known_thresholds(tmp_path, ngspice, offset):
    weights = [1.6e-3, 2.6e-3, 4.4e-3, 7.9e-3, 14.1e-3]
    slope = 0.03
    words = segment_words()
    deck = ideal_comparator_deck(tmp_path, words, offset, weights, slope)
    setup = Setup(tmp_path, deck, deck, "tt", POINT)
    with Session(deck, cwd=tmp_path, log=tmp_path / "session.log") as session:
        result = ComparatorBench(session, setup, words, report=print).measure(with_supply=True)
    tolerance = model_blocks.RESOLUTION / 2
    assert result.untrimmed == pytest.approx(offset, abs=tolerance)
    for bit, weight in enumerate(weights):
        assert result.thresholds[32 | 1 << bit] == pytest.approx(offset + weight, abs=tolerance)
        assert result.thresholds[1 << bit] == pytest.approx(offset - weight, abs=tolerance)
        assert result.weight(bit) == pytest.approx(weight, abs=tolerance)
    assert result.supply_step == pytest.approx(-model_blocks.SUPPLY_STEP)
    assert result.supply_slope == pytest.approx(slope, abs=2 * model_blocks.RESOLUTION / model_blocks.SUPPLY_STEP)


def test_blocks_commands_read_known_capacitors(tmp_path, ngspice):
    deck = CASES / "model_blocks_ideal.sp"
    commands, names = blocks_commands(27.0, with_noise=False)
    with Session(deck, cwd=tmp_path, log=tmp_path / "session.log") as session:
        session.start()
        text = session.batch(commands)
    arrays = arrays_from_values(parse_values(text, names))
    print(arrays)
    femto = 1e-15
    assert arrays.bits_p == pytest.approx([2 ** bit * femto for bit in range(10)], rel=1e-6)
    assert arrays.bits_n == pytest.approx([1.1 * 2 ** bit * femto for bit in range(10)], rel=1e-6)
    assert arrays.term_p == pytest.approx(1.0 * femto, rel=1e-6)
    assert arrays.term_n == pytest.approx(1.2 * femto, rel=1e-6)

    # 20 fF between the top plates counts twice on each side under a differential drive
    assert arrays.rest_p == pytest.approx(340 * femto, rel=1e-6)
    assert arrays.rest_n == pytest.approx(350 * femto, rel=1e-6)
    assert arrays.gate_inp == pytest.approx(25 * femto, rel=1e-6)
    assert arrays.gate_inn == pytest.approx(28 * femto, rel=1e-6)
    assert arrays.atten == pytest.approx((340 + 28 + 350 + 25) / 2 * femto, rel=1e-6)
    assert arrays.stand_in_p == pytest.approx(700 * femto, rel=1e-6)
    assert arrays.stand_in_rest_n == pytest.approx(190 * femto, rel=1e-6)
    assert arrays.stand_in_alpha == pytest.approx((700 / (700 + 200 + 25) + 710 / (710 + 190 + 28)) / 2, rel=1e-6)
    assert arrays.vref == pytest.approx(1e6 / (1e6 + 100), rel=1e-9)
    assert arrays.reference_current == pytest.approx(1 / (1e6 + 100), rel=1e-6)
    assert arrays.noise is None


def test_missing_block_values_fail():
    commands, names = blocks_commands(27.0, with_noise=True)
    text = "\n".join(f"{name} = 1e-15" for name in names if name != "c_p3")
    with pytest.raises(SimulationError):
        parse_values(text, names)


@pytest.mark.parametrize("name, value", [("c_p3", -1e-15), ("c_rest_n", 0.0), ("noise_total", 0.0)])
def test_unphysical_block_values_fail(name, value):
    values = {name: 1e-15 for name in blocks_commands(27.0, with_noise=True)[1]}
    values[name] = value
    with pytest.raises(MeasurementError):
        arrays_from_values(values)


def known_arrays(noise=4e-4):
    unit = 3.6e-15
    return Arrays(bits_p=[unit * 2 ** bit for bit in range(10)], bits_n=[unit * 2 ** bit for bit in range(10)],
                  term_p=unit, term_n=unit, rest_p=0.9e-12, rest_n=0.9e-12, gate_inp=0.08e-12, gate_inn=0.08e-12,
                  stand_in_p=4.0e-12, stand_in_n=4.0e-12, stand_in_rest_p=0.76e-12, stand_in_rest_n=0.76e-12,
                  vref=0.9999, reference_current=1e-6, noise=noise)


def test_parameters_are_referred_to_the_converter_input():
    arrays = known_arrays()
    array = 1024 * 3.6e-15
    alpha = array / (array + 0.98e-12)
    stand_in = 4.0 / (4.0 + 0.76 + 0.08)
    ratio = stand_in / alpha
    thresholds = {0: 1e-3, 33: 3e-3, 1: -0.6e-3, 36: 6e-3, 4: -3.6e-3}
    comparator = Comparator(thresholds, supply_step=-0.06, shifted=1.3e-3)
    parameters = model_parameters(arrays, comparator, Point(vdd=1.32, vddd=1.32, temp=85.0))
    values = parameters.values
    print(*parameters.lines(), sep="\n")
    assert parameters.alpha == pytest.approx(alpha, rel=1e-9)
    assert values["VOS_V"] == pytest.approx(1e-3 * ratio, rel=1e-9)
    assert values["TRIM_W0_V"] == pytest.approx(1.8e-3 * ratio, rel=1e-9)
    assert values["TRIM_W2_V"] == pytest.approx(4.8e-3 * ratio, rel=1e-9)
    assert values["SUPPLY_SENS"] == pytest.approx(-0.005 * ratio, rel=1e-9)
    assert values["NOISE_V"] == pytest.approx(4e-4 / alpha, rel=1e-9)
    assert values["ATTEN_F"] == pytest.approx(0.98e-12, rel=1e-9)
    assert values["UNIT_F"] == pytest.approx(3.6e-15, rel=1e-9)
    assert values["BIT_N9_F"] == pytest.approx(512 * 3.6e-15, rel=1e-9)
    assert values["VREF_V"] == 0.9999 and values["TEMP_C"] == 85.0 and values["VDDA_V"] == 1.32
    assert parameters.unmeasured == ["TRIM_W1_V", "TRIM_W3_V", "TRIM_W4_V"]
    assert values["TRIM_W1_V"] == 0.0


def test_logged_parameters_read_back_exactly():
    parameters = model_parameters(known_arrays(), Comparator({0: 1.234567891e-3}), POINT)
    text = "\n".join(parameters.lines())
    for name, value in parameters.values.items():
        if name not in parameters.unmeasured:
            assert figure(text, name) == value, name


def test_unmeasured_noise_and_supply_are_listed():
    parameters = model_parameters(known_arrays(noise=None), Comparator({0: 0.0}), POINT)
    assert "NOISE_V" in parameters.unmeasured and "SUPPLY_SENS" in parameters.unmeasured
    assert any(line.startswith("NOISE_V not measured") for line in parameters.lines())


class StubSession:
    """Decides like a comparator with a 1 mV threshold, after failing the first transients as asked."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.analyses = []

    def run(self, params, temp, analysis, measures, before=()):
        self.analyses.append(analysis)
        if self.failures:
            raise SimulationError(self.failures.pop(0))
        values = {}
        for name in measures:
            segment, index = name.split("_")[1:]
            values[name] = 1.2 * (params[f"level_{segment}_{index}"] > 1e-3)
        return values


def test_nonconverging_transient_is_rerun_at_a_smaller_step():
    lines = []
    session = StubSession(["ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.7e-06"])
    bench = ComparatorBench(session, Setup(None, None, None, "tt", POINT), [0], report=lines.append)
    result = bench.measure(with_supply=False)
    print(*session.analyses, *lines, sep="\n")
    assert session.analyses[0].startswith("tran 5e-10 ") and session.analyses[1].startswith("tran 2.5e-10 ")
    assert session.analyses[2].startswith("tran 5e-10 ")
    assert not any("Timestep" in line for line in lines)
    assert result.untrimmed == pytest.approx(1e-3, abs=model_blocks.RESOLUTION / 2)


def test_other_failures_and_the_last_step_stop_the_bench():
    session = StubSession(["ngspice: Error: no such vector"])
    with pytest.raises(SimulationError):
        ComparatorBench(session, Setup(None, None, None, "tt", POINT), [0], report=quiet).measure(with_supply=False)
    session = StubSession(["Timestep too small"] * 3)
    with pytest.raises(SimulationError):
        ComparatorBench(session, Setup(None, None, None, "tt", POINT), [0], report=quiet).measure(with_supply=False)
    assert len(session.analyses) == 3
