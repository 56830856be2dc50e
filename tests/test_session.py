# ngspice session driver and the bench commands

import os
import re
import shutil
import subprocess
import sys

import pytest

from sar10.converter import (COLD_OPERATING_POINT, ROOT, Point, Setup, SetupError, operating_point,
                             setup_from_environment, write_deck)
from sar10 import converter
from sar10.session import Session, SimulationError

CASES = ROOT / "tests" / "cases"
STEADY = "tran 1n 10n"
CURRENTS = {"drain1": "find i(vdrain1) at=5n", "drain2": "find i(vdrain2) at=5n"}


@pytest.fixture(autouse=True)
def tools():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def resistor_deck(folder):
    deck = folder / "resistors.sp"
    deck.write_text(f"* session check\n.temp 27\n.include {CASES / 'session_resistors.sp'}\n.end\n")
    return deck


def open_session(folder, deck, **options):
    return Session(deck, cwd=folder, log=folder / "session.log", **options)


def currents(session, vgate, temp=27.0):
    values = session.run({"vgate": vgate}, temp, STEADY, CURRENTS)
    print(f"  vgate {vgate} V, {temp} C: {values['drain1']:.6e} A, {values['drain2']:.6e} A")
    return values["drain1"], values["drain2"]


def test_parameters_take_effect(tmp_path):
    with open_session(tmp_path, resistor_deck(tmp_path)) as session:
        low = currents(session, 0.6)
        high = currents(session, 0.7)
    assert low[0] == pytest.approx(0.6e-3, rel=1e-6)
    assert high[0] == pytest.approx(0.7e-3, rel=1e-6)
    assert high[1] == pytest.approx(0.35e-3, rel=1e-6)


def test_temperature_takes_effect_and_does_not_stick(tmp_path):
    with open_session(tmp_path, resistor_deck(tmp_path)) as session:
        room = currents(session, 0.6)
        hot = currents(session, 0.6, 85.0)
        cold = currents(session, 0.6, -40.0)
        again = currents(session, 0.6)
    assert hot[0] == pytest.approx(room[0] / (1 + 4e-3 * 58), rel=1e-6)
    assert cold[0] == pytest.approx(room[0] / (1 - 4e-3 * 67), rel=1e-6)
    assert again == room


def test_fresh_processes_give_the_same_run(tmp_path):
    deck = resistor_deck(tmp_path)
    with open_session(tmp_path, deck) as session:
        first = currents(session, 0.6)
        currents(session, 0.7)
        back = currents(session, 0.6)
        assert session.starts == 1
    with open_session(tmp_path, deck, fresh_process=True) as session:
        currents(session, 0.7)
        fresh = currents(session, 0.6)
        assert session.starts == 2
    assert back == first == fresh


def test_cold_runs_find_the_operating_point_by_transient(tmp_path):
    assert operating_point(-40.0) == COLD_OPERATING_POINT
    assert operating_point(27.0) == operating_point(85.0) == ()
    with open_session(tmp_path, resistor_deck(tmp_path)) as session:
        newton = session.run({"vgate": 0.6}, -40.0, STEADY, CURRENTS)
        transient = session.run({"vgate": 0.6}, -40.0, STEADY, CURRENTS, before=operating_point(-40.0))
    log = (tmp_path / "session.log").read_text()
    assert "Transient op started" in log and "Transient op finished successfully" in log
    assert transient == pytest.approx(newton, rel=1e-6)


def test_unknown_parameter_raises(tmp_path):
    with open_session(tmp_path, resistor_deck(tmp_path)) as session:
        with pytest.raises(SimulationError, match="not found"):
            session.run({"vgates": 0.6}, 27.0, STEADY, CURRENTS)


def test_failed_measure_raises(tmp_path):
    with open_session(tmp_path, resistor_deck(tmp_path)) as session:
        with pytest.raises(SimulationError, match="failed"):
            session.run({"vgate": 0.6}, 27.0, STEADY, {"drain1": "find i(vdrain1) at=50n"})


def test_missing_deck_raises(tmp_path):
    with open_session(tmp_path, tmp_path / "nothing.sp") as session:
        with pytest.raises(SimulationError):
            session.run({"vgate": 0.6}, 27.0, STEADY, CURRENTS)


def test_long_run_times_out(tmp_path):
    with open_session(tmp_path, resistor_deck(tmp_path), run_seconds=2) as session:
        with pytest.raises(SimulationError, match="no marker"):
            session.run({"vgate": 0.6}, 27.0, "tran 1f 1m", CURRENTS)
        assert session.process is None


# Settings that sign-off passes

def environment(tmp_path, **changes):
    names = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_VDD": "1.08",
             "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "85", "SIGNOFF_SEED": ""}
    return names | changes


def test_point_follows_the_supplies_of_the_run(tmp_path):
    setup = setup_from_environment(environment(tmp_path))
    assert setup.point == Point(vdd=1.08, vddd=1.08, temp=85.0)
    setup = setup_from_environment(environment(tmp_path, SIGNOFF_VDD="1.2", SIGNOFF_VDDD="1.32", SIGNOFF_TEMP="-40"))
    assert setup.point == Point(vdd=1.2, vddd=1.32, temp=-40.0)


@pytest.mark.parametrize("changes", [{"SIGNOFF_VDDD": ""}, {"SIGNOFF_VDD": "1.o8"}, {"SIGNOFF_NETLIST": ""}])
def test_missing_or_garbled_setting_raises(tmp_path, changes):
    with pytest.raises(SetupError):
        setup_from_environment(environment(tmp_path, **changes))


# Bench commands on a stand-in converter with known thresholds

def bench(tmp_path, module, corner, vdd, temp, fixture="standin_converter.spice"):
    header = tmp_path / "header.spice"
    header.write_text(f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param vddd={vdd}\n.param vref=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the stand-in needs no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER=corner, SIGNOFF_PROCESS="tt", SIGNOFF_VDD=str(vdd), SIGNOFF_VDDD=str(vdd),
               SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1")
    # Run the conversions without the model, which needs the real cells
    if module == "conversions":
        argv = [sys.executable, "-c", "import sys; from sar10 import conversions, converter; "
                "sys.exit(converter.command('conversions', conversions.measure, sys.argv[1:]))"]
    else:
        argv = [sys.executable, "-m", f"sar10.{module}"]
    done = subprocess.run([*argv, "--fixture", str(CASES / fixture)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    print(done.stdout[-3000:], done.stderr[-2000:])
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures


def test_offset_bench_on_the_stand_in(tmp_path):
    # Threshold 4.3 mV, 0.9 mV a step at 1.2 V: four steps kept, 0.7 mV left at
    # 1.2 V and 27 C. Held: 0.39 mV at 1.08 V, -40 C, 1.64 mV at 1.08 V, 85 C,
    # -0.33 mV at 1.32 V, -40 C and 0.92 mV at 1.32 V, 85 C.
    code, figures = bench(tmp_path, "offset", "tt", 1.2, 27)
    assert code == 0
    assert figures["offset_before_mv"] == pytest.approx(4.3, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(1.64, abs=0.05)


def test_conversions_bench_on_the_stand_in(tmp_path):
    # At 1.08 V and -40 C the held threshold is 0.39 mV (0.2 LSB), and the 0.2 %
    # gain error moves the three lowest codes down one and the two highest up one
    code, figures = bench(tmp_path, "conversions", "ss_cold", 1.08, -40)
    assert code == 0
    assert figures == {"dc_error_lsb": 1.0}
    rows = (tmp_path / "dc_codes.csv").read_text().split()[1:]
    errors = [int(row.split(",")[2]) - int(row.split(",")[1]) for row in rows]
    assert errors == [-1, -1, -1, 0, 0, 0, 1, 1]


def test_conversions_run_at_the_supply_of_the_point(tmp_path):
    code, figures = bench(tmp_path, "conversions", "ff_hot", 1.08, 85)
    assert code == 0
    # The bench's processes log to conversions.log, conversions_2.log and so on
    log = "".join(path.read_text() for path in sorted(tmp_path.glob("conversions*.log")))
    assert log.count(">>> alterparam vdd=1.08\n") == log.count(">>> alterparam vddd=1.08\n") == 8
    assert log.count(">>> alterparam vdd=1.2\n") == 6
    assert log.count(">>> option temp=85\n") == 8


def test_ripple_bench_on_the_stand_in(tmp_path):
    # The stand-in moves its threshold by ripple x (4 mV + 20 mV x delay / 333.3 ns):
    # 0.632 mV (0.324 LSB) at phase 1, 0.882 mV (0.452 LSB) at phase 2, 1.632 mV
    # (0.836 LSB) at phase 5 and 1.882 mV (0.964 LSB) at phase 6. The input sits
    # 0.5 LSB above the quiet threshold, so phases 3 to 7 and 0, which move it by
    # more than 0.5 LSB, convert one code lower.
    code, figures = bench(tmp_path, "ripple", "tt", 1.2, 27)
    assert code == 0
    assert figures["code_shift_lsb"] == 1
    assert figures["threshold_shift_lsb"] == pytest.approx(0.964, abs=0.1)
    assert figures["placement_error_lsb"] <= 1 / 32


def test_bench_fails_on_a_broken_fixture(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "standin_converter.spice").read_text().replace("bcmp cmp 0", "bcmp cmp"))
    code, figures = bench(tmp_path, "offset", "tt", 1.2, 27, fixture=broken)
    assert code != 0
    assert figures == {}


def test_bench_fails_without_the_netlist(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sar10.conversions"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


@pytest.mark.parametrize("option", ["--corner", "--seed", "--folder"])
def test_benches_run_only_through_signoff(option):
    done = subprocess.run([sys.executable, "-m", "sar10.conversions", option, "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "unrecognized arguments" in done.stderr


def test_deck_reads_in_the_project_includes(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* body\n.include $ROOT/tests/cases/session_resistors.sp\n"
                       ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/image.vvp\"]\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    setup = Setup(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", "tt", Point(1.2, 1.2, 27.0))
    deck = write_deck(setup, fixture, "check").read_text()
    assert "r1 gate drain1 1k tc1=4m" in deck
    assert 'sim_args=["root/build/image.vvp"]' in deck
    assert "$ROOT" not in deck
    assert (tmp_path / "run" / "root").resolve() == ROOT
    assert deck.startswith("* sar10 check session\n")
    assert deck.rstrip().endswith(".end")


def test_step_fallback_reruns_convergence_failures_at_each_smaller_step():
    steps = []

    def run(step):
        steps.append(step)
        if len(steps) < len(converter.TRAN_STEPS):
            raise SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small")
        return step

    reports = []
    assert converter.with_step_fallback(run, report=reports.append) == converter.TRAN_STEPS[-1]
    assert steps == list(converter.TRAN_STEPS)

    # Keep ngspice's error words out of the output that signoff reads
    assert len(reports) == len(converter.TRAN_STEPS) - 1
    assert all("time step fell below its minimum" in text for text in reports)
    assert not any(re.search(r"timestep too small|aborted|error", text, re.I) for text in reports)


def test_step_fallback_stops_after_the_smallest_step_and_on_other_errors():
    def always(message):
        def run(step):
            always.calls += 1
            raise SimulationError(message)
        return run

    always.calls = 0
    with pytest.raises(SimulationError, match="Timestep"):
        converter.with_step_fallback(always("Timestep too small"), report=lambda text: None)
    assert always.calls == len(converter.TRAN_STEPS)
    always.calls = 0
    with pytest.raises(SimulationError, match="no value"):
        converter.with_step_fallback(always("ngspice printed no value for decision"), report=lambda text: None)
    assert always.calls == 1
