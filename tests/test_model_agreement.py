# Model against transistor codes in the conversions bench

import re

import pytest

from sar10 import conversions
from sar10.converter import Point, Setup
from sar10.trim import TrimResult


def quiet(text):
    pass


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


class CodeConverter:
    """Transistor codes that miss the ideal by the listed errors, after a trim to word 37."""

    def __init__(self, errors):
        self.errors = errors
        self.report = quiet
        self.done = 0

    def trim(self):
        return TrimResult(1, 1, 5)

    def convert(self, word, vdiff, point):
        code = conversions.ideal_code(vdiff) + self.errors[self.done]
        self.done += 1
        return code


@pytest.mark.parametrize("differences", [[0, 1, 0, -2, 1, 0, 0, 1], [1, 0, 0, 2, 0, -1, 1, 0]])
def test_model_error_is_the_largest_difference(tmp_path, monkeypatch, capsys, differences):
    asked = {}

    def model(setup, word, inputs, report):
        asked.update(word=word, inputs=inputs, point=setup.point)
        return [conversions.ideal_code(volts) + difference for volts, difference in zip(inputs, differences)]

    monkeypatch.setattr(conversions, "model_conversions", model)
    setup = Setup(tmp_path, tmp_path / "header", tmp_path / "netlist", "tt", Point(1.2, 1.2, 27.0))
    conversions.measure_with_model(CodeConverter([0, 0, 1, 0, 0, 0, 0, 0]), setup, None)
    found = figures(capsys.readouterr().out)
    print(found)

    # The model takes the transistors' trim word and inputs; the third transistor code is 1 high
    assert asked["word"] == 37
    assert asked["inputs"] == [conversions.input_for_code(code) for code in conversions.read_codes()]
    expected = max(abs(difference - error) for difference, error in zip(differences, [0, 0, 1, 0, 0, 0, 0, 0]))
    assert found == {"dc_error_lsb": 1.0, "model_error_lsb": float(expected)}
    lines = (tmp_path / "dc_codes.csv").read_text().splitlines()
    assert lines[0] == "input_mv,expected,code,model" and len(lines) == 9


@pytest.mark.parametrize("model_codes", [[16, 150, 300], [16, 150, 300, 450, 600, 750, 900, None],
                                         [16, 150, 300, 450, 600, 750, 900, 1024]])
def test_short_or_garbled_model_codes_fail(tmp_path, monkeypatch, model_codes):
    monkeypatch.setattr(conversions, "model_conversions", lambda setup, word, inputs, report: model_codes)
    setup = Setup(tmp_path, tmp_path / "header", tmp_path / "netlist", "tt", Point(1.2, 1.2, 27.0))
    with pytest.raises(conversions.CodeError):
        conversions.measure_with_model(CodeConverter([0] * 8), setup, None)
