import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import far_end_prbs7  # noqa: E402
from spice import prbs7  # noqa: E402


def levels(text, name):
    """The corner points of one source's pwl() in the deck as (time, value) arrays."""
    body = re.search(rf"(?ms)^{name} \S+ \S+ v = pwl\(time,(.*?)\)", text)[1].replace("+", " ")
    pairs = re.findall(r"(\S+)p, ([^,\s]+)", body)
    return np.array([float(t) * 1e-12 for t, _ in pairs]), np.array([float(v) for _, v in pairs])


def bits_at_centres(text, name, count):
    t, v = levels(text, name)
    centres = far_end_prbs7.START + (np.arange(count) + 0.5) * far_end_prbs7.UI
    return np.interp(centres, t, v)


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "far_end_prbs7.sp").read_text() == far_end_prbs7.deck()


def test_bits_follow_prbs7_over_three_periods():
    text = far_end_prbs7.deck()
    sent = bits_at_centres(text, "bfp", 3 * 127)
    assert np.all(np.abs(np.abs(sent) - 0.4) < 1e-9)
    assert np.array_equal(sent > 0, np.tile(prbs7(127), 3).astype(bool))
    assert np.array_equal(bits_at_centres(text, "bfn", 3 * 127), -sent)


def test_starts_at_mid_level_and_keeps_30_ps_edges():
    t, v = levels(far_end_prbs7.deck(), "bfp")
    assert v[0] == 0 and v[1] == 0 and t[1] == pytest.approx(far_end_prbs7.START)
    steps = np.diff(t)[np.abs(np.diff(v)) > 0.5]
    assert np.allclose(steps, 37.5e-12)
    assert np.all(np.diff(t) > 0)


def test_a_flipped_level_is_seen():
    garbled = far_end_prbs7.deck().replace("-0.4", "0.4", 1)
    assert not np.array_equal(bits_at_centres(garbled, "bfp", 127) > 0, prbs7(127).astype(bool))


def test_a_missing_source_fails():
    with pytest.raises(TypeError):
        levels(far_end_prbs7.deck().replace("bfn fn", "bxx fn"), "bfn")
