# Comparison of two runs of a converter bench

import pytest

from sar10 import compare

OFFSET = """offset: corner tt, seed 1
trim code 41 (sign 1, magnitude 9)
untrimmed threshold {before} mV
trimmed threshold {held} mV at vdd 1.2 V, vddd 1.2 V, 27 C
trimmed threshold -0.150 mV at vdd 1.08 V, vddd 1.08 V, -40 C
offset_before_mv = {before}
offset_after_mv = 0.203
"""

RIPPLE = """trim word 63: quiet threshold +11.6367 LSB (+22.728 mV) within 0.0195 LSB
trim word 63: input placed at +12.1367 LSB, placement error at most 0.0195 LSB, quiet code {quiet}
ripple phase 0 (delay 330.33 ns), trim word 63: code 512, shift +0, input shift at bits 1 and 0 +0.0027 and {end} LSB
trim word 63, phase 2: threshold shift {shift} LSB within 0.0723 LSB
code_shift_lsb = 0
"""


def test_largest_difference_of_each_kind():
    reference = OFFSET.format(before="-7.109", held="-0.203")
    summary = compare.compare(reference, OFFSET.format(before="-7.059", held="-0.303"))
    assert summary["threshold_mv"][0] == 3
    assert summary["threshold_mv"][1] == pytest.approx(0.1)
    assert summary["figure"][1] == pytest.approx(0.05)
    assert summary["code"] == (1, 0, [])


@pytest.mark.parametrize("order", [("-0.0027", "-0.0427"), ("-0.0427", "-0.0027")])
def test_ripple_items_in_both_orders(order):
    summary = compare.compare(RIPPLE.format(quiet=512, end=order[0], shift="+0.1250"),
                              RIPPLE.format(quiet=512, end=order[1], shift="+0.2500"))
    assert summary["end_lsb"][:2] == (2, pytest.approx(0.04))
    assert summary["shift_lsb"][:2] == (1, pytest.approx(0.125))


def test_unequal_codes_are_listed():
    summary = compare.compare(RIPPLE.format(quiet=512, end="0", shift="0"), RIPPLE.format(quiet=513, end="0", shift="0"))
    assert summary["code"][2] == ["word 63 quiet: 512 against 513"]


@pytest.mark.parametrize("other", ["", OFFSET.format(before="-7.1", held="-0.2").replace("trim code", "trim word"),
                                   OFFSET.format(before="-7.1", held="-0.2").split("offset_after")[0]])
def test_logs_that_do_not_match_fail(other):
    with pytest.raises(compare.CompareError):
        compare.compare(OFFSET.format(before="-7.109", held="-0.203"), other)


def test_empty_reference_fails():
    with pytest.raises(compare.CompareError, match="no item"):
        compare.compare("nothing here\n", "nothing here\n")
