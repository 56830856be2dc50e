# DC conversions after trim

import math
import sys

from .converter import LSB, ROOT, command
from .model import model_conversions
from .parallel import run_tasks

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


def largest_error(codes, expected):
    return max(abs(error) for error in code_errors(codes, expected))


def measure(converter, setup, args):
    report = converter.report
    codes = read_codes()
    result = converter.trim()
    report(f"trim code {result.word} (sign {result.sign}, magnitude {result.magnitude})")
    if result.out_of_range:
        report("trim code out of range")

    # Convert at the corner's own supply and temperature, the conversions at once where
    # the converter has more than one process
    report(f"conversions at {setup.point}")

    def conversion(code):
        def run(say):
            vdiff = input_for_code(code)
            got = converter.convert(result.word, vdiff, setup.point)
            say(f"input {vdiff * 1e3:+9.3f} mV expects code {code:4d} and gives {got:4d}, "
                f"error {got - ideal_code(vdiff):+d} LSB")
            return got
        return run

    found = run_tasks([conversion(code) for code in codes], getattr(converter, "workers", 1), report)

    # Keep the codes beside the log
    write_codes(setup.folder / "dc_codes.csv", codes, found)

    expected = [ideal_code(input_for_code(code)) for code in codes]
    print(f"dc_error_lsb = {largest_error(found, expected)}", flush=True)
    return result.word, codes, found


def measure_with_model(converter, setup, args):
    """The conversions, then the model, noise off, on the same inputs with the same trim word."""
    word, codes, found = measure(converter, setup, args)
    model = model_conversions(setup, word, [input_for_code(code) for code in codes], converter.report)
    error = largest_error(model, found)
    write_codes(setup.folder / "dc_codes.csv", codes, found, model)
    for code, got, modelled in zip(codes, found, model):
        converter.report(f"code {code:4d}: transistors {got:4d}, model {modelled:4d}")
    print(f"model_error_lsb = {error}", flush=True)


def write_codes(path, codes, found, model=None):
    lines = ["input_mv,expected,code" + (",model" if model else "")]
    for index, (code, got) in enumerate(zip(codes, found)):
        lines.append(f"{input_for_code(code) * 1e3:.4f},{code},{got}" + (f",{model[index]}" if model else ""))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(command("conversions", measure_with_model))
