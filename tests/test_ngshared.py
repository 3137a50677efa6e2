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


def test_unknown_vector_fails(session):
    with pytest.raises(ngshared.SimulationError, match="no vector"):
        session.vector("nowhere")


def test_refused_command_fails(session):
    with pytest.raises(ngshared.SimulationError):
        session.command("source /nonexistent/deck.sp")


def test_missing_start_up_file_fails(session, tmp_path):
    with pytest.raises(ngshared.SimulationError, match="no start-up file"):
        session.start_up(tmp_path / ".spiceinit")
