import os
import time

import pytest

from kutqa import bench, spice
from kutqa.bench import Step, StepError


def add(a, b=0):
    return a + b


def spin(seconds):
    """Burn CPU in the worker for about the given time, and return the worker's own count of it."""
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
    return time.process_time() - start


def broken(a):
    raise ValueError(f"no value for {a}")


def chain():
    return [Step("first", add, {"a": 1, "b": 2}), Step("second", add, {"b": 10}, {"a": "first"}),
            Step("third", add, {}, {"a": "second", "b": "first"}), Step("alone", add, {"a": 5})]


@pytest.mark.parametrize("count", [1, 3])
def test_steps_get_the_results_they_need(count):
    assert bench.run_steps(chain(), count) == {"first": 3, "second": 13, "third": 16, "alone": 5}


@pytest.mark.parametrize("count", [1, 2])
def test_each_step_prints_its_cpu(count, capsys):
    results = bench.run_steps([Step("busy", spin, {"seconds": 0.3}), Step("idle", add, {"a": 1})], count)
    lines = capsys.readouterr().err.strip().split("\n")
    assert sorted(line.split(":")[0] for line in lines) == ["busy", "idle"]
    busy = next(line for line in lines if line.startswith("busy"))
    assert busy.endswith("s of CPU")
    assert results["busy"] >= 0.3


def test_a_step_of_a_worker_counts_its_own_cpu():
    result, spent = bench.timed(spin, {"seconds": 0.2})
    assert 0.2 <= spent < 0.2 + 0.5 and spent >= result - 0.01


@pytest.mark.parametrize("count", [1, 2])
def test_a_failing_step_fails_the_run_and_stops_those_after_it(count, capsys):
    steps = [Step("bad", broken, {"a": 1}), Step("after", add, {}, {"a": "bad"})]
    with pytest.raises(StepError, match="bad: ValueError: no value for 1"):
        bench.run_steps(steps, count)
    assert "after:" not in capsys.readouterr().err


@pytest.mark.parametrize("steps", [[Step("a", add, {"a": 1}), Step("a", add, {"a": 2})],
                                   [Step("a", add, {}, {"a": "missing"})]])
def test_repeated_or_unknown_steps_fail(steps):
    with pytest.raises(StepError):
        bench.run_steps(steps, 1)


@pytest.mark.parametrize("count", [1, 2])
def test_steps_that_wait_on_each_other_fail(count):
    steps = [Step("a", add, {}, {"a": "b"}), Step("b", add, {}, {"a": "a"})]
    with pytest.raises(StepError, match="wait on each other"):
        bench.run_steps(steps, count)


def test_one_job_under_signoff_unless_asked(monkeypatch):
    monkeypatch.delenv("KUTQA_JOBS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert bench.jobs() == 1
    monkeypatch.setenv("KUTQA_JOBS", "4")
    assert bench.jobs() == 4
    monkeypatch.delenv("KUTQA_JOBS")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.jobs() == (os.cpu_count() or 1)


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("KUTQA_JOBS", "3")
    assert bench.jobs() == 3
    monkeypatch.delenv("KUTQA_JOBS")
    assert bench.jobs() >= 1
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("KUTQA_JOBS", bad)
        with pytest.raises(ValueError):
            bench.jobs()


def names(steps):
    return {step.name for step in steps}


def test_a_corner_runs_every_deck_and_receive_waits_for_the_transmit_source(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "supply", lambda: 1.8)
    steps = bench.characterisation_steps(tmp_path, (2, 1), extras=True, enable=True)
    found = names(steps)
    assert {"clock paths 2 Gb/s", "clock paths 1 Gb/s", "detector frames 2 Gb/s", "detector frames 1 Gb/s",
            "comparator staircase", "transmit retimer setup", "receive strobe 1 Gb/s", "receive word hand-off"} <= found
    waiting = [step for step in steps if step.needs]
    for step in steps:
        if step.name.startswith("receive") and "equivalent" in step.needs:
            assert step.needs["equivalent"] == "transmit crosstalk trial"
    assert all(step.name.startswith(("receive", "transmit")) for step in waiting)
    assert {step.name for step in steps if not step.needs} >= {"clock paths 2 Gb/s", "comparator staircase",
                                                               "transmit impedance", "transmit capture boundaries"}
    folders = [step.arguments["folder"] for step in steps if not step.needs]
    assert len(folders) == len(set(folders))


def test_a_sample_or_the_lane_runs_what_the_2_gbps_model_and_figures_need(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "supply", lambda: 1.8)
    steps = bench.characterisation_steps(tmp_path, (2,), extras=False, enable=False)
    found = names(steps)
    assert not any("1 Gb/s" in name for name in found)
    assert not {"transmit retimer setup", "transmit retimer hold", "transmit capture boundaries",
                "receive word hand-off"} & found
    paths = next(step for step in steps if step.name == "clock paths 2 Gb/s")
    assert paths.arguments["enable"] is False


def test_logic_steps_build_once_and_run_each_rate(tmp_path):
    steps = bench.logic_steps({}, tmp_path, (2, 1), low_duty=True)
    assert [step.name for step in steps if step.name.startswith("logic")].count("logic build") == 1
    assert all(step.needs.get("built") == "logic build" for step in steps if step.name.startswith("logic ") and
               step.name != "logic build")
    assert {"model 2 Gb/s", "model 1 Gb/s", "logic low duty"} <= names(steps)
    sample = bench.logic_steps({}, tmp_path, (2,), low_duty=False)
    assert names(sample) == {"logic build", "logic 2 Gb/s", "model 2 Gb/s"}


def test_a_sample_from_signoff_or_the_development_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.delenv("KUTQA_SAMPLE", raising=False)
    assert bench.sample_number() is None and bench.seed() == 1
    monkeypatch.setenv("KUTQA_SAMPLE", "3")
    assert bench.sample_number() == 3 and bench.seed() == 3
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    assert bench.sample_number() == 5 and bench.seed() == 5
