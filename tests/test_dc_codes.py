# Coverage of the DC codes

import itertools

import pytest

from sar10.conversions import CODES, CodeError, read_codes

CASES = CODES.parent
BITS = range(10)


def missing_bits(codes):
    """Bits that hold one value in every code."""
    return [bit for bit in BITS if len({code >> bit & 1 for code in codes}) < 2]


def hidden_swaps(codes):
    """Pairs of bits that are equal in every code, so exchanging them moves no code."""
    return [(low, high) for low, high in itertools.combinations(BITS, 2)
            if all((code >> low & 1) == (code >> high & 1) for code in codes)]


def converted(code, weights):
    """Ideal search on bit weights in LSB, input at the centre of the code."""
    level = code + 0.5
    kept = 0
    for bit in reversed(BITS):
        trial = kept | 1 << bit
        if level >= sum(weights[index] for index in BITS if trial >> index & 1):
            kept = trial
    return kept


def check_codes(path):
    codes = read_codes(path)
    print(f"{path.name}: {len(codes)} codes, {codes}")
    assert len(codes) == 8, f"{len(codes)} codes listed"
    assert not missing_bits(codes), f"bits {missing_bits(codes)} never change"
    assert not hidden_swaps(codes), f"swaps {hidden_swaps(codes)} move no code"

    # Keep one code near each end, inside the top-plate window
    assert 16 <= min(codes) <= 32, f"lowest code {min(codes)}"
    assert 991 <= max(codes) <= 1007, f"highest code {max(codes)}"
    steps = [high - low for low, high in zip(sorted(codes), sorted(codes)[1:])]
    assert max(steps) <= 200, f"gap of {max(steps)} codes"
    return codes


def test_project_codes_cover_every_bit():
    codes = check_codes(CODES)
    assert sorted(code & 7 for code in codes) == list(range(8))


def test_helpers_on_known_codes():
    assert missing_bits([16, 150, 300, 450, 600, 750, 900, 1008]) == [0]
    assert missing_bits([0, 1023]) == []
    assert missing_bits([5, 5]) == list(BITS)
    assert hidden_swaps([0b0000000011, 0b1111111100]) == [(0, 1)] + [
        pair for pair in itertools.combinations(range(2, 10), 2)]
    assert hidden_swaps([0b01, 0b10]) == [pair for pair in itertools.combinations(range(2, 10), 2)]


def test_ideal_search_on_binary_weights():
    weights = [1 << bit for bit in BITS]
    assert all(converted(code, weights) == code for code in range(1024))


def test_crossed_bit_drivers_move_two_codes_by_two():
    # Bit 2 drives the two-unit group and bit 1 the four-unit group
    weights = [1 << bit for bit in BITS]
    weights[1], weights[2] = 4, 2
    codes = read_codes(CODES)
    errors = {code: converted(code, weights) - code for code in codes}
    print(f"errors under crossed drivers: {errors}")
    assert max(errors.values()) == 2
    assert sorted(code for code, error in errors.items() if error == 2) == [754, 899]
    assert min(errors.values()) >= 0


def test_even_codes_fail():
    with pytest.raises(AssertionError, match=r"bits \[0\] never change"):
        check_codes(CASES / "dc_codes_even.txt")


def test_unchanging_high_bit_fails():
    with pytest.raises(AssertionError, match=r"bits \[9\] never change"):
        check_codes(CASES / "dc_codes_low_half.txt")


def test_garbled_file_fails():
    with pytest.raises(CodeError, match="is not a code"):
        check_codes(CASES / "dc_codes_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_codes(tmp_path / "dc_codes.txt")
