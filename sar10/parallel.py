# Independent runs of one bench at once

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# A bench runs at most this many simulations at once, each a single-threaded process,
# and never more than the cores that it may use and that other processes leave idle.
# Under the sign-off, which runs as many benches as there are cores, a bench thus runs
# its simulations in turn and does not slow the others; once the other benches have
# ended, its runs go at once. Which process makes a run does not change its values.
MOST_WORKERS = 5
LOAD = Path("/proc/loadavg")

_output = threading.Lock()


def available_cores():
    """Cores that this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def running_elsewhere(load=None):
    """Tasks running or ready to run on the machine now, less the one that reads the count."""
    try:
        fields = (LOAD if load is None else load).read_text().split()
        running = int(fields[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        # Without the instantaneous count, take the one-minute average
        return int(os.getloadavg()[0])
    return max(0, running - 1)


def idle_cores():
    return max(1, available_cores() - running_elsewhere())


def worker_count(most=MOST_WORKERS):
    """Simulations to run at once now: at least one, at most most, the cores left idle."""
    return max(1, min(most, idle_cores()))


def say(text):
    """Print one line whole, whichever thread prints it."""
    with _output:
        sys.stdout.write(f"{text}\n")
        sys.stdout.flush()


def run_tasks(tasks, workers, report):
    """The results of tasks, each a callable that takes a report function, in the tasks' order.

    With one worker the tasks run in turn and report as they go. With more they run at
    once, and each task's lines are reported as one block, in the tasks' order, after all
    have ended. The first task in order that failed raises its error then; tasks not yet
    started when a failure is seen do not start.
    """
    tasks = list(tasks)
    if workers <= 1 or len(tasks) <= 1:
        return [task(report) for task in tasks]

    def buffered(task):
        lines = []
        try:
            return task(lines.append), lines, None
        except Exception as error:
            return None, lines, error

    outcomes = []
    with ThreadPoolExecutor(max_workers=min(workers, len(tasks))) as pool:
        futures = [pool.submit(buffered, task) for task in tasks]
        for index, future in enumerate(futures):
            outcome = future.result()
            outcomes.append(outcome)
            if outcome[2] is not None:
                for later in futures[index + 1:]:
                    later.cancel()
                break
    results = []
    for result, lines, error in outcomes:
        for line in lines:
            report(line)
        if error is not None:
            raise error
        results.append(result)
    return results
