# Offset and conversion measurements

from pathlib import Path

import pytest

from sar10 import conversions, offset
from sar10.converter import LSB, TRIM_POINT, Point, Setup, logic_level
from sar10.offset import MeasurementError, find_threshold, trimmed_bracket, untrimmed_bracket
from sar10.session import SimulationError, parse_values
from sar10.trim import TrimError, TrimResult


def quiet(text):
    pass


def comparator(threshold_mv):
    return lambda mv: int(mv > threshold_mv)


# Bisection and bracket widening

@pytest.mark.parametrize("threshold, low, high", [
    (3.37, 3.0, 4.0),
    (-2.61, -3.0, -2.0),
    (0.02, 0.0, 1.0),
    (-0.02, -1.0, 0.0),
])
def test_threshold_inside_the_bracket(threshold, low, high):
    found = find_threshold(comparator(threshold), low, high, report=quiet)
    assert found.low < threshold <= found.high
    assert found.high - found.low <= 0.1
    assert found.mv == pytest.approx(threshold, abs=0.05)


@pytest.mark.parametrize("threshold, low, high", [
    (7.9, 0.0, 1.0),
    (-7.9, 0.0, 1.0),
    (-41.3, -1.0, 0.0),
    (52.2, -1.0, 0.0),
    (-59.9, 2.0, 3.0),
])
def test_threshold_outside_the_bracket(threshold, low, high):
    calls = []

    def decide(mv):
        calls.append(mv)
        return int(mv > threshold)

    found = find_threshold(decide, low, high, report=quiet)
    assert found.mv == pytest.approx(threshold, abs=0.05)
    assert all(-60.0 <= mv <= 60.0 for mv in calls)


def test_widening_doubles_the_bracket():
    calls = []

    def decide(mv):
        calls.append(mv)
        return int(mv > 7.9)

    find_threshold(decide, 0.0, 1.0, report=quiet)
    assert calls[:8] == [0.5, 0.75, 0.875, 0.9375, 1.0, 2.0, 4.0, 8.0]


@pytest.mark.parametrize("threshold", [60.5, -60.5, 75.0])
def test_no_crossing_within_the_limit(threshold):
    with pytest.raises(MeasurementError, match="no crossing"):
        find_threshold(comparator(threshold), 0.0, 1.0, report=quiet)


def test_falling_decision_is_refused():
    with pytest.raises(MeasurementError, match="falls|no crossing"):
        find_threshold(lambda mv: int(mv < 0.3), 0.0, 1.0, report=quiet)
    with pytest.raises(MeasurementError, match="falls|no crossing"):
        find_threshold(lambda mv: int(mv < 0.3), -1.0, 0.0, report=quiet)


@pytest.mark.parametrize("answer", [None, 0.5, "1", 3])
def test_garbled_decision_raises(answer):
    with pytest.raises(TrimError):
        find_threshold(lambda mv: answer, 0.0, 1.0, report=quiet)


def test_brackets_from_the_trim_result():
    # Offset +3.4 mV with 1 mV steps keeps magnitude 3, sign 0
    assert untrimmed_bracket(TrimResult(0, 0, 3), step=1.0) == (3.0, 4.0)
    assert trimmed_bracket(TrimResult(0, 0, 3), step=1.0) == (0.0, 1.0)
    # Offset -3.4 mV keeps magnitude 3, sign 1
    assert untrimmed_bracket(TrimResult(1, 1, 3), step=1.0) == (-4.0, -3.0)
    assert trimmed_bracket(TrimResult(1, 1, 3), step=1.0) == (-1.0, 0.0)
    # The guessed step scales both
    assert untrimmed_bracket(TrimResult(0, 0, 3)) == pytest.approx((3 * offset.STEP_GUESS_MV, 4 * offset.STEP_GUESS_MV))
    assert offset.held_bracket(-0.6) == pytest.approx((-0.6 - offset.HELD_HALF_WIDTH_MV, -0.6 + offset.HELD_HALF_WIDTH_MV))


# Offset measurement against a converter with known thresholds

class ThresholdConverter:
    """First decisions of a converter whose threshold depends on the supply and temperature point."""

    def __init__(self, untrimmed_mv, step_mv, drift_mv, shift_after=None):
        self.untrimmed_mv = untrimmed_mv
        self.step_mv = step_mv
        self.drift_mv = drift_mv
        self.shift_after = shift_after
        self.calls = 0
        self.report = quiet

    def threshold(self, word, point):
        sign = 1 if word & 32 else -1
        moved = self.untrimmed_mv + sign * (word & 31) * self.step_mv
        return moved + (self.drift_mv.get(point, 0.0) if word else 0.0)

    def first_decision(self, word, vdiff, point):
        self.calls += 1
        shift = 0.2 if self.shift_after and self.calls > self.shift_after else 0.0
        return int(vdiff * 1e3 > self.threshold(word, point) + shift)

    def trim(self):
        from sar10.trim import trim
        return trim(lambda word: self.first_decision(word, 0.0, TRIM_POINT), report=quiet)


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def drifts(values):
    """Drift of the trimmed threshold at the four crossings; none at the trim point, where the trim ran."""
    return dict(zip(offset.HELD_POINTS, [0.0, *values]))


def test_held_points_are_the_trim_point_and_the_crossings():
    assert offset.HELD_POINTS[0] == TRIM_POINT
    crossings = {(point.vdd, point.temp) for point in offset.HELD_POINTS[1:]}
    assert crossings == {(1.08, -40.0), (1.08, 85.0), (1.32, -40.0), (1.32, 85.0)}
    assert all(point.vddd == point.vdd for point in offset.HELD_POINTS)


@pytest.mark.parametrize("order", [[0.1, -1.9, 0.9, 0.4], [0.4, 0.9, -1.9, 0.1]])
def test_offset_picks_the_largest_magnitude(order, capsys):
    # Offset -5.45 mV with 1.1 mV steps: magnitude 4 leaves -1.05 mV, and each
    # point adds its drift, so the worst is -1.05 - 1.9 = -2.95 mV
    converter = ThresholdConverter(-5.45, 1.1, drifts(order))
    offset.measure(converter, None, None)
    found = figures(capsys.readouterr().out)
    assert set(found) == {"offset_before_mv", "offset_after_mv", "span_estimate_mv"}
    assert found["offset_before_mv"] == pytest.approx(-5.45, abs=0.05)
    assert found["offset_after_mv"] == pytest.approx(2.95, abs=0.05)
    assert found["span_estimate_mv"] == pytest.approx(offset.span_estimate(4.4, 4), rel=0.03)


@pytest.mark.parametrize("order", [[0.3, 0.5, 0.2, 0.6], [0.6, 0.2, 0.5, 0.3]])
def test_offset_worst_at_the_trim_point(order, capsys):
    # -1.05 mV is left at the trim point, and every crossing drifts towards zero
    converter = ThresholdConverter(-5.45, 1.1, drifts(order))
    offset.measure(converter, None, None)
    assert figures(capsys.readouterr().out)["offset_after_mv"] == pytest.approx(1.05, abs=0.05)


def test_offset_positive_untrimmed(capsys):
    converter = ThresholdConverter(8.2, 0.8, drifts([0.3, -0.2, 2.4, 0.5]))
    offset.measure(converter, None, None)
    found = figures(capsys.readouterr().out)
    # 8.2 mV keeps ten 0.8 mV steps and leaves 0.2 mV; 0.2 + 2.4 is the worst
    assert found["offset_before_mv"] == pytest.approx(8.2, abs=0.05)
    assert found["offset_after_mv"] == pytest.approx(2.6, abs=0.05)


def array_shift(magnitude, overdrive_mv):
    return overdrive_mv * offset.latch_shift(offset.imbalance(magnitude))


@pytest.mark.parametrize("magnitude", [1, 5, 16, 22, 31])
def test_span_estimate_follows_the_array(magnitude):
    # A sample whose shifts follow the array gives its own span back from any magnitude
    for overdrive in (90.0, 110.0):
        span = offset.span_estimate(-array_shift(magnitude, overdrive), magnitude)
        print(f"magnitude {magnitude}, overdrive {overdrive} mV: span estimate {span:.3f} mV")
        assert span == pytest.approx(array_shift(31, overdrive), rel=1e-9)


def test_span_estimate_below_linear_scaling():
    # Each group's wiring and the latch's compression make the low codes weigh more
    for magnitude in range(1, 31):
        assert offset.span_estimate(1.0, magnitude) < 31 / magnitude


def test_no_span_estimate_at_magnitude_zero(capsys):
    assert offset.span_estimate(0.3, 0) is None
    converter = ThresholdConverter(0.4, 1.1, drifts([0.1, 0.1, 0.1, 0.1]))
    offset.measure(converter, None, None)
    assert "span_estimate_mv" not in figures(capsys.readouterr().out)


def test_changed_draws_stop_the_offset_bench(capsys):
    # Count the decisions of an intact session, then move the threshold for the last one alone
    intact = ThresholdConverter(-5.45, 1.1, drifts([0.1, -1.9, 0.9, 0.4]))
    offset.measure(intact, None, None)
    capsys.readouterr()
    converter = ThresholdConverter(-5.45, 1.1, drifts([0.1, -1.9, 0.9, 0.4]), shift_after=intact.calls - 1)
    with pytest.raises(MeasurementError, match="changed"):
        offset.measure(converter, None, None)
    assert "offset_after_mv" not in capsys.readouterr().out


# Conversions

def test_code_centres():
    assert conversions.input_for_code(512) == pytest.approx(LSB / 2)
    assert conversions.input_for_code(16) == pytest.approx(-495.5 * LSB)
    assert conversions.input_for_code(1008) == pytest.approx(496.5 * LSB)
    for code in (0, 16, 511, 512, 1008, 1023):
        assert conversions.ideal_code(conversions.input_for_code(code)) == code
    assert conversions.ideal_code(1.5) == 1023
    assert conversions.ideal_code(-1.5) == 0


def test_code_errors_in_both_orders():
    assert conversions.code_errors([17, 150, 298], [16, 150, 300]) == [1, 0, -2]
    assert conversions.code_errors([298, 150, 17], [300, 150, 16]) == [-2, 0, 1]


@pytest.mark.parametrize("codes", [[16, 150], [16, 150, None], [16, 150, 1024], [16, 150, 2.0]])
def test_missing_or_garbled_code_raises(codes):
    with pytest.raises(conversions.CodeError):
        conversions.code_errors(codes, [16, 150, 300])


def test_listed_codes():
    assert conversions.read_codes() == [16, 150, 300, 453, 601, 754, 899, 1007]


@pytest.mark.parametrize("text", ["16\n15O\n", "16\n1024\n", "# nothing\n"])
def test_garbled_code_list_raises(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(conversions.CodeError):
        conversions.read_codes(path)


class CodeConverter:
    def __init__(self, errors):
        self.errors = errors
        self.report = quiet
        self.done = 0

    def trim(self):
        return TrimResult(0, 0, 2)

    def convert(self, word, vdiff, point):
        code = conversions.ideal_code(vdiff) + self.errors[self.done]
        self.done += 1
        return code


@pytest.mark.parametrize("errors", [[0, 1, 0, -2, 1, 0, 0, 1], [1, 0, 0, 1, 0, -2, 1, 0]])
def test_conversions_pick_the_largest_error(tmp_path, errors, capsys):
    setup = Setup(tmp_path, tmp_path / "header", tmp_path / "netlist", "tt", Point(1.2, 1.2, 27.0))
    conversions.measure(CodeConverter(errors), setup, None)
    out = capsys.readouterr().out
    assert figures(out) == {"dc_error_lsb": 2.0}
    assert (tmp_path / "dc_codes.csv").read_text().count("\n") == 9


# Reading values back

def test_levels():
    assert logic_level(0.01, 1.2, "cmp") == 0
    assert logic_level(1.19, 1.2, "cmp") == 1
    assert logic_level(1.07, 1.08, "code3") == 1
    for volts in (0.6, 0.3, 0.9, 1.5, -0.5):
        with pytest.raises(SimulationError):
            logic_level(volts, 1.2, "cmp")


def test_values_from_a_transcript():
    text = "ngspice 7 -> decision            =  1.199990e+00\nngspice 8 -> decision = 1.19999e+00\n"
    assert parse_values(text, ["decision"]) == {"decision": pytest.approx(1.19999)}


@pytest.mark.parametrize("text", [
    "",
    "decision = \n",
    "decision = 1.2e+0#0\n",
    "decision = nan\n",
    "decisions = 1.2\n",
])
def test_missing_or_garbled_value_raises(text):
    with pytest.raises(SimulationError):
        parse_values(text, ["decision"])
