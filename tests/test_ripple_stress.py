"""Arithmetic of the ripple and stress benches."""

import numpy as np
import pytest

from sar10 import netlist, ripple, stress
from sar10.converter import TCLK


def test_ripple_delay_leads_clock_edges():
    print("ripple delays:", [round(ripple.ripple_delay(phase) * 1e9, 3) for phase in range(8)])
    assert ripple.ripple_delay(0) == pytest.approx(4 * TCLK - 3e-9)
    assert ripple.ripple_delay(1) == pytest.approx(TCLK / 2 - 3e-9)
    assert ripple.ripple_delay(7) == pytest.approx(3.5 * TCLK - 3e-9)
    assert all(0 <= ripple.ripple_delay(phase) < 4 * TCLK for phase in range(8))


@pytest.mark.parametrize("rippled", [[(63, 507), (31, 520)], [(31, 520), (63, 507)]])
def test_shift_picks_largest_against_own_trim(rippled):
    quiet = {63: 505, 31: 521}
    assert ripple.shift(rippled, quiet) == 2


def test_shift_without_runs_fails():
    with pytest.raises(ValueError):
        ripple.shift([], {63: 1})


def mos(path, drain, gate, source, bulk="0"):
    return netlist.Mos(path, "sg13_lv_nmos", drain, gate, source, bulk)


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_known_answer(order):
    time = np.array([0.0, 1.0, 2.0])
    vectors = {"vdda": np.full(3, 1.2), "a": np.array([0.0, 1.2, 0.6]), "b": np.array([0.0, -0.3, 0.0]),
               "g": np.array([0.0, 1.5, 0.0])}
    devices = [mos("x1", "a", "g", "0"), mos("x2", "a", "g", "b")][::order]
    ratio, where, gate_bulk = stress.peaks(devices, vectors, vectors["vdda"])
    print("peak", ratio, where, "gate-bulk", gate_bulk)
    assert ratio == pytest.approx(1.8 / 1.2)
    assert where == "x2 gs"
    assert gate_bulk == pytest.approx(1.5 / 1.2)
    assert time.size == 3


def test_peaks_of_a_net_not_saved_fail():
    with pytest.raises(Exception, match="not saved"):
        stress.peaks([mos("x1", "a", "missing", "0")], {"a": np.zeros(2)}, np.ones(2))


def test_plate_excursion_both_rails():
    vectors = {plate: np.zeros(3) for plate in stress.PLATES}
    vectors[stress.PLATES[0]] = np.array([0.0, 1.03, 0.5])
    vectors[stress.PLATES[5]] = np.array([0.0, -0.04, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.04)
    vectors[stress.PLATES[5]] = np.array([0.0, -0.02, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.03)
    vectors[stress.PLATES[5]] = np.array([0.0, -0.07, 0.5])
    assert stress.plate_excursion(vectors, np.full(3, 1.0)) == pytest.approx(0.07)
