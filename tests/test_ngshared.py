import math

import pytest

from birsta import ngshared

# one libngspice instance serves the whole module, because the library keeps global state
RC_DECK = """* rc charge
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.end
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngshared")
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK)
    spice = ngshared.Session(folder / "ngspice.log")
    spice.command(f"source {deck}")
    return spice


def test_halts_and_resumes_with_known_answer(session):
    session.run_until(1e-6)
    time, out = session.vector("time"), session.vector("out")
    assert time[-1] >= 1e-6
    assert out[-1] == pytest.approx(1 - math.exp(-time[-1] / 1e-6), abs=0.01)

    session.run_until(3e-6)
    time, out = session.vector("time"), session.vector("out")
    assert out[-1] == pytest.approx(1 - math.exp(-time[-1] / 1e-6), abs=0.01)
    assert out[-1] > 0.9


def test_counters_of_a_known_run(session):
    session.run_until(4.9e-6)
    found = session.counters()
    # the rc run took at least one Newton iteration for each accepted point, and each point is counted once
    assert found["Accepted timepoints"] >= 50
    assert found["Transient iterations"] >= found["Accepted timepoints"]
    assert found["Transient timepoints"] == found["Accepted timepoints"] + found["Rejected timepoints"]


def test_counter_line_pattern():
    assert ngshared.COUNTER.match("Transient iterations = 17404").groups() == ("Transient iterations", "17404")
    assert ngshared.COUNTER.match("Accepted timepoints = 4e3").group(2) == "4e3"
    # a garbled line or a line of another kind is no counter
    assert ngshared.COUNTER.match("Transient iterations = many") is None
    assert ngshared.COUNTER.match("Total elapsed time (seconds) = 38.7") is None


def test_unknown_vector_fails(session):
    with pytest.raises(ngshared.SimulationError, match="no vector"):
        session.vector("nowhere")


def test_refused_command_fails(session):
    with pytest.raises(ngshared.SimulationError):
        session.command("source /nonexistent/deck.sp")


def test_missing_start_up_file_fails(session, tmp_path):
    with pytest.raises(ngshared.SimulationError, match="no start-up file"):
        session.start_up(tmp_path / ".spiceinit")

