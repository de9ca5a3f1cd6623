"""The lane's ngspice runner: results, its own CPU time, failures and time-outs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spice import SimulationError, run  # noqa: E402

DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op"


def test_a_good_deck_gives_its_vectors_and_its_cpu_time(tmp_path):
    data, log, cpu = run(tmp_path, "divider", DIVIDER, None, str(tmp_path / "empty.sp"), ["v(b)"])
    assert abs(data["v(b)"][0] - 0.5) < 1e-9
    assert cpu >= 0 and (tmp_path / "divider.log").exists()


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run(tmp_path, "broken", "xbad a b nosuchmodel\n.op", None, str(tmp_path / "empty.sp"), ["v(a)"])


def test_a_run_past_its_bound_fails(tmp_path):
    body = "v1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.tran 1f 1u"
    with pytest.raises(SimulationError, match="ran over"):
        run(tmp_path, "long", body, None, str(tmp_path / "empty.sp"), ["v(b)"], minutes=0.02)


@pytest.fixture(autouse=True)
def empty_netlist(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n")
