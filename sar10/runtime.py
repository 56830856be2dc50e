# Run-minutes of a sign-off run

import argparse
import sys
from pathlib import Path


class TimingError(RuntimeError):
    pass


def run_span(folder):
    """Minutes from the first to the last file written in one run folder, links not followed."""
    times = [path.lstat().st_mtime for path in Path(folder).rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise TimingError(f"{folder} holds {len(times)} files, too few to time")
    return (max(times) - min(times)) / 60


def bench_minutes(out):
    """{bench: [run-minutes of each run]} of a sign-off folder's spec check (out/spec/BENCH/RUN)."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise TimingError(f"{spec} is missing")
    minutes = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            minutes[bench.name] = [run_span(run) for run in runs]
    if not minutes:
        raise TimingError(f"{spec} holds no bench run")
    return minutes


def table(minutes):
    lines = [f"{'bench':<14} {'runs':>4} {'run-min':>8} {'longest':>8}"]
    for bench, runs in sorted(minutes.items(), key=lambda item: -sum(item[1])):
        lines.append(f"{bench:<14} {len(runs):>4} {sum(runs):>8.1f} {max(runs):>8.1f}")
    lines.append(f"{'all':<14} {sum(map(len, minutes.values())):>4} {sum(map(sum, minutes.values())):>8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar10.runtime",
                                     description="Run-minutes of each bench, from the file times of its run folders")
    parser.add_argument("out", type=Path, nargs="+", help="sign-off output folder, such as build/signoff/sar10")
    args = parser.parse_args(argv)
    try:
        for out in args.out:
            print(f"{out}:")
            print(table(bench_minutes(out)), flush=True)
    except (RuntimeError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
