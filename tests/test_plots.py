# Datasheet plots from sign-off logs

import re
import shutil

import numpy as np
import pytest

from sar10 import plots
from sar10.converter import ROOT
from sar10.model import RAMP_PER_CODE, SINE_COUNT, SINE_CYCLES, SINE_DBFS, Records
from sar10.model_figures import ramp_inputs, sine_inputs
from sar10.model_icarus import REAL_PARAMETERS
from sar10.offset import HELD_POINTS
from sar10.runs import LogError
from sar10.trim import TrimResult

CASES = ROOT / "tests" / "cases" / "plots"
LOG = CASES / "model_seeds_ss_hot.log"
RATIO = 0.78732 / 0.78433


def place(out, bench, run, source=None, text=None, name="command.log"):
    folder = out / "sar10" / "spec" / bench / run
    folder.mkdir(parents=True)
    if source is not None:
        shutil.copy(source, folder / name)
    if text is not None:
        (folder / name).write_text(text)
    return folder / name


def damaged(source, old, new, tmp_path):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def offset_log(before, held):
    lines = ["trim code 36 (sign 1, magnitude 4)", f"untrimmed threshold {before:+.3f} mV"]
    for point, mv in zip(HELD_POINTS, held):
        lines.append(f"trimmed threshold {mv:+.3f} mV at {point}")
    lines += [f"offset_before_mv = {before:.3f}", f"offset_after_mv = {max(map(abs, held)):.3f}"]
    return "\n".join(lines) + "\n"


def quantise(volts):
    return np.clip(np.floor((np.asarray(volts) + 1.0) / (2.0 / 1024)), 0, 1023).astype(int).tolist()


# Known logs

def test_model_log():
    log = plots.read_model_log(LOG, "ss_hot")
    print(log.printed)
    assert set(log.values) == set(REAL_PARAMETERS)
    assert log.values["VOS_V"] == -0.0003136928274852681
    assert log.values["TRIM_W4_V"] == 0.012384592829118383
    assert log.values["VDDA_V"] == 1.08

    # The seed of the largest DNL, with its own weights and figures
    assert log.seed == 4
    assert log.values["BIT_P9_F"] == 2.025062673805e-12
    assert log.printed == {"sndr_db": "59.368", "enob": "9.569", "inl_lsb": "0.2832", "dnl_lsb": "0.2967"}
    assert log.trim_word == 32


@pytest.mark.parametrize("seed, msb", [(1, 2.024205058101e-12), (4, 2.025062673805e-12)])
def test_model_log_of_a_chosen_seed(seed, msb):
    log = plots.read_model_log(LOG, "ss_hot", seed=seed)
    assert log.seed == seed and log.values["BIT_P9_F"] == msb
    assert log.printed["dnl_lsb"] == {1: "0.2501", 4: "0.2967"}[seed]


def test_model_log_without_seeds_fails():
    with pytest.raises(LogError, match="no line 'model: seed N: sndr_db"):
        plots.read_model_log(CASES / "model_ss_hot.log", "ss_hot")


def test_model_comparator_thresholds():
    found = plots.model_thresholds(LOG, "ss_hot")
    print(list(zip(found.codes, found.mv)))
    assert found.codes == [-16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16]
    assert found.mv[5] == pytest.approx((-0.375 - 0.250) / 2 * RATIO)
    assert found.mv[-1] == pytest.approx((11.900 + 12.025) / 2 * RATIO)
    assert found.mv[0] == pytest.approx((-12.775 - 12.650) / 2 * RATIO)


def test_trim_bench_thresholds():
    found = plots.deck_thresholds(CASES / "trim_tt.log", "tt")
    print(found.mv)
    assert found.codes == [0, 1, 31, -31]
    assert found.mv == pytest.approx([0.66, 2.22, 27.325, -26.275])


def test_offset_seeds_and_plot(tmp_path, capsys):
    for seed in (1, 2, 3):
        place(tmp_path, "offset", f"tt_sample_{seed}", text=offset_log(seed - 2.5, [0.1 * seed, -0.2, 0.3, 0.05, -0.9]))
    seeds = plots.offset_seeds(tmp_path / "sar10")
    assert sorted(seeds) == [1, 2, 3]
    assert seeds[3][0] == 0.5
    assert [mv for _, mv in seeds[3][1]] == [0.3, -0.2, 0.3, 0.05, -0.9]
    assert seeds[1][1][1][0] == "1.08 V -40 C"

    # Draw it
    assert plots.main([str(tmp_path), "--only", "offset", "--doc", str(tmp_path / "doc")]) == 0
    png = tmp_path / "doc" / "datasheet-offset.png"
    print(capsys.readouterr().out, png.stat().st_size)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 60e3


def test_rerun_must_give_the_logged_figures(monkeypatch):
    records = Records(TrimResult(1, 1, 0), quantise(sine_inputs(SINE_COUNT, SINE_CYCLES, SINE_DBFS)),
                      quantise(ramp_inputs(RAMP_PER_CODE)))
    monkeypatch.setattr(plots, "model_records", lambda values, vdd, folder, report: records)
    log = plots.read_model_log(LOG, "ss_hot")
    with pytest.raises(LogError, match="sndr_db = 61.447 against 59.368"):
        plots.rerun_model(log)

    # Pass the ideal quantiser's own figures
    log.printed = {"sndr_db": "61.447", "enob": "9.915", "inl_lsb": "0.0000", "dnl_lsb": "0.0000"}
    _, found, _, _ = plots.rerun_model(log)
    assert found["dnl_lsb"] == 0


# Missing and garbled logs

@pytest.mark.parametrize("damage", [("VOS_V = -0.000313692", "VOS_V = -0.0OO313692"), ("dnl_lsb = 0.2967\n", ""),
                                    ("dnl_lsb = 0.2967\n", "dnl_lsb = 0.2501\n"),
                                    ("dnl_lsb seed 4", "dnl_lsb seed 2"), ("model: worst seeds:", "model: worst:"),
                                    ("seed 4: BIT_N3_F = ", "seed 4: BIT_N3_F: "),
                                    ("corner ss_hot", "corner tt"), ("model: seed 4: trim word 32\n", ""),
                                    ("VDDA_V = 1.08", "VDDA_V = 1.2"), ("+11.900..+12.025", "open"),
                                    ("-0.375..-0.250", "-0.475..-0.350")])
def test_garbled_model_log_fails(tmp_path, damage):
    path = damaged(LOG, *damage, tmp_path)
    with pytest.raises(LogError, match=re.escape(str(path))):
        plots.model_thresholds(path, "ss_hot")


@pytest.mark.parametrize("damage", [("point 0 pass 1 code 2", "point 0 pass 1 code 7"),
                                    ("span_mv = 2.6665000000e+01", "span_mv = 2.5665000000e+01"),
                                    ("span_mv = 2.6665000000e+01\n", "")])
def test_garbled_trim_log_fails(tmp_path, damage):
    path = damaged(CASES / "trim_tt.log", *damage, tmp_path)
    with pytest.raises(LogError, match=re.escape(str(path))):
        plots.deck_thresholds(path, "tt")


@pytest.mark.parametrize("figure", ["model", "trim", "offset"])
def test_missing_log_stops_the_plots(tmp_path, figure, capsys):
    place(tmp_path, "model", "ss_hot", LOG)
    place(tmp_path, "trim", "tt", CASES / "trim_tt.log", name="run.log")
    place(tmp_path, "offset", "tt_sample_1", text=offset_log(1.0, [0.1, 0.2, 0.3, 0.4, 0.5]))
    if figure == "model":
        missing = place(tmp_path, "model", "ss_cold")
    elif figure == "trim":
        missing = place(tmp_path, "trim", "ss_cold", name="run.log")
    else:
        missing = place(tmp_path, "offset", "tt_sample_2")
    command = [str(tmp_path), "--only", figure, "--model-corner", "ss_cold", "--doc", str(tmp_path / "doc")]
    assert plots.main(command) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{missing} is missing" in error
    assert not (tmp_path / "doc").exists()


def test_empty_or_foreign_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path)]) == 1
    assert "no signoff run folder" in capsys.readouterr().err
    place(tmp_path, "offset", "tt_sample_1", text="")
    assert plots.main([str(tmp_path), "--only", "offset"]) == 1
    assert "command.log is empty" in capsys.readouterr().err


def test_harmonics_fold_below_nyquist():
    assert plots.harmonic_bins(2039, 4096) == {2: 18, 3: 2021, 4: 36, 5: 2003}
