"""Tables and progress of signoff sim runs of the converter benches."""

import argparse
import re
import sys
from pathlib import Path

from .conversions import read_codes
from .follow import FollowError, run_and_follow
from .offset import HELD_POINTS
from .session import NUMBER

OUT = Path("build/signoff")
CI_SAMPLES = 5
CONVERSION = re.compile(rf"input\s+({NUMBER}) mV expects code\s+(\d+) and gives\s+(\d+), error ({NUMBER}) LSB")
HELD = re.compile(rf"trimmed threshold ({NUMBER}) mV at vdd ({NUMBER}) V, vddd ({NUMBER}) V, ({NUMBER}) C")
TRIM = re.compile(r"trim code (\d+) \(sign (\d), magnitude (\d+)\)")
SAMPLE = re.compile(r"sample_(\d+)$")


class LogError(RuntimeError):
    pass


def figure(text, name):
    """The last 'name = number' of a log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise LogError(f"no line '{name} = number'")
    return float(found[-1])


def bench_logs(out, bench):
    """{run folder name: command.log} of one bench; a missing folder stops the report."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise LogError(f"{folder} is missing: signoff sim did not run the {bench} bench there")
    logs = {run.name: run / "command.log" for run in sorted(folder.iterdir()) if run.is_dir()}
    if not logs:
        raise LogError(f"{folder} holds no run")
    return logs


def conversions(text, count):
    """[(input mV, expected code, code, error)] of a conversions log."""
    rows = [(float(mv), int(want), int(got), int(float(error))) for mv, want, got, error in CONVERSION.findall(text)]
    if len(rows) != count:
        raise LogError(f"{len(rows)} conversions in the log, {count} listed")
    for _, want, got, error in rows:
        if got - want != error:
            raise LogError(f"code {got} against {want} is logged with error {error:+d}")
    worst = figure(text, "dc_error_lsb")
    if worst != max(abs(row[3]) for row in rows):
        raise LogError(f"dc_error_lsb = {worst:g} is not the largest logged error")
    return rows


def report_conversions(out, corner):
    logs = bench_logs(out, "conversions")
    if corner not in logs:
        raise LogError(f"no run at {corner} among {', '.join(logs)}")
    count = len(read_codes())
    for name, log in logs.items():
        if not log.is_file():
            raise LogError(f"{log} is missing")
        text = log.read_text(errors="replace")
        print(f"conversions, {name} ({log})")
        trim = TRIM.search(text)
        if trim:
            print(f"  trim code {trim[1]} (sign {trim[2]}, magnitude {trim[3]})")
        print(f"  {'input mV':>10} {'expected':>9} {'code':>5} {'error':>6}")
        for mv, want, got, error in conversions(text, count):
            print(f"  {mv:+10.3f} {want:9d} {got:5d} {error:+6d}")
        print(f"  dc_error_lsb = {figure(text, 'dc_error_lsb'):g}")


def held_thresholds(text):
    """[(point label, threshold mV)] of an offset log, one for each held point."""
    found = [(f"{float(vdd):g} V {float(temp):g} C", float(mv)) for mv, vdd, _, temp in HELD.findall(text)]
    if len(found) != len(HELD_POINTS):
        raise LogError(f"{len(found)} held thresholds in the log, {len(HELD_POINTS)} expected")
    return found


def report_offset(out, count=None):
    logs = bench_logs(out, "offset")
    samples = {}
    for name, log in logs.items():
        match = SAMPLE.search(name)
        if not match:
            raise LogError(f"run {name} is not a mismatch sample")
        samples[int(match[1])] = log
    if count is not None and sorted(samples) != list(range(1, count + 1)):
        raise LogError(f"the runs are seeds {', '.join(map(str, sorted(samples)))}, not 1 to {count}")
    failed = []
    header = None
    for seed in sorted(samples):
        log = samples[seed]
        try:
            if not log.is_file():
                raise LogError(f"{log} is missing")
            text = log.read_text(errors="replace")
            held = held_thresholds(text)
            before, after = figure(text, "offset_before_mv"), figure(text, "offset_after_mv")
            if abs(after - max(abs(mv) for _, mv in held)) > 0.0015:
                raise LogError(f"offset_after_mv = {after:g} is not the largest held magnitude")
            span = figure(text, "span_estimate_mv") if re.search(r"(?m)^span_estimate_mv\s*=", text) else None
        except LogError as error:
            failed.append(seed)
            print(f"seed {seed:3d}: {error}")
            continue
        if header is None:
            header = "".join(f" {label:>14}" for label, _ in held)
            print(f"{'seed':>8} {'before mV':>10} {'after mV':>9}{header} {'span mV':>8}")
        row = "".join(f" {mv:+14.3f}" for _, mv in held)
        span_text = "-" if span is None else f"{span:.3f}"
        print(f"{seed:4d}{' CI' if seed <= CI_SAMPLES else '   '} {before:+10.3f} {after:9.3f}{row} {span_text:>8}")
    if failed:
        raise LogError(f"no figures for seeds {', '.join(map(str, failed))}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    command = []
    if "--" in argv:
        argv, command = argv[:argv.index("--")], argv[argv.index("--") + 1:]
    parser = argparse.ArgumentParser(prog="python3 -m sar10.runs", usage="%(prog)s BENCH OUT [options] [-- COMMAND ...]",
                                     epilog="With a command after --, run it and show each run's steps as they end.")
    parser.add_argument("bench", choices=["conversions", "offset"])
    parser.add_argument("out", type=Path, help="output folder of signoff sim")
    parser.add_argument("--corner", default="tt", help="corner whose conversions must be there")
    parser.add_argument("--samples", type=int, help="number of offset seeds that must be there")
    args = parser.parse_args(argv)
    try:
        # Follow the runs while the command runs, whatever its status
        if command:
            status = run_and_follow(command, args.out, args.bench)
            if status:
                print(f"runs: {command[0]} exited with status {status}; the tables below decide", flush=True)
            print(flush=True)
        if args.bench == "conversions":
            report_conversions(args.out, args.corner)
        else:
            report_offset(args.out, args.samples)
    except (LogError, FollowError, OSError) as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
