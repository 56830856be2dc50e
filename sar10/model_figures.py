# Dynamic and static figures of a code record

import math

import numpy as np

CODES = 1024
LSB = 2.0 / CODES
FULL_SCALE = 1.0


class FigureError(RuntimeError):
    pass


def check_codes(codes, least=1):
    """The codes as integers; an empty, short, non-integer or out-of-range record stops the figure."""
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise FigureError("the code record is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise FigureError(f"the code record holds {array.size} codes, fewer than {least}")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise FigureError("the code record holds a value that is not a whole number")
    if array.min() < 0 or array.max() > CODES - 1:
        raise FigureError(f"a code lies outside 0 to {CODES - 1}")
    return array.astype(int)


def sine_inputs(count, cycles, amplitude_dbfs, phase=0.0):
    """Differential inputs in volts of a coherently sampled sine, one per conversion."""
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count / 2:
        raise FigureError(f"{cycles} cycles in {count} samples is not coherent sampling")
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def sndr(codes, cycles):
    """SNDR in dB of a coherent sine record with cycles periods: the signal bin against every other bin but DC."""
    record = check_codes(codes, least=16)
    count = record.size
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count / 2:
        raise FigureError(f"{cycles} cycles in {count} samples is not coherent sampling")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2

    # Count each bin once for both its frequencies, the Nyquist bin of an even record once
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if not signal > 0:
        raise FigureError("the record holds no signal at the sine's bin")
    if not rest > 0:
        raise FigureError("the record holds no noise or distortion, so the SNDR is unbounded")
    return 10 * math.log10(signal / rest)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def ramp_inputs(per_code, margin_codes=4):
    """A rising ramp in volts, per_code inputs an LSB, from margin_codes below full scale to as far above."""
    if per_code < 1 or margin_codes < 1:
        raise FigureError("a ramp needs at least one input a code and a margin")
    count = (CODES + 2 * margin_codes) * per_code
    start = -FULL_SCALE - margin_codes * LSB
    return start + (np.arange(count) + 0.5) * LSB / per_code


def linearity(codes):
    """DNL and INL in LSB of each code from the histogram of a uniform ramp record.

    Codes 0 and 1023 are open-ended and left out. The code widths are scaled to
    their mean, so the line runs through the first and last transitions (end
    points). DNL[k] belongs to code k and INL[k] to the transition into code k,
    both for k = 1 to 1022; a missing code has a DNL of -1.
    """
    record = check_codes(codes, least=CODES)
    counts = np.bincount(record, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise FigureError("the ramp does not reach both end codes")
    widths = counts[1:-1].astype(float)
    mean = widths.mean()
    dnl = widths / mean - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl


def largest(values):
    """The largest magnitude of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FigureError("no finite figure to take the largest of")
    return float(np.max(np.abs(values)))
