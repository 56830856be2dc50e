# Real-number model runs in Icarus

import math
import shutil

import pytest

from sar10.conversions import largest_error
from sar10.model import model_trim
from sar10.model_icarus import MODEL, ModelError, ModelRun, override_flags, read_codes, write_stimulus

LSB = 2.0 / 1024
UNIT = 3.6e-15


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is missing")


def ideal(**changes):
    """Binary arrays, a 1.0 V reference and no offset, trim, noise or supply term."""
    values = {"VREF_V": 1.0, "VCM_V": 0.65, "UNIT_F": UNIT, "TERM_P_F": UNIT, "TERM_N_F": UNIT, "ATTEN_F": 0.97e-12,
              "TEMP_C": 27.0, "VOS_V": 0.0, "NOISE_V": 0.0, "SUPPLY_SENS": 0.0, "VDDA_V": 1.2}
    values |= {f"BIT_{side}{bit}_F": UNIT * 2 ** bit for side in "PN" for bit in range(10)}
    values |= {f"TRIM_W{bit}_V": 0.0 for bit in range(5)}
    return values | changes


def ideal_code(volts):
    return min(max(math.floor((volts + 1.0) / LSB), 0), 1023)


def convert(tmp_path, inputs, word=0, supplies=None, **changes):
    run = ModelRun(tmp_path, "test", ideal(**changes), noise=False)
    return run.convert(inputs, supplies or [1.2] * len(inputs), word)


def test_ideal_model_gives_the_ideal_transfer(tmp_path):
    inputs = [(code - 512 + 0.5) * LSB for code in range(1024)] + [-1.2, 1.2]
    codes = convert(tmp_path, inputs)
    print(f"{len(codes)} conversions, first {codes[:4]}, last {codes[-6:]}")
    assert codes == [ideal_code(volts) for volts in inputs]


def test_inputs_reach_the_model_exactly(tmp_path):
    # 1 nV either side of the transitions into codes 1, 512 and 1000
    inputs = [(code - 512) * LSB + side * 1e-9 for code in (1, 512, 1000) for side in (-1, 1)]
    assert convert(tmp_path, inputs) == [0, 1, 511, 512, 999, 1000]


def test_offset_moves_the_codes_down(tmp_path):
    # A threshold 3 LSB up: cmp is high only where the input lies above trial plus threshold
    inputs = [(code - 512 + 0.5) * LSB for code in (100, 512, 900)]
    assert convert(tmp_path, inputs, VOS_V=3 * LSB) == [97, 509, 897]
    assert convert(tmp_path, inputs, VOS_V=-3 * LSB) == [103, 515, 903]


def test_trim_sign_and_weight(tmp_path):
    # Word 32 + 4 moves the threshold up by W2, word 4 down by W2
    inputs = [(code - 512 + 0.5) * LSB for code in (200, 700)]
    weights = {"TRIM_W2_V": 2 * LSB, "TRIM_W0_V": 7 * LSB}
    assert convert(tmp_path, inputs, 32 | 4, **weights) == [198, 698]
    assert convert(tmp_path, inputs, 4, **weights) == [202, 702]


def test_supply_sensitivity_sign(tmp_path):
    # 10 mV/V of threshold a volt of vdda: 1.2 V + 0.39 V puts it 2 LSB up
    inputs = [(300 - 512 + 0.5) * LSB] * 2
    slope = 2 * LSB / 0.39
    assert convert(tmp_path, inputs, supplies=[1.2, 1.59], SUPPLY_SENS=slope) == [300, 298]


def test_trim_of_a_known_offset(tmp_path):
    # 5.5 mV of offset and weights of 1, 2, 4, 8 and 16 mV: the search keeps magnitude 5
    weights = {f"TRIM_W{bit}_V": 1e-3 * 2 ** bit for bit in range(5)}
    run = ModelRun(tmp_path, "trim", ideal(VOS_V=5.5e-3, **weights), noise=False)
    assert model_trim(run, 1.2, report=print).word == 5
    run = ModelRun(tmp_path, "trim", ideal(VOS_V=-5.5e-3, **weights), noise=False)
    assert model_trim(run, 1.2, report=print).word == 32 | 5


def test_noise_spreads_the_codes(tmp_path):
    # 2 LSB rms of comparator noise at a code centre: codes spread over several LSB
    inputs = [0.5 * LSB] * 200
    run = ModelRun(tmp_path, "noisy", ideal(NOISE_V=2 * LSB), noise=True, seed=3)
    codes = run.convert(inputs, [1.2] * len(inputs), 0)
    spread = max(codes) - min(codes)
    print(f"codes {min(codes)} to {max(codes)}")
    assert 4 <= spread <= 20
    assert abs(sum(codes) / len(codes) - 512) < 1


@pytest.mark.parametrize("text, count", [(None, 2), ("12\n", 2), ("12\nx\n", 2), ("12\n1024\n", 2), ("12\n-1\n", 2),
                                         ("", 1), ("12\n13\n14\n", 2)])
def test_missing_or_garbled_codes_fail(tmp_path, text, count):
    path = tmp_path / "codes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        read_codes(path, count)


def test_parameters_must_all_be_given():
    values = ideal()
    del values["ATTEN_F"]
    with pytest.raises(ModelError):
        override_flags(values, False, 1, 1)
    with pytest.raises(ModelError):
        override_flags(ideal(VOS_V=float("nan")), False, 1, 1)


def test_stimulus_lengths_must_agree(tmp_path):
    with pytest.raises(ModelError):
        write_stimulus(tmp_path / "inputs.hex", [0.0, 0.1], [1.2])
    with pytest.raises(ModelError):
        write_stimulus(tmp_path / "inputs.hex", [float("inf")], [1.2])


def test_model_against_transistor_codes_in_either_order():
    assert largest_error([17, 150, 298], [16, 150, 300]) == 2
    assert largest_error([16, 150, 300], [17, 150, 298]) == 2
    assert largest_error([300, 150, 16], [298, 150, 17]) == 2
    with pytest.raises(RuntimeError):
        largest_error([16, 150], [16, 150, 300])
    with pytest.raises(RuntimeError):
        largest_error([16, None, 300], [16, 150, 300])
