# Bit weights under capacitor mismatch

import shutil

import pytest

from sar10 import model
from sar10.converter import ROOT, Point, Setup, SetupError
from sar10.model_blocks import (MeasurementError, Parameters, Weights, check_mismatch, measure_weights,
                                mismatch_header)

KIT = ROOT / "tests" / "cases" / "nokit"
POINT = Point(vdd=1.2, vddd=1.2, temp=27.0)
UNIT = 3.6e-15
HEADER = """* tt
.lib /pdk/nokit/models/cornerMOSlv.lib mos_tt
.lib /pdk/nokit/models/cornerCAP.lib {section}
.lib /pdk/nokit/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=3e-4
.temp 27
.param vdd=1.2
"""


@pytest.fixture
def ngspice():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def quiet(text):
    pass


def binary(seed, side_p=None, side_n=None):
    """Weights of exact units, with the listed {bit: units} changes on either side."""
    bits_p = [UNIT * 2 ** bit for bit in range(10)]
    bits_n = list(bits_p)
    for bits, changes in ((bits_p, side_p or {}), (bits_n, side_n or {})):
        for bit, units in changes.items():
            bits[bit] = UNIT * units
    return Weights(seed, tuple(bits_p), tuple(bits_n), UNIT, UNIT)


def kit_setup(folder, section, temp=27.0):
    header = folder / "header.spice"
    header.write_text(f"* nokit\n.lib {KIT / 'cornerCAP.lib'} {section}\n.option seed=1\n.temp {temp:g}\n"
                      ".param vdd=1.2 vref=1.0\n")
    return Setup(folder / "run", header, KIT / "cells.spice", "tt", Point(1.2, 1.2, temp))


# Header of the mismatch runs

@pytest.mark.parametrize("section", ["cap_typ", "cap_wcs", "cap_bcs"])
def test_header_takes_the_mismatch_twin_and_the_seed(section):
    text = HEADER.format(section=section)
    found = mismatch_header(text, 4)
    print(found)
    changed = [(old, new) for old, new in zip(text.splitlines(), found.splitlines()) if old != new]
    assert changed == [(f".lib /pdk/nokit/models/cornerCAP.lib {section}",
                        f".lib /pdk/nokit/models/cornerCAP.lib {section}_mismatch"),
                       (".option seed=1 method=gear reltol=3e-4", ".option seed=4 method=gear reltol=3e-4")]
    assert len(found.splitlines()) == len(text.splitlines())


def test_header_already_on_mismatch_keeps_its_section():
    found = mismatch_header(HEADER.format(section="cap_typ_mismatch"), 2)
    assert "cornerCAP.lib cap_typ_mismatch\n" in found and "_mismatch_mismatch" not in found
    assert ".option seed=2 " in found


def test_header_without_a_seed_gets_one():
    text = HEADER.format(section="cap_typ").replace("seed=1 ", "")
    found = mismatch_header(text, 5)
    assert found.startswith(text.rstrip("\n").replace("cap_typ", "cap_typ_mismatch"))
    assert found.endswith("\n.option seed=5\n")


@pytest.mark.parametrize("section", [None, "cap_typ_stat", "twice"])
def test_header_without_one_known_capacitor_section_fails(section):
    text = HEADER.format(section="cap_typ")
    if section is None:
        text = "\n".join(line for line in text.splitlines() if "cornerCAP" not in line)
    elif section == "twice":
        text += ".lib /pdk/nokit/models/cornerCAP.lib cap_wcs\n"
    else:
        text = text.replace("cap_typ", section)
    with pytest.raises(SetupError, match="cornerCAP"):
        mismatch_header(text, 1)


# Nominal weights are refused

def test_deviation_is_the_largest_departure_from_binary():
    weights = binary(1, side_p={0: 1.02, 9: 511.0})
    # Bit 0 departs most: 1.02 units against a share of 1023.02 / 1024 units
    assert weights.deviation("p") == pytest.approx(1.02 * 1024 / 1023.02 - 1, rel=1e-9)
    assert weights.deviation("n") == pytest.approx(0.0, abs=1e-15)
    swapped = Weights(1, weights.bits_n, weights.bits_p, UNIT, UNIT)
    assert swapped.deviation("n") == weights.deviation("p") and swapped.deviation("p") == weights.deviation("n")


def test_nominal_weights_stop_the_bench():
    with pytest.raises(MeasurementError, match="seed 1: every P bit .* nominal weights"):
        check_mismatch([binary(1), binary(2, {3: 8.1}, {3: 8.1})])


@pytest.mark.parametrize("nominal", ["p", "n"])
def test_one_nominal_side_stops_the_bench(nominal):
    changes = {0: 1.01, 9: 512.3}
    weights = binary(3, side_p=None if nominal == "p" else changes, side_n=changes if nominal == "p" else None)
    with pytest.raises(MeasurementError, match=f"seed 3: every {nominal.upper()} bit"):
        check_mismatch([binary(1, {2: 4.05}, {2: 3.96}), weights])


def test_two_seeds_with_the_same_draws_stop_the_bench():
    first = binary(1, {5: 32.2}, {0: 0.99})
    again = Weights(2, first.bits_p, first.bits_n, first.term_p, first.term_n)
    with pytest.raises(MeasurementError, match="seeds 1 and 2 gave the same weights"):
        check_mismatch([first, binary(3, {1: 2.01}, {1: 1.98}), again])


def test_drawn_weights_pass():
    check_mismatch([binary(1, {0: 1.01}, {9: 511.8}), binary(2, {4: 15.9}, {0: 1.003})])


def test_weights_log_and_values():
    weights = binary(4, {9: 512.5})
    values = weights.values()
    assert values["BIT_P9_F"] == UNIT * 512.5 and values["BIT_N9_F"] == UNIT * 512
    assert values["UNIT_F"] == pytest.approx(UNIT * (2048.5 / 2048), rel=1e-12)
    lines = weights.lines()
    assert lines[9] == f"seed 4: BIT_P9_F = {UNIT * 512.5!r}"
    assert len(lines) == 23 and all(line.startswith("seed 4: ") for line in lines)


# Weights measured through ngspice on a made-up kit

def test_measured_weights_follow_the_seed(tmp_path, ngspice):
    setup = kit_setup(tmp_path, "cap_typ")
    lines = []
    first = measure_weights(setup, seeds=(1, 2), report=lines.append)
    again = measure_weights(setup, seeds=(1,), report=quiet)
    print(*lines, sep="\n")
    assert first[0] == again[0] and first[0] != first[1]
    for item in first:
        assert sum(item.bits_p) + item.term_p == pytest.approx(1024 * UNIT, rel=0.01)
        assert item.bits_p[9] == pytest.approx(512 * UNIT, rel=0.01)
        assert item.bits_n[0] == pytest.approx(UNIT, rel=0.05)
        assert 1e-4 < item.deviation("p") < 0.1 and 1e-4 < item.deviation("n") < 0.1
    header = (setup.folder / "model_weights_header_2.spice").read_text()
    assert "cornerCAP.lib cap_typ_mismatch\n" in header and ".option seed=2\n" in header


def test_measured_nominal_weights_stop_the_bench(tmp_path, ngspice):
    with pytest.raises(MeasurementError, match="nominal weights"):
        measure_weights(kit_setup(tmp_path, "cap_bcs"), seeds=(1, 2), report=quiet)


def test_model_bench_stops_on_nominal_weights(tmp_path, monkeypatch, capsys, ngspice):
    setup = kit_setup(tmp_path, "cap_bcs")
    environment = {"SIGNOFF_DIR": str(setup.folder), "SIGNOFF_HEADER": str(setup.header),
                   "SIGNOFF_NETLIST": str(setup.netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    nominal = {name: 1.0 for name in ("VREF_V", "VCM_V", "TEMP_C", "VDDA_V")}
    monkeypatch.setattr(model, "measure_parameters", lambda setup, report: Parameters(nominal, [], 0.78, 0.78))
    monkeypatch.setattr(model, "model_records", lambda *args: pytest.fail("the model ran on nominal weights"))
    assert model.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "model: stopped: seed 1: every P bit" in error and "nominal weights" in error


# Worst seed

FIGURES = {1: {"sndr_db": 60.2, "enob": 9.71, "inl_lsb": 0.31, "dnl_lsb": 0.22},
           2: {"sndr_db": 59.4, "enob": 9.57, "inl_lsb": 0.12, "dnl_lsb": 0.35},
           3: {"sndr_db": 61.0, "enob": 9.84, "inl_lsb": 0.25, "dnl_lsb": 0.30}}


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1], [2, 3, 1]])
def test_worst_seed_of_each_figure(order):
    found = model.worst({seed: FIGURES[seed] for seed in order})
    assert found == {"sndr_db": (2, 59.4), "enob": (2, 9.57), "inl_lsb": (1, 0.31), "dnl_lsb": (2, 0.35)}


def test_worst_seed_tie_goes_to_the_first():
    same = {"sndr_db": 60.0, "enob": 9.67, "inl_lsb": 0.2, "dnl_lsb": 0.2}
    assert model.worst({4: same, 2: dict(same)})["dnl_lsb"] == (4, 0.2)


def test_worst_of_no_seed_fails():
    with pytest.raises(ValueError):
        model.worst({})


# The agreement path stays nominal

def test_model_conversions_use_the_nominal_weights(tmp_path, monkeypatch):
    values = {name: float(index) for index, name in enumerate(model.WEIGHT_NAMES, 1)}
    asked = {}

    class Run:
        def __init__(self, folder, name, values, noise):
            asked.update(values=values, noise=noise)

        def convert(self, inputs, supplies, word):
            return [512] * len(inputs)

    def parameters(setup, words, with_noise, with_supply, report):
        asked.update(header=setup.header)
        return Parameters(dict(values), [], 0.78, 0.78)

    monkeypatch.setattr(model, "measure_parameters", parameters)
    monkeypatch.setattr(model, "measure_weights", lambda *args, **kwargs: pytest.fail("mismatch in the agreement"))
    monkeypatch.setattr(model, "ModelRun", Run)
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", "tt", POINT)
    assert model.model_conversions(setup, 37, [0.0, 0.1], report=quiet) == [512, 512]
    assert asked == {"values": values, "noise": False, "header": tmp_path / "header.spice"}
