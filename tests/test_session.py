# ngspice session driver and the bench commands

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sar10.converter import ROOT, Point, Setup, setup_for_corner, write_deck, write_spiceinit
from sar10.session import Session, SimulationError

CASES = ROOT / "tests" / "cases"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
STEADY = "tran 1n 10n"
CURRENTS = {"drain1": "find i(vdrain1) at=5n", "drain2": "find i(vdrain2) at=5n"}


@pytest.fixture(autouse=True)
def tools():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not os.environ.get("PDK_ROOT") or not Path(os.environ["PDK_ROOT"], MODELS).is_file():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 models")


def transistor_deck(folder, seed, section="mos_tt_mismatch"):
    deck = folder / f"transistors_{seed}.sp"
    deck.write_text(f"* session check, seed {seed}\n"
                    f".lib {os.environ['PDK_ROOT']}/{MODELS} {section}\n"
                    f".option seed={seed}\n.temp 27\n"
                    f".include {CASES / 'session_check.sp'}\n.end\n")
    return deck


def open_session(folder, deck, **options):
    return Session(deck, cwd=folder, env=write_spiceinit(folder), log=folder / "session.log", **options)


def currents(session, vgate, temp=27.0):
    values = session.run({"vgate": vgate}, temp, STEADY, CURRENTS)
    print(f"  vgate {vgate} V, {temp} C: {values['drain1']:.6e} A, {values['drain2']:.6e} A")
    return values["drain1"], values["drain2"]


def test_parameters_take_effect(tmp_path):
    with open_session(tmp_path, transistor_deck(tmp_path, 3)) as session:
        low = currents(session, 0.6)
        high = currents(session, 0.7)
    assert abs(high[0]) > 1.3 * abs(low[0])


def test_temperature_takes_effect_and_does_not_stick(tmp_path):
    # Below threshold the drain current rises steeply with temperature
    with open_session(tmp_path, transistor_deck(tmp_path, 3)) as session:
        room = currents(session, 0.25)
        hot = currents(session, 0.25, 85.0)
        cold = currents(session, 0.25, -40.0)
        again = currents(session, 0.25)
    assert abs(hot[0]) > 2 * abs(room[0])
    assert abs(cold[0]) < abs(room[0]) / 2
    assert again == room


def test_mismatch_draws_hold_across_runs(tmp_path):
    deck = transistor_deck(tmp_path, 3)

    # Run, change the gate, and come back in one process
    with open_session(tmp_path, deck) as session:
        first = currents(session, 0.6)
        currents(session, 0.7)
        back = currents(session, 0.6)
        assert session.starts == 1
    assert back == first

    # Two equal devices differ, so the draws are active
    assert abs(first[0] - first[1]) > 1e-4 * abs(first[0])

    # A fresh process on the same deck draws the same sample
    with open_session(tmp_path, deck, fresh_process=True) as session:
        currents(session, 0.7)
        fresh = currents(session, 0.6)
        assert session.starts == 2
    assert fresh == first

    # Another seed is another sample
    with open_session(tmp_path, transistor_deck(tmp_path, 4)) as session:
        other = currents(session, 0.6)
    assert other != first

    # Typical models without mismatch give equal devices
    with open_session(tmp_path, transistor_deck(tmp_path, 3, "mos_tt")) as session:
        typical = currents(session, 0.6)
    assert typical[0] == typical[1]


def test_unknown_parameter_raises(tmp_path):
    with open_session(tmp_path, transistor_deck(tmp_path, 3)) as session:
        with pytest.raises(SimulationError, match="not found"):
            session.run({"vgates": 0.6}, 27.0, STEADY, CURRENTS)


def test_failed_measure_raises(tmp_path):
    with open_session(tmp_path, transistor_deck(tmp_path, 3)) as session:
        with pytest.raises(SimulationError, match="failed"):
            session.run({"vgate": 0.6}, 27.0, STEADY, {"drain1": "find i(vdrain1) at=50n"})


def test_missing_deck_raises(tmp_path):
    with open_session(tmp_path, tmp_path / "nothing.sp") as session:
        with pytest.raises(SimulationError):
            session.run({"vgate": 0.6}, 27.0, STEADY, CURRENTS)


def test_long_run_times_out(tmp_path):
    with open_session(tmp_path, transistor_deck(tmp_path, 3), run_seconds=2) as session:
        with pytest.raises(SimulationError, match="no marker"):
            session.run({"vgate": 0.6}, 27.0, "tran 1p 1m", CURRENTS)
        assert session.process is None


# Bench commands on a stand-in converter with known thresholds

def bench(tmp_path, module, corner, vdd, temp, fixture="standin_converter.spice"):
    header = tmp_path / "header.spice"
    header.write_text(f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param vddd={vdd}\n.param vref=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the stand-in needs no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER=corner, SIGNOFF_PROCESS="tt", SIGNOFF_VDD=str(vdd), SIGNOFF_VDDD=str(vdd),
               SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1", SPICE_USERINIT_DIR=str(tmp_path))
    write_spiceinit(tmp_path)
    done = subprocess.run([sys.executable, "-m", f"sar10.{module}", "--fixture", str(CASES / fixture)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    print(done.stdout[-3000:], done.stderr[-2000:])
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures


def test_offset_bench_on_the_stand_in(tmp_path):
    # Threshold 4.3 mV, 0.9 mV a step: four steps kept, 0.7 mV left at 1.2 V
    # and 27 C. Held: 1.06 mV at 1.08 V, 0.34 mV at 1.32 V, 0.03 mV at -40 C
    # and 1.28 mV at 85 C.
    code, figures = bench(tmp_path, "offset", "tt", 1.2, 27)
    assert code == 0
    assert figures["offset_before_mv"] == pytest.approx(4.3, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(1.28, abs=0.05)


def test_conversions_bench_on_the_stand_in(tmp_path):
    # At 1.08 V and -40 C the held threshold is 0.39 mV (0.2 LSB), and the 0.2 %
    # gain error moves the three lowest codes down one and the two highest up one
    code, figures = bench(tmp_path, "conversions", "ss_cold", 1.08, -40)
    assert code == 0
    assert figures == {"dc_error_lsb": 1.0}
    rows = (tmp_path / "dc_codes.csv").read_text().split()[1:]
    errors = [int(row.split(",")[2]) - int(row.split(",")[1]) for row in rows]
    assert errors == [-1, -1, -1, 0, 0, 0, 1, 1]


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


# Header for runs outside sign-off

def test_corner_header_follows_the_configuration(tmp_path):
    setup = setup_for_corner("ss_cold", 0, tmp_path)
    header = setup.header.read_text()
    assert "cornerMOSlv.lib mos_ss\n" in header
    assert "cornerRES.lib res_wcs\n" in header
    assert "cornerDIO.lib dio_ss\n" in header
    assert ".temp -40\n" in header
    assert ".param vdd=1.08\n" in header
    assert (setup.point.vdd, setup.point.vddd, setup.point.temp) == (1.08, 1.08, -40.0)

    setup = setup_for_corner("tt", 2, tmp_path)
    header = setup.header.read_text()
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in header
    assert ".option seed=2" in header


def test_deck_reads_in_the_project_includes(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* body\n.include $ROOT/tests/cases/session_check.sp\n"
                       ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/image.vvp\"]\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    setup = Setup(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", "tt", Point(1.2, 1.2, 27.0))
    deck = write_deck(setup, fixture, "check").read_text()
    assert "xm1 drain1 gate 0 0 sg13_lv_nmos" in deck
    assert 'sim_args=["root/build/image.vvp"]' in deck
    assert "$ROOT" not in deck
    assert (tmp_path / "run" / "root").resolve() == ROOT
    assert deck.startswith("* sar10 check session\n")
    assert deck.rstrip().endswith(".end")
