# Progress of signoff sim runs read from their growing logs

import subprocess
import sys
from pathlib import Path

import pytest

from sar10 import follow, runs

CASES = Path(__file__).parent / "cases"
LOG = CASES / "conversions_tt.log"
WRITER = [sys.executable, str(CASES / "growing_log.py"), str(LOG)]
LOW = "tt_vdd_1.08_vddd_1.08"


class GrowingRun:
    """A process stand-in that does one step of writing at each wait."""

    def __init__(self, steps, shown, status=0):
        self.steps = list(steps)
        self.shown = shown
        self.status = status
        self.returncode = None
        self.seen = []

    def poll(self):
        return self.returncode

    def wait(self, timeout=None):
        self.seen.append(list(self.shown))
        if self.steps:
            self.steps.pop(0)()
        if self.steps:
            raise subprocess.TimeoutExpired("growing", timeout)
        self.returncode = self.status
        return self.status


def appender(path, text):
    def step():
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "a") as stream:
            stream.write(text)
    return step


def test_lines_are_shown_as_they_are_written(tmp_path):
    tt = tmp_path / "spec" / "conversions" / "tt" / "command.log"
    low = tmp_path / "spec" / "conversions" / LOW / "command.log"
    shown = []
    steps = [
        appender(tt, "conversions: corner tt, vdd 1.2 V\ntrim: untrimmed dec"),
        appender(tt, "ision 1, sign bit 1\nsession detail not shown\ntrim: magnitude 16 decides 1, keeping 16\n"),
        appender(low, "trim: magnitude 16 decides 0, keeping 0\n"),
        appender(tt, "input  -967.773 mV expects code   16 and gives   17, error +1 LSB\n"),
        appender(low, "input  -967.773 mV expects code   16 and gives   14, error -2 LSB\n"),
        appender(tt, "dc_error_lsb = 1"),
    ]
    process = GrowingRun(steps, shown, status=3)
    assert follow.follow(process, tmp_path, "conversions", show=shown.append, poll=0) == 3
    print("\n".join(shown))

    # One look after each step, and every line in the look that follows its step
    assert process.seen[0] == []
    assert process.seen[1] == ["tt: log " + str(tt), "tt: conversions: corner tt, vdd 1.2 V"]
    assert process.seen[2][2:] == ["tt: trim: untrimmed decision 1, sign bit 1", "tt: trim: magnitude 16 decides 1, keeping 16"]
    assert process.seen[3][4:] == [f"{LOW}: log {low}", f"{LOW}: trim: magnitude 16 decides 0, keeping 0"]
    assert process.seen[4][6:] == ["tt: input  -967.773 mV expects code   16 and gives   17, error +1 LSB"]
    assert len(process.seen) == 6 and len(process.seen[5]) == 8
    assert shown[7:] == [f"{LOW}: input  -967.773 mV expects code   16 and gives   14, error -2 LSB", "tt: dc_error_lsb = 1"]
    assert not any("session detail" in line for line in shown)


def test_finished_process_is_not_waited_for(tmp_path):
    log = tmp_path / "spec" / "conversions" / "tt" / "command.log"
    appender(log, "trim: magnitude 16 decides 1, keeping 16\n")()
    process = GrowingRun([], [])
    process.returncode = 0
    shown = []
    assert follow.follow(process, tmp_path, "conversions", show=shown.append) == 0
    assert process.seen == []
    assert shown[-1] == "tt: trim: magnitude 16 decides 1, keeping 16"


def test_every_line_of_interest_of_the_case_log_is_shown(tmp_path):
    log = tmp_path / "spec" / "conversions" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_bytes(LOG.read_bytes())
    shown = []
    follow.follow(GrowingRun([], []), tmp_path, "conversions", show=shown.append, poll=0)
    lines = [line.removeprefix("tt: ") for line in shown[1:]]
    assert sum(line.startswith("trim: magnitude") for line in lines) == 5
    assert sum(line.startswith("input ") for line in lines) == 8
    assert "dc_error_lsb = 1" in lines and "model_error_lsb = 1" in lines
    assert any("rerun with a 0.25 ns" in line for line in lines)
    assert not any(line.startswith(("code ", "model parameter", "blocks:", "comparator:")) for line in lines)


def test_whole_run_prints_steps_then_tables(tmp_path, capsys):
    out = tmp_path / "out"
    folders = [str(out / "spec" / "conversions" / name) for name in ("tt", LOW)]
    assert runs.main(["conversions", str(out), "--", *WRITER, *folders, "--status", "1"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    progress, tables = printed.split("conversions, tt (", 1)
    assert progress.count("input ") == 16
    assert "exited with status 1" in progress
    assert f"{LOW}: trim: word 11 (sign 0, magnitude 11)" in progress
    assert "+1 LSB" in progress.split("tt: input ")[3]
    assert f"conversions, {LOW} (" in tables
    assert tables.count("dc_error_lsb = 1") == 2


@pytest.mark.parametrize("cut", ["mid line", "before the figure"])
def test_truncated_log_fails(tmp_path, capsys, cut):
    text = LOG.read_text()
    size = text.index("gives  599") if cut == "mid line" else text.index("dc_error_lsb")
    out = tmp_path / "out"
    folder = str(out / "spec" / "conversions" / "tt")
    assert runs.main(["conversions", str(out), "--", *WRITER, folder, "--cut", str(size)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    # A cut line is shown as it stands, since it was the last thing written
    assert captured.out.count("tt: input ") == (5 if cut == "mid line" else 8)
    assert "runs: " in captured.err


def test_missing_log_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert runs.main(["conversions", str(out), "--", sys.executable, "-c", "print('no bench ran')"]) == 1
    assert "no command.log appeared" in capsys.readouterr().err


def test_command_that_cannot_start_fails(tmp_path, capsys):
    assert runs.main(["conversions", str(tmp_path), "--", str(tmp_path / "nosignoff")]) == 1
    assert "did not start" in capsys.readouterr().err


def test_offset_steps_are_shown(tmp_path):
    log = tmp_path / "spec" / "offset" / "tt_sample_3" / "command.log"
    appender(log, "trim code 5 (sign 0, magnitude 5)\n  input   +0.500 mV decides 1\nuntrimmed threshold -2.000 mV\n"
                  "trimmed threshold +0.400 mV at vdd 1.2 V, vddd 1.2 V, 27 C\noffset_after_mv = 0.400\n")()
    shown = []
    follow.follow(GrowingRun([], []), tmp_path, "offset", show=shown.append, poll=0)
    assert shown[1:] == ["tt_sample_3: trim code 5 (sign 0, magnitude 5)", "tt_sample_3: untrimmed threshold -2.000 mV",
                         "tt_sample_3: trimmed threshold +0.400 mV at vdd 1.2 V, vddd 1.2 V, 27 C",
                         "tt_sample_3: offset_after_mv = 0.400"]
