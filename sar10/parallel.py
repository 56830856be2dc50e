# Independent runs of one bench at once

import os
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

# A bench runs at most this many simulations at once, each a single-threaded process,
# never more than the cores that it may use, and it starts one more only while a core is
# left idle by every other process. Under the sign-off, which runs as many benches as
# there are cores, a bench thus runs its simulations in turn and does not slow the
# others; as the other benches end, its runs go side by side. Which process makes a run
# does not change its values.
MOST_WORKERS = 5
LOAD = Path("/proc/loadavg")
# Seconds between two looks at the idle cores, long enough for a run just started to be
# counted as running
POLL_SECONDS = 2.0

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


def spare_cores():
    """Cores that this process may use and that no task is running on now; zero or less when all are busy."""
    return available_cores() - running_elsewhere()


def most_workers(most=MOST_WORKERS):
    """The most simulations that a bench may run at once: most, and no more than its cores."""
    return max(1, min(most, available_cores()))


def say(text):
    """Print one line whole, whichever thread prints it."""
    with _output:
        sys.stdout.write(f"{text}\n")
        sys.stdout.flush()


def run_tasks(tasks, most, report, spare=None):
    """The results of tasks, each a callable that takes a report function, in the tasks' order.

    With most at 1 the tasks run in turn and report as they go. Otherwise the first task
    starts at once and, every POLL_SECONDS or when a task ends, one more starts while fewer
    than most run and spare() (spare_cores by default) finds an idle core. Each task's
    lines are then reported as one block, in the tasks' order, after all have ended. The
    first task in order that failed raises its error then; once a task has failed no
    other starts.
    """
    spare = spare_cores if spare is None else spare
    tasks = list(tasks)
    if most <= 1 or len(tasks) <= 1:
        return [task(report) for task in tasks]

    def buffered(task):
        lines = []
        try:
            return task(lines.append), lines, None
        except Exception as error:
            return None, lines, error

    outcomes, waiting, running, failed = {}, list(enumerate(tasks)), {}, False
    with ThreadPoolExecutor(max_workers=min(most, len(tasks))) as pool:
        while running or (waiting and not failed):
            if waiting and not failed and (not running or (len(running) < most and spare() >= 1)):
                index, task = waiting.pop(0)
                running[pool.submit(buffered, task)] = index
            done, _ = wait(running, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
            for future in done:
                index = running.pop(future)
                outcomes[index] = future.result()
                failed = failed or outcomes[index][2] is not None

    results = []
    for index in sorted(outcomes):
        result, lines, error = outcomes[index]
        for line in lines:
            report(line)
        if error is not None:
            raise error
        results.append(result)
    return results
