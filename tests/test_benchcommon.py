"""Known answers for the worker count, the simulator slots and the CPU tally that the benches share."""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import benchcommon  # noqa: E402
from benchcommon import BenchError  # noqa: E402


def test_workers_from_the_environment_or_the_default(monkeypatch):
    monkeypatch.delenv("TEST_WORKERS", raising=False)
    assert benchcommon.workers("TEST_WORKERS", 2) == 2
    monkeypatch.setenv("TEST_WORKERS", "")
    assert benchcommon.workers("TEST_WORKERS", 2) == 2
    monkeypatch.setenv("TEST_WORKERS", " 5 ")
    assert benchcommon.workers("TEST_WORKERS", 2) == 5


@pytest.mark.parametrize("text", ["two", "1.5", "0", "-3"])
def test_garbled_or_zero_workers_fail(monkeypatch, text):
    monkeypatch.setenv("TEST_WORKERS", text)
    with pytest.raises(BenchError):
        benchcommon.workers("TEST_WORKERS", 2)


def most_at_once(threads):
    lock, running, peak = threading.Lock(), [0], [0]

    def job():
        with benchcommon.simulator_slot():
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    started = [threading.Thread(target=job) for _ in range(threads)]
    for thread in started:
        thread.start()
    for thread in started:
        thread.join()
    return peak[0]


def test_slots_bound_the_processes_over_every_pool(monkeypatch):
    monkeypatch.setattr(benchcommon, "_slots", None)
    assert most_at_once(4) == 4
    benchcommon.limit_simulators(2)
    assert most_at_once(6) == 2
    benchcommon.limit_simulators(1)
    assert most_at_once(3) == 1
    with pytest.raises(BenchError):
        benchcommon.limit_simulators(0)


def test_slot_is_given_back_when_the_run_fails(monkeypatch):
    monkeypatch.setattr(benchcommon, "_slots", None)
    benchcommon.limit_simulators(1)
    with pytest.raises(RuntimeError):
        with benchcommon.simulator_slot():
            raise RuntimeError("run failed")
    assert most_at_once(2) == 1


def test_tally_sums_each_part_and_counts_its_runs():
    tally = benchcommon.CpuTally()
    tally.add("chains", 12.5)
    tally.add("kicks", 300.0)
    tally.add("chains", 7.5)
    assert tally.parts == {"chains": (20.0, 2), "kicks": (300.0, 1)}
    assert tally.total() == 320.0
    assert tally.summary() == "chains 20.0 (2 runs), kicks 300.0 (1 run)"


@pytest.mark.parametrize("seconds", [-1.0, float("nan")])
def test_tally_refuses_a_negative_or_missing_figure(seconds):
    with pytest.raises(BenchError):
        benchcommon.CpuTally().add("chains", seconds)
