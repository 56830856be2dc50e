# Tracking deck on a stand-in for the plates

import re
import shutil
import subprocess

import pytest

from sar10.converter import LSB, ROOT

GROUPS = [*map(str, range(9, -1, -1)), "t"]

# Step cases of the deck, as (step time, final differential input)
CASES = [("83.333n", -1), ("163.333n", -1)]


def case_term(value):
    """A plate error in volts, either the same in every case or given per case."""
    if not isinstance(value, dict):
        return f"{value:.6g}"
    terms = []
    for (edge, final), error in value.items():
        when = "(tstep > 120n)" if edge == "163.333n" else "(tstep < 120n)"
        sign = "(vdiff > 0)" if final > 0 else "(vdiff < 0)"
        terms.append(f"{error:.6g}*{when}*{sign}")
    return "(" + " + ".join(terms) + ")"


def plates(errors):
    """Stand-in fixture: every plate group samples its input exactly, except for the given errors in volts."""
    lines = ["* plates with known sampling errors",
             ".param vdiff=0 vstep=0 tstep=10n",
             "vvinp vinp_source 0 {0.5+vdiff/2}",
             "vvinn vinn_source 0 {0.5-vdiff/2}",
             ".subckt standin_plates inp inn",
             "vtopp topp 0 0.72",
             "vtopn topn 0 0.68"]
    for side, input_node, top in (("p", "inp", "topp"), ("n", "inn", "topn")):
        for group in GROUPS:
            error = case_term(errors.get(f"p{side}{group}", 0.0))
            lines.append(f"bp{side}{group} p{side}{group} 0 v={{v({top})+v({input_node})+{error}}}")
            lines.append(f"rp{side}{group} p{side}{group} 0 1meg")
    lines += [".ends standin_plates", "xsar vinp_source vinn_source standin_plates"]
    return "\n".join(lines) + "\n"


def settle(tmp_path, errors):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "benches" / "tracking.sp", tmp_path / "tracking.sp")
    (tmp_path / "fixture.spice").write_text(plates(errors))
    with open(tmp_path / "tracking.sp", "a") as deck:
        deck.write(".end\n")
    done = subprocess.run(["ngspice", "-b", "tracking.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(done.stdout[-2500:], done.stderr[-1000:])
    assert done.returncode == 0
    assert not re.search(r"(?im)^error|failed", done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout))
    cases = re.findall(r"(?m)^step to (\S+) V at (\S+) leaves (\S+) LSB$", done.stdout)
    assert [(edge, int(final)) for final, edge, _ in cases] == CASES
    figures = {name: float(value) for name, value in figures.items()}
    figures["cases"] = {(edge, int(final)): float(error) for final, edge, error in cases}
    return figures


@pytest.mark.parametrize("plate", ["pp9", "pp4", "pp0", "ppt", "pn8", "pn1", "pnt"])
def test_every_plate_group_is_judged(tmp_path, plate):
    figures = settle(tmp_path, {plate: 0.3 * LSB, "pp5": 0.1 * LSB})
    groups = {name for name in figures if name.startswith("settle") and name != "settle_error_lsb"}
    assert groups == {f"settle{group}" for group in GROUPS}
    assert figures["settle_error_lsb"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("order", [(-0.45, 0.2), (0.2, -0.45)])
def test_largest_magnitude_in_both_orders(tmp_path, order):
    figures = settle(tmp_path, {"pp7": order[0] * LSB, "pn2": order[1] * LSB})
    assert figures["settle_error_lsb"] == pytest.approx(0.45, abs=1e-3)
    assert figures["settle7"] == pytest.approx(abs(order[0]), abs=1e-3)
    assert figures["settle2"] == pytest.approx(abs(order[1]), abs=1e-3)


@pytest.mark.parametrize("worst", CASES)
def test_largest_error_over_the_step_cases(tmp_path, worst):
    # Give the chosen case the largest error and the others smaller, unequal ones
    smaller = iter([0.05, 0.1])
    errors = {case: (0.4 if case == worst else next(smaller)) * LSB for case in CASES}
    figures = settle(tmp_path, {"pn3": errors})
    assert figures["settle_error_lsb"] == pytest.approx(0.4, abs=1e-3)
    for case, error in errors.items():
        assert figures["cases"][case] == pytest.approx(error / LSB, abs=1e-3)


def test_late_step_error_is_not_hidden_by_an_early_one(tmp_path):
    errors = {("83.333n", -1): 0.2 * LSB, ("163.333n", -1): -0.6 * LSB}
    figures = settle(tmp_path, {"pp1": errors, "pn6": 0.1 * LSB})
    assert figures["settle_error_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert figures["cases"][("83.333n", -1)] == pytest.approx(0.2, abs=1e-3)
