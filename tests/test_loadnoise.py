"""Load units of the preamplifier found by their nets, in the schematic and extracted."""

import pytest

from sar10 import loadnoise, netlist

CASES = "tests/cases/loadnoise"


def strings(path):
    resistors = netlist.resistors_of([path], "comparator", "xdut")
    return [[unit.path for unit in loadnoise.load_string(resistors, "xdut.rail", f"xdut.{end}")] for end in ("outp", "outn")]


def test_schematic_strings():
    assert strings(f"{CASES}/schematic.spice") == [["xdut.xpreamp.xrlb1", "xdut.xpreamp.xrlb2", "xdut.xpreamp.xrlb3"],
                                                    ["xdut.xpreamp.xrla1", "xdut.xpreamp.xrla2", "xdut.xpreamp.xrla3"]]


def test_extracted_strings():
    assert strings(f"{CASES}/extracted.spice") == [["xdut.x5", "xdut.x6", "xdut.x4"], ["xdut.x2", "xdut.x3", "xdut.x7"]]


def test_broken_string_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(open(f"{CASES}/extracted.spice").read().replace("X3 net_1 net_3", "X3 net_1 net_8"))
    resistors = netlist.resistors_of([path], "comparator", "xdut")
    with pytest.raises(netlist.NetlistError):
        loadnoise.load_string(resistors, "xdut.rail", "xdut.outn")


def test_missing_terms_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(loadnoise, "UNITS_PER_SIDE", 3)
    terms = tmp_path / "terms.txt"
    terms.write_text("inoise_total_n.xdut.x2.nr1 = 1e-5\ninoise_total_n.xdut.x3.nr1 = 1e-5\n")
    assert loadnoise.main([f"{CASES}/extracted.spice", str(terms)]) == 1
    assert "missing" in capsys.readouterr().out


def test_load_noise_sums_in_quadrature(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(loadnoise, "UNITS_PER_SIDE", 3)
    terms = tmp_path / "terms.txt"
    terms.write_text("".join(f"inoise_total_n.xdut.x{n}.nr1 = 1e-5\n" for n in (2, 3, 4, 5, 6, 7))
                     + "inoise_total_n.xdut.x9.nr1 = 1e-3\n")
    assert loadnoise.main([f"{CASES}/extracted.spice", str(terms)]) == 0
    assert capsys.readouterr().out.strip() == f"load_noise_mv = {1000 * (6 * 1e-10) ** 0.5:.4f}"
