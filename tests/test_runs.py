# Tables from the logs of signoff sim runs

import tomllib

import pytest

from sar10 import runs
from sar10.conversions import input_for_code, read_codes
from sar10.converter import ROOT
from sar10.offset import HELD_POINTS

CODES = read_codes()


def conversions_log(errors):
    lines = ["conversions: corner tt, vdd 1.2 V, vddd 1.2 V, 27 C, work folder x", "trim code 37 (sign 1, magnitude 5)"]
    for code, error in zip(CODES, errors):
        lines.append(f"input {input_for_code(code) * 1e3:+9.3f} mV expects code {code:4d} and gives "
                     f"{code + error:4d}, error {error:+d} LSB")
    lines.append(f"dc_error_lsb = {max(map(abs, errors))}")
    return "\n".join(lines) + "\n"


def write_run(out, bench, point, text):
    folder = out / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.mark.parametrize("errors", [[0, 1, 0, -2, 1, 0, 0, 1], [1, 0, 0, 1, 0, -2, 1, 0]])
def test_conversions_table(tmp_path, errors, capsys):
    write_run(tmp_path, "conversions", "tt", conversions_log(errors))
    runs.report_conversions(tmp_path, "tt")
    out = capsys.readouterr().out
    print(out)
    rows = [line.split() for line in out.splitlines() if line.strip().startswith(("+", "-"))]
    assert [int(row[2]) - int(row[1]) for row in rows] == errors
    assert [int(row[3]) for row in rows] == errors
    assert [float(row[0]) for row in rows] == pytest.approx([input_for_code(code) * 1e3 for code in CODES], abs=1e-3)
    assert "dc_error_lsb = 2" in out
    assert "trim code 37" in out


def test_conversions_of_every_point_are_shown(tmp_path, capsys):
    write_run(tmp_path, "conversions", "tt", conversions_log([0] * 8))
    write_run(tmp_path, "conversions", "tt_vdd_1.08_vddd_1.08", conversions_log([4] + [0] * 7))
    runs.report_conversions(tmp_path, "tt")
    out = capsys.readouterr().out
    assert "conversions, tt (" in out and "conversions, tt_vdd_1.08_vddd_1.08 (" in out
    assert "dc_error_lsb = 4" in out


@pytest.mark.parametrize("damage", ["no folder", "other corner", "no log", "one short", "no figure", "wrong figure",
                                    "garbled code", "inconsistent error"])
def test_missing_or_garbled_conversions_fail(tmp_path, damage):
    text = conversions_log([0, 1, 0, -2, 1, 0, 0, 1])
    if damage == "one short":
        text = "\n".join(line for line in text.splitlines() if "code 1007" not in line)
    elif damage == "no figure":
        text = text.replace("dc_error_lsb = 2", "")
    elif damage == "wrong figure":
        text = text.replace("dc_error_lsb = 2", "dc_error_lsb = 1")
    elif damage == "garbled code":
        text = text.replace("gives  300", "gives  3O0")
    elif damage == "inconsistent error":
        text = text.replace("gives  451, error -2", "gives  451, error +2")
    if damage != "no folder":
        write_run(tmp_path, "conversions", "ss_cold" if damage == "other corner" else "tt", text)
    if damage == "no log":
        (tmp_path / "spec" / "conversions" / "tt" / "command.log").unlink()
    with pytest.raises(runs.LogError):
        runs.report_conversions(tmp_path, "tt")


def offset_log(before, held, span=None):
    lines = ["trim code 5 (sign 0, magnitude 5)", f"untrimmed threshold {before:+.3f} mV"]
    for point, mv in zip(HELD_POINTS, held):
        lines += [f"trimmed threshold at {point}", f"trimmed threshold {mv:+.3f} mV at {point}"]
    lines += [f"offset_before_mv = {before:.3f}", f"offset_after_mv = {max(map(abs, held)):.3f}"]
    if span is not None:
        lines.append(f"span_estimate_mv = {span:.3f}")
    return "\n".join(lines) + "\n"


def test_offset_table_by_seed(tmp_path, capsys):
    for seed in (1, 2, 6, 15):
        held = [0.1 * seed, -0.2, 0.3, 0.05, -0.15]
        span = None if seed == 6 else 24.0 + seed / 10
        write_run(tmp_path, "offset", f"tt_sample_{seed}", offset_log(seed - 3.5, held, span))
    runs.report_offset(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    rows = [line.split() for line in lines[1:]]
    assert [row[0] for row in rows] == ["1", "2", "6", "15"]
    assert [row[1] for row in rows] == ["CI", "CI", "+2.500", "+11.500"]
    assert rows[3][2:] == ["1.500", "+1.500", "-0.200", "+0.300", "+0.050", "-0.150", "25.500"]
    assert rows[0][2:4] == ["-2.500", "0.300"]
    assert rows[0][-1] == "24.100" and rows[2][-1] == "-"
    assert "1.08 V -40 C" in lines[0] and lines[0].endswith("span mV")


@pytest.mark.parametrize("damage", ["no after", "four points", "wrong after", "no log"])
def test_missing_or_garbled_offset_fails(tmp_path, damage, capsys):
    text = offset_log(-2.0, [0.4, -0.2, 0.3, 0.05, -0.15])
    if damage == "no after":
        text = text.replace("offset_after_mv = 0.400", "")
    elif damage == "four points":
        text = "\n".join(text.splitlines()[:-4] + text.splitlines()[-2:])
    elif damage == "wrong after":
        text = text.replace("offset_after_mv = 0.400", "offset_after_mv = 0.300")
    write_run(tmp_path, "offset", "tt_sample_1", offset_log(1.0, [0.1, 0.2, 0.3, 0.4, 0.5]))
    write_run(tmp_path, "offset", "tt_sample_7", text)
    if damage == "no log":
        (tmp_path / "spec" / "offset" / "tt_sample_7" / "command.log").unlink()
    with pytest.raises(runs.LogError, match="7"):
        runs.report_offset(tmp_path)
    assert "seed   7:" in capsys.readouterr().out


def test_offset_seeds_must_all_be_there(tmp_path, capsys):
    for seed in (1, 2, 4):
        write_run(tmp_path, "offset", f"tt_sample_{seed}", offset_log(1.0, [0.1, 0.2, 0.3, 0.4, 0.5]))
    with pytest.raises(runs.LogError, match="not 1 to 4"):
        runs.report_offset(tmp_path, 4)
    with pytest.raises(runs.LogError, match="not 1 to 2"):
        runs.report_offset(tmp_path, 2)
    runs.report_offset(tmp_path)
    assert "   4" in capsys.readouterr().out


def test_offset_without_samples_fails(tmp_path):
    write_run(tmp_path, "offset", "tt", offset_log(1.0, [0.1, 0.2, 0.3, 0.4, 0.5]))
    with pytest.raises(runs.LogError, match="not a mismatch sample"):
        runs.report_offset(tmp_path)


# The project's row for the fast, hot, low-supply crossing

def test_low_supply_row_is_configured():
    configuration = tomllib.loads((ROOT / "signoff" / "sar10.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    row = rows["dc_ff_hot_low_supply"]
    assert row["figure"] == "conversions.dc_error_lsb"
    assert row["max"] == 3
    assert row["corners"] == ["ff_hot"]
    assert row["at"] == {"vdd": 1.08, "vddd": 1.08}
    assert len(row["reason"].split()) > 5
