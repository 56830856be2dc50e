# DC conversions after trim

import math
import sys

from .converter import LSB, ROOT, command

CODES = ROOT / "tests" / "cases" / "dc_codes.txt"


class CodeError(RuntimeError):
    pass


def read_codes(path=CODES):
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        for word in words:
            try:
                code = int(word)
            except ValueError:
                raise CodeError(f"{path.name} line {number}: {word!r} is not a code") from None
            if not 0 <= code <= 1023:
                raise CodeError(f"{path.name} line {number}: code {code} lies outside 0 to 1023")
            codes.append(code)
    if not codes:
        raise CodeError(f"{path.name} lists no code")
    return codes


def input_for_code(code):
    """Differential input in volts at the centre of a code."""
    return (code - 512 + 0.5) * LSB


def ideal_code(vdiff):
    return min(max(math.floor(vdiff / LSB) + 512, 0), 1023)


def code_errors(codes, expected):
    if len(codes) != len(expected):
        raise CodeError(f"{len(codes)} codes read for {len(expected)} conversions")
    errors = []
    for code, want in zip(codes, expected):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 1023:
            raise CodeError(f"unreadable code {code!r}")
        errors.append(code - want)
    return errors


def measure(converter, setup, args):
    report = converter.report
    codes = read_codes()
    result = converter.trim()
    report(f"trim code {result.word} (sign {result.sign}, magnitude {result.magnitude})")
    if result.out_of_range:
        report("trim code out of range")

    # Convert at the corner's own supply and temperature
    report(f"conversions at {setup.point}")
    found = []
    for code in codes:
        vdiff = input_for_code(code)
        found.append(converter.convert(result.word, vdiff, setup.point))
        error = found[-1] - ideal_code(vdiff)
        report(f"input {vdiff * 1e3:+9.3f} mV expects code {code:4d} and gives {found[-1]:4d}, error {error:+d} LSB")

    # Keep the codes beside the log
    lines = ["input_mv,expected,code"]
    lines += [f"{input_for_code(code) * 1e3:.4f},{code},{got}" for code, got in zip(codes, found)]
    (setup.folder / "dc_codes.csv").write_text("\n".join(lines) + "\n")

    errors = code_errors(found, [ideal_code(input_for_code(code)) for code in codes])
    print(f"dc_error_lsb = {max(map(abs, errors))}", flush=True)


if __name__ == "__main__":
    sys.exit(command("conversions", measure))
