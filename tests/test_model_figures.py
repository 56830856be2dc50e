# SNDR, ENOB, INL and DNL of code records

import math

import numpy as np
import pytest

from sar10.model_figures import (FigureError, enob, largest, linearity, ramp_inputs, sine_inputs, sndr)

COUNT = 4096
CYCLES = 2039


def quantise(volts):
    """Ideal transfer: code = floor((vin + 1 V) / LSB), clipped to 0..1023."""
    return np.clip(np.floor((np.asarray(volts) + 1.0) / (2.0 / 1024)), 0, 1023).astype(int)


def test_quantised_sine_gives_the_textbook_sndr():
    # 6.02 N + 1.76 dB at full scale, less 0.5 dB for the amplitude
    codes = quantise(sine_inputs(COUNT, CYCLES, -0.5, phase=0.3))
    found = sndr(codes, CYCLES)
    print(f"quantised -0.5 dBFS sine: {found:.3f} dB, ENOB {enob(found):.3f}")
    assert found == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
    assert enob(found) == pytest.approx(10 - 0.5 / 6.02, abs=0.05)


def test_sine_with_a_known_tone():
    # A 480-code sine and a 20-code tone in another bin: SNDR = 20 log10(480 / 20),
    # with a rounding error 40 dB below the tone
    index = np.arange(COUNT)
    record = 512 + 480 * np.sin(2 * np.pi * CYCLES * index / COUNT) + 20 * np.sin(2 * np.pi * 700 * index / COUNT + 1)
    found = sndr(np.round(record), CYCLES)
    print(f"sine and tone: {found:.4f} dB")
    assert found == pytest.approx(20 * math.log10(480 / 20), abs=0.01)


def test_tone_at_nyquist_counts_once():
    # An alternating 20-code tone holds 20^2 of power, a 400-code sine 400^2 / 2
    index = np.arange(COUNT)
    record = 512 + np.round(400 * np.sin(2 * np.pi * CYCLES * index / COUNT)) + 20 * (-1) ** index
    found = sndr(record, CYCLES)
    print(f"sine and Nyquist tone: {found:.4f} dB")
    assert found == pytest.approx(10 * math.log10(400 ** 2 / 2 / 20 ** 2), abs=0.05)


def test_enob_of_known_sndr():
    assert enob(61.96) == pytest.approx(10.0, abs=1e-3)
    assert enob(49.92) == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("record, cycles", [
    ([], CYCLES),
    ([512] * COUNT, CYCLES),
    ([512.5] * COUNT, CYCLES),
    ([1024] + [512] * (COUNT - 1), CYCLES),
    ([-1] + [512] * (COUNT - 1), CYCLES),
    ([float("nan")] + [512] * (COUNT - 1), CYCLES),
    (["x"] * COUNT, CYCLES),
    (list(quantise(sine_inputs(COUNT, CYCLES, -0.5))), 2048),
    (list(quantise(sine_inputs(COUNT, CYCLES, -0.5))), 2038),
])
def test_unusable_records_fail(record, cycles):
    with pytest.raises(FigureError):
        sndr(record, cycles)


def test_incoherent_sine_is_refused():
    with pytest.raises(FigureError):
        sine_inputs(COUNT, 2048, -0.5)


def transfer_codes(shifts, per_code=64):
    """Codes of a ramp through a transfer whose transition k lies at (k - 512 + shifts.get(k, 0)) LSB."""
    transitions = np.arange(1, 1024, dtype=float)
    for code, shift in shifts.items():
        transitions[code - 1] += shift
    volts = ramp_inputs(per_code)
    return np.searchsorted(transitions, volts / (2.0 / 1024) + 512, side="right")


def test_ideal_transfer_is_linear():
    dnl, inl = linearity(transfer_codes({}))
    assert largest(dnl) < 1e-9
    assert largest(inl) < 1e-9


def test_one_moved_transition():
    # Transition 300 moved up 0.4 LSB: code 299 widens, code 300 narrows, and the
    # transition itself lies 0.4 LSB off the line
    dnl, inl = linearity(transfer_codes({300: 0.4}))
    print(f"DNL of codes 299 and 300: {dnl[298]:+.4f} {dnl[299]:+.4f}, INL at 300: {inl[299]:+.4f}")
    assert dnl[298] == pytest.approx(0.4, abs=0.02)
    assert dnl[299] == pytest.approx(-0.4, abs=0.02)
    assert inl[299] == pytest.approx(0.4, abs=0.02)
    assert largest(dnl) == pytest.approx(0.4, abs=0.02)
    assert largest(inl) == pytest.approx(0.4, abs=0.02)


def test_missing_code():
    # Transition 601 moved down a whole LSB onto 600: code 600 is missing
    dnl, inl = linearity(transfer_codes({601: -1.0}))
    assert dnl[599] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[600] == pytest.approx(1.0, abs=0.02)
    assert largest(dnl) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [-0.3, 0.5, 0.1], [0.5, -0.3], [-0.5, 0.3]])
def test_largest_takes_the_magnitude_in_either_order(values):
    assert largest(values) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_largest_of_nothing_fails(values):
    with pytest.raises(FigureError):
        largest(values)


@pytest.mark.parametrize("damage", ["short of the top", "short of the bottom", "out of range", "too few"])
def test_unusable_ramps_fail(damage):
    codes = list(transfer_codes({}))
    if damage == "short of the top":
        codes = [code for code in codes if code < 1023]
    elif damage == "short of the bottom":
        codes = [code for code in codes if code > 0]
    elif damage == "out of range":
        codes[100] = 1024
    else:
        codes = codes[:1000]
    with pytest.raises(FigureError):
        linearity(codes)
