# ngspice session in pipe mode

import math
import os
import queue
import re
import select
import signal
import subprocess
import threading
import time
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
FATAL = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open|no such file"
    r"|^command '\w+' failed|failed!|not available or has zero length|can't find|could not find"
    r"|^too (?:few|many) parameters for subcircuit|message: .*(?:failed to|cannot open|mismatched)"
    r"|can not be reused", re.I)
QUESTION = re.compile(rb"y/n \?\s*$")
TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")

# ngspice buffers its stdout in a pipe, so the last lines of a batch would
# stay unread until the next command. stdbuf makes it flush every line.
COMMAND = ("stdbuf", "-oL", "ngspice", "-p")


class SimulationError(RuntimeError):
    pass


def parse_values(text, names):
    """The last 'name = number' of each name in an ngspice transcript."""
    found = {}
    for line in text.splitlines():
        line = PROMPT.sub("", line)
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"ngspice printed no value for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise SimulationError(f"ngspice printed {found[name]!r} for {name}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {found[name]!r} for {name}")
        values[name] = value
    return values


def check_transcript(text):
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError("ngspice: " + " / ".join(bad[:3]))


def check_temperature(text, temp):
    found = [float(value) for value in TEMPERATURE.findall(text)]
    if not found:
        raise SimulationError("ngspice ran no analysis")
    if any(abs(value - temp) > 0.01 for value in found):
        raise SimulationError(f"ngspice ran at {found[0]:g} C, not {temp:g} C")


class Session:
    """One ngspice process on one deck, driven run by run.

    Every run sets all of its parameters again, resets and sets the
    temperature, so it gives the same result whether it follows other runs
    in this process or starts a fresh one (fresh_process=True). The kit's
    mismatch draws depend only on the netlist and the seed, so both ways
    simulate the same sample.
    """

    def __init__(self, deck, *, cwd=None, env=None, fresh_process=False, command=COMMAND,
                 run_seconds=1800.0, line_limit=200000, log=None):
        self.deck = Path(deck).resolve()
        self.cwd = cwd
        self.env = env
        self.fresh_process = fresh_process
        self.command = list(command)
        self.run_seconds = run_seconds
        self.line_limit = line_limit
        self.log = open(log, "a") if log else None
        self.process = None
        self.batches = 0
        self.runs = 0
        self.starts = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def start(self):
        self.stop()
        self.starts += 1
        self.process = subprocess.Popen(
            self.command, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            cwd=self.cwd, env=self.env, bufsize=0)
        self.pending = b""
        text = self.batch([f"source {self.deck}"])
        if "Circuit:" not in text:
            raise SimulationError(f"ngspice did not load {self.deck}")

    def stop(self):
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            process.stdin.write(b"quit\n")
            process.stdin.close()
            process.wait(timeout=10)
        except (OSError, subprocess.TimeoutExpired):
            self.kill(process)
        process.stdout.close()

    def close(self):
        self.stop()
        if self.log:
            self.log.close()
            self.log = None

    @staticmethod
    def kill(process):
        if process.poll() is None:
            process.send_signal(signal.SIGKILL)
            process.wait()

    def batch(self, commands):
        """Send commands and return what ngspice printed until the echoed marker."""
        self.batches += 1
        marker = f"sar10_batch_{self.batches}_done"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        if self.log:
            self.log.write("".join(f">>> {command}\n" for command in commands))
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError as error:
            self.fail(f"ngspice stopped taking commands ({error})")

        lines = []
        deadline = time.monotonic() + self.run_seconds
        stream = self.process.stdout.fileno()
        while True:
            while b"\n" not in self.pending:
                left = deadline - time.monotonic()
                if left <= 0:
                    self.fail(f"ngspice gave no marker within {self.run_seconds:g} s", lines)
                ready, _, _ = select.select([stream], [], [], left)
                if not ready:
                    continue
                chunk = os.read(stream, 65536)
                if not chunk:
                    self.fail("ngspice exited", lines)
                self.pending += chunk.replace(b"\r", b"\n")

                # Stop at a question, which ngspice asks without a newline and then waits for
                if QUESTION.search(self.pending):
                    self.fail("ngspice asked: " + self.pending.decode(errors="replace").strip(), lines)
            raw, self.pending = self.pending.split(b"\n", 1)
            line = PROMPT.sub("", raw.decode(errors="replace"))
            if self.log:
                self.log.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
            if len(lines) > self.line_limit:
                self.fail(f"ngspice printed more than {self.line_limit} lines", lines)
        if self.log:
            self.log.flush()

        text = "\n".join(lines)
        try:
            check_transcript(text)
        except SimulationError:
            self.stop()
            raise
        return text

    def fail(self, message, lines=()):
        process, self.process = self.process, None
        if process is not None:
            self.kill(process)
            process.stdout.close()
        tail = " / ".join(line.strip() for line in lines[-3:] if line.strip())
        raise SimulationError(message + (f" after: {tail}" if tail else ""))

    def run(self, params, temp, analysis, measures, before=()):
        """One analysis; returns {name: value} of the measures.

        params maps each deck parameter to its value for this run, analysis is
        the command (such as 'tran 0.2n 288n') and measures maps each name to
        the rest of its meas line (such as 'find v(cmp) at=283.3n'). The
        commands in before go just ahead of the analysis.
        """
        if self.process is None or self.fresh_process:
            self.start()
        self.runs += 1
        kind = analysis.split()[0]
        commands = ["destroy all"]
        commands += [f"alterparam {name}={value:.10g}" for name, value in params.items()]
        commands += ["reset", f"option temp={temp:g}", "option noinit", *before, analysis]
        commands += [f"meas {kind} {name} {body}" for name, body in measures.items()]
        if measures:
            commands.append("print " + " ".join(measures))
        text = self.batch(commands)
        check_temperature(text, temp)
        return parse_values(text, [name.lower() for name in measures])


class SessionPool:
    """Up to size ngspice processes on one deck, each run taking a free one.

    Every run resets and sets all of its parameters and its temperature, so a run gives
    the same values in any process of the pool. Processes start only when no started
    one is free, so runs made one at a time keep to one process. The first process logs
    to log, the others to log with _2, _3 and so on before its suffix.
    """

    def __init__(self, deck, size, *, log=None, **options):
        if size < 1:
            raise ValueError(f"a pool of {size} sessions")
        self.deck = deck
        self.size = size
        self.log = None if log is None else Path(log)
        self.options = options
        self.sessions = []
        self.free = queue.LifoQueue()
        self.lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def log_path(self, index):
        if self.log is None or index == 0:
            return self.log
        return self.log.with_name(f"{self.log.stem}_{index + 1}{self.log.suffix}")

    def acquire(self):
        try:
            return self.free.get_nowait()
        except queue.Empty:
            pass
        with self.lock:
            if len(self.sessions) < self.size:
                session = Session(self.deck, log=self.log_path(len(self.sessions)), **self.options)
                self.sessions.append(session)
                return session
        return self.free.get()

    def run(self, *args, **kwargs):
        """Session.run on a free process of the pool."""
        session = self.acquire()
        try:
            return session.run(*args, **kwargs)
        finally:
            self.free.put(session)

    @property
    def runs(self):
        return sum(session.runs for session in self.sessions)

    @property
    def starts(self):
        return sum(session.starts for session in self.sessions)

    def close(self):
        for session in self.sessions:
            session.close()
