import pytest

from addro import session, spice

DECK = """* rc
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1p
.end
"""


def test_advance_stops_at_the_end_of_the_transient(tmp_path):
    with session.Session(DECK, tmp_path, "rc", 1e-10) as run:
        run.start(["v(out)"], stop_big=5e-9)
        run.advance(4e-9)
        time, (out,) = run.waveforms(["v(out)"])
        assert time[-1] == pytest.approx(4e-9, abs=2e-10)
        with pytest.raises(spice.SimulationError):
            run.advance(2e-9)


def test_advance_needs_a_transient(tmp_path):
    with session.Session(DECK, tmp_path, "rc", 1e-10) as run:
        with pytest.raises(spice.SimulationError):
            run.advance(1e-9)
