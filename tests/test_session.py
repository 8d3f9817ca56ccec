import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

DIVIDER = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n"


class Corner:
    def __init__(self, folder):
        self.folder = folder


def test_rounds_keep_the_circuit(tmp_path):
    session = spice.Session(Corner(tmp_path), "divider", DIVIDER)
    first = session.run(["op", "let vb = v(b)", 'echo "vb = $&vb"'])
    assert first["vb"] == pytest.approx(0.75, rel=1e-6)
    second = session.run(["alter v1 dc=2", "op", "let vb = v(b)", 'echo "vb = $&vb"'])
    # the second round sees the first round's change of the source, not a fresh circuit
    assert second["vb"] == pytest.approx(1.5, rel=1e-6)
    session.close()
    assert "end_of_round_2" in (tmp_path / "divider" / "divider.log").read_text()


def test_an_error_in_a_round_fails(tmp_path):
    session = spice.Session(Corner(tmp_path), "divider", DIVIDER)
    with pytest.raises(spice.SimulationError):
        session.run(["alter r9 r=1", "op"])
    session.close()


def test_an_ended_process_fails(tmp_path):
    session = spice.Session(Corner(tmp_path), "divider", DIVIDER)
    with pytest.raises(spice.SimulationError):
        session.run(["quit"])
    # closing what has ended raises nothing of its own over the round's error
    session.close()
