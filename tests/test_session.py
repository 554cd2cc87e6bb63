import math

import pytest

from kutqa.session import Session, SessionError

DECK = """session test
vsource drive 0 dc 0
rseries drive out 1k
cload out 0 1p
.save v(out)
.end
"""


def test_an_altered_source_drives_the_rest_of_the_run(tmp_path):
    with Session(DECK, tmp_path, "rc", step=1e-12, stop=20e-9, max_step=10e-12) as session:
        session.run_to(5e-9)
        session.set({"vsource": 1.0})
        session.run_to(12e-9)
        one_tau = session.measure("one_tau", "find v(out) at=6.0e-9")
        before = session.measure("before", "find v(out) at=4.9e-9")
        session.set({"vsource": 0.0})
        session.run_to(15e-9)
        falling = session.measure("falling", "find v(out) at=13.0e-9")
    assert before == pytest.approx(0.0, abs=1e-3)
    assert one_tau == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert falling == pytest.approx(math.exp(-1) * (1 - math.exp(-7)), abs=0.02)


def test_a_failed_measure_raises(tmp_path):
    with Session(DECK, tmp_path, "rc", stop=20e-9) as session:
        session.run_to(2e-9)
        with pytest.raises(SessionError):
            session.measure("late", "find v(out) at=10e-9")


def test_time_only_runs_forward(tmp_path):
    with Session(DECK, tmp_path, "rc", stop=20e-9) as session:
        session.run_to(2e-9)
        with pytest.raises(SessionError):
            session.run_to(1e-9)
        with pytest.raises(SessionError):
            session.run_to(30e-9)


def test_a_broken_deck_raises(tmp_path):
    with pytest.raises(SessionError):
        with Session(DECK.replace("rseries drive out 1k", "rseries drive out"), tmp_path, "broken", stop=20e-9) as session:
            session.run_to(2e-9)
