# Progress of a signoff sim run

import functools
import re
import subprocess
from pathlib import Path

from .session import NUMBER

# Keep a line only if it marks a step: the trim's decisions, a conversion or a held
# threshold ending, a figure, a smaller step taken, or the bench stopping.
SHOWN = re.compile(rf"""(?x)^(
    trim\b | conversions\b | offset\b | model: |
    input \s+ {NUMBER} \s+ mV \s+ expects |
    (un)?trimmed \s+ threshold\b | repeating\b |
    \w+ \s* = \s* {NUMBER} \s*$ |
    .*\brerun \s+ with\b | .*\bstopped: | Traceback\b | \w+Error\b
)""")
POLL_SECONDS = 1.0
show_now = functools.partial(print, flush=True)


class FollowError(RuntimeError):
    pass


class Log:
    """The part of one run's command.log already read."""

    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.offset = 0
        self.rest = b""

    def new_lines(self, final=False):
        with open(self.path, "rb") as stream:
            stream.seek(0, 2)
            if stream.tell() < self.offset:
                self.offset, self.rest = 0, b""
            stream.seek(self.offset)
            data = stream.read()
        self.offset += len(data)
        lines = (self.rest + data).split(b"\n")
        self.rest = lines.pop()

        # Hand over a last line without its newline only once the writer is gone
        if final and self.rest:
            lines.append(self.rest)
            self.rest = b""
        return [line.decode(errors="replace").rstrip() for line in lines]


def run_logs(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        return {}
    return {run.name: run / "command.log" for run in sorted(folder.iterdir()) if (run / "command.log").is_file()}


def follow(process, out, bench, show=show_now, poll=POLL_SECONDS):
    """Show the steps of every run's log of bench under out until process has exited.

    Return the process's exit status. The wait is bounded only by the process, so a
    bench that never finishes is stopped by signoff's own time-out for it.
    """
    logs = {}
    while True:
        finished = process.poll() is not None

        # Pick up the runs started since the last look
        for name, path in run_logs(out, bench).items():
            if name not in logs:
                logs[name] = Log(name, path)
                show(f"{name}: log {path}")

        # Show what each log gained
        for log in logs.values():
            for line in log.new_lines(final=finished):
                if SHOWN.match(line):
                    show(f"{log.name}: {line}")

        if finished:
            break
        try:
            process.wait(poll)
        except subprocess.TimeoutExpired:
            pass

    if not logs:
        raise FollowError(f"no command.log appeared under {Path(out) / 'spec' / bench}")
    return process.returncode


def run_and_follow(command, out, bench, show=show_now, poll=POLL_SECONDS):
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        raise FollowError(f"{command[0]} did not start: {error}") from None
    try:
        return follow(process, out, bench, show, poll)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
