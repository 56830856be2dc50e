# Independent runs at once: the task runner, the session pool and the ripple bench's predictions

import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from sar10.converter import ROOT
from sar10 import parallel
from sar10.parallel import most_workers, running_elsewhere, run_tasks, spare_cores
from sar10.ripple import predicted_shift
from sar10.session import SessionPool, SimulationError

CASES = ROOT / "tests" / "cases"
STEADY = "tran 1n 10n"
CURRENTS = {"drain1": "find i(vdrain1) at=5n"}


def task(value, lines=("a", "b"), wait=None):
    def run(say):
        if wait is not None:
            wait.wait(timeout=10)
        for line in lines:
            say(f"{value}: {line}")
        return value * 10
    return run


def failing(message):
    def run(say):
        say(f"before {message}")
        raise RuntimeError(message)
    return run


def idle(count=8):
    return lambda: count


@pytest.mark.parametrize("most", [1, 3])
def test_results_and_lines_keep_the_tasks_order(most):
    lines = []
    assert run_tasks([task(3), task(1), task(2)], most, lines.append, spare=idle()) == [30, 10, 20]
    assert lines == ["3: a", "3: b", "1: a", "1: b", "2: a", "2: b"]


def test_tasks_run_at_once_on_idle_cores():
    # Each task waits until all three have started, so one at a time would time out
    start = threading.Barrier(3)

    def meet(value):
        def run(say):
            start.wait(timeout=10)
            return value
        return run

    assert run_tasks([meet(1), meet(2), meet(3)], 3, print, spare=idle()) == [1, 2, 3]


def counting(count):
    """count tasks that record the most of them that ran at once."""
    lock, now, most = threading.Lock(), [0], [0]

    def one(value):
        def run(say):
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.3)
            with lock:
                now[0] -= 1
            return value
        return run

    return [one(value) for value in range(count)], most


def test_busy_cores_run_the_tasks_in_turn(monkeypatch):
    monkeypatch.setattr(parallel, "POLL_SECONDS", 0.05)
    tasks, most = counting(4)
    assert run_tasks(tasks, 4, print, spare=idle(0)) == [0, 1, 2, 3]
    assert most[0] == 1


def test_no_more_than_most_run_at_once(monkeypatch):
    monkeypatch.setattr(parallel, "POLL_SECONDS", 0.05)
    tasks, most = counting(6)
    assert run_tasks(tasks, 2, print, spare=idle(8)) == list(range(6))
    assert most[0] == 2


def test_cores_that_free_up_take_more_tasks(monkeypatch):
    # No core is idle at first, then four are
    monkeypatch.setattr(parallel, "POLL_SECONDS", 0.05)
    looks = []

    def spare():
        looks.append(1)
        return 0 if len(looks) < 3 else 4

    tasks, most = counting(6)
    assert run_tasks(tasks, 5, print, spare=spare) == list(range(6))
    assert most[0] >= 2


def test_a_failure_raises_after_the_lines_before_it():
    lines = []
    with pytest.raises(RuntimeError, match="second"):
        run_tasks([task(1), failing("second"), task(3)], 2, lines.append, spare=idle())
    assert lines[:3] == ["1: a", "1: b", "before second"]
    assert "3: a" not in lines
    with pytest.raises(RuntimeError, match="first"):
        run_tasks([failing("first"), failing("second")], 1, lines.append)


def test_no_task_starts_after_a_failure(monkeypatch):
    monkeypatch.setattr(parallel, "POLL_SECONDS", 0.05)
    started = []

    def mark(value):
        def run(say):
            started.append(value)
            return value
        return run

    with pytest.raises(RuntimeError, match="first"):
        run_tasks([failing("first"), mark(2), mark(3)], 3, print, spare=idle(0))
    assert started == []


def test_most_workers_is_bounded_by_the_cores():
    assert most_workers(1) == 1
    assert 1 <= most_workers(64) <= 64
    assert most_workers(0) == 1


def test_running_tasks_are_read_from_the_load_file(tmp_path):
    load = tmp_path / "loadavg"
    load.write_text("7.50 6.10 5.00 9/412 12345\n")
    assert running_elsewhere(load) == 8
    load.write_text("0.10 0.10 0.10 1/412 12345\n")
    assert running_elsewhere(load) == 0


def test_spare_cores_subtract_the_running_tasks(tmp_path, monkeypatch):
    load = tmp_path / "loadavg"
    monkeypatch.setattr(parallel, "available_cores", lambda: 8)
    monkeypatch.setattr(parallel, "LOAD", load)
    for running, expected in ((1, 8), (4, 5), (9, 0), (20, -11)):
        load.write_text(f"1.0 1.0 1.0 {running}/300 1\n")
        assert spare_cores() == expected


def test_a_garbled_load_file_falls_back_to_the_average(tmp_path, monkeypatch):
    load = tmp_path / "loadavg"
    load.write_text("garbled\n")
    monkeypatch.setattr(parallel.os, "getloadavg", lambda: (3.7, 0.0, 0.0))
    assert running_elsewhere(load) == 3


@pytest.fixture
def deck(tmp_path):
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf must be installed")
    path = tmp_path / "resistors.sp"
    path.write_text(f"* pool check\n.temp 27\n.include {CASES / 'session_resistors.sp'}\n.end\n")
    return path


def test_pool_runs_give_the_values_of_one_session(tmp_path, deck):
    gates = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    with SessionPool(deck, 1, cwd=tmp_path, log=tmp_path / "one.log") as one:
        alone = [one.run({"vgate": gate}, 27.0, STEADY, CURRENTS)["drain1"] for gate in gates]
        assert one.starts == 1
    with SessionPool(deck, 3, cwd=tmp_path, log=tmp_path / "pool.log") as pool:
        with ThreadPoolExecutor(max_workers=3) as threads:
            together = list(threads.map(lambda gate: pool.run({"vgate": gate}, 27.0, STEADY, CURRENTS)["drain1"], gates))
        assert pool.runs == len(gates)
        assert 1 <= pool.starts <= 3
    assert together == alone
    assert alone[1] == pytest.approx(0.6e-3, rel=1e-6)
    logs = sorted(path.name for path in tmp_path.glob("pool*.log"))
    assert logs[0] == "pool.log" and set(logs[1:]) <= {"pool_2.log", "pool_3.log"}


def test_runs_one_at_a_time_keep_to_one_process(tmp_path, deck):
    with SessionPool(deck, 4, cwd=tmp_path, log=tmp_path / "pool.log") as pool:
        for gate in (0.6, 0.7, 0.6):
            pool.run({"vgate": gate}, 27.0, STEADY, CURRENTS)
        assert pool.starts == 1


def test_pool_passes_on_a_failed_run_and_goes_on(tmp_path, deck):
    with SessionPool(deck, 2, cwd=tmp_path, log=tmp_path / "pool.log") as pool:
        with pytest.raises(SimulationError, match="not found"):
            pool.run({"vgates": 0.6}, 27.0, STEADY, CURRENTS)
        assert pool.run({"vgate": 0.6}, 27.0, STEADY, CURRENTS)["drain1"] == pytest.approx(0.6e-3, rel=1e-6)


def test_pool_of_no_session_is_refused(tmp_path):
    with pytest.raises(ValueError):
        SessionPool(tmp_path / "deck.sp", 0)


@pytest.mark.parametrize("word, direction, expected", [(63, -1, 0.9), (63, 1, -0.9), (31, -1, -0.9), (31, 1, 0.9)])
def test_predicted_shift_follows_the_trim_sign_and_ripple_direction(word, direction, expected):
    # Reference: trim word 63 with vdda falling shifted the threshold by +0.9 LSB
    assert predicted_shift(0.9, word, direction, -1) == pytest.approx(expected)
