"""Bench model's own arithmetic: the second ladder's figures and parameter file."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402


def test_cold_figures_renamed_for_the_second_ladder():
    assert model.renamed("cold_lock_us") == "cold_lock_18db_us"
    assert model.renamed("cold_lock_p300_s1_us") == "cold_lock_18db_p300_s1_us"
    assert model.renamed("cold_lock_phase_fd_m300_s5_us") == "cold_lock_18db_phase_fd_m300_s5_us"
    assert model.renamed("cold_vref_ratio") == "cold_18db_vref_ratio"
    assert model.renamed("search_f_max_ghz") is None


class FakeBlocks:
    """pulses() as the block benches give them: boost b is the ramp (b + 1) x 0, 1, 2 mV."""

    def __init__(self):
        self.cpu = {"vco": 3.0}
        self.asked = None

    def pulses(self, ui, channel="channel"):
        self.asked = channel
        self.cpu["ctle_" + channel] = 5.0
        return np.arange(3) * ui, {boost: (boost + 1) * np.array([0.0, 1e-3, 2e-3]) for boost in range(8)}


def test_second_ladder_file_replaces_the_pulses_alone(tmp_path):
    path = tmp_path / "params.txt"
    lines = ["# measured", "corner tt", "ui 1e-10"] + [f"pulse_b{b} 9 9 9" for b in range(8)] + ["mixer_gain 6.5"]
    path.write_text("\n".join(lines) + "\n")
    blocks = FakeBlocks()
    lossier = model.lossier_parameters(blocks, path)
    assert blocks.asked == "channel_18db"
    text = lossier.read_text().splitlines()
    assert text[0].startswith("# the pulses of this file come from the ladder channel_18db")
    assert text[1:4] == lines[:3] and text[-1] == "mixer_gain 6.5"
    pulses = {line.split()[0]: [float(v) for v in line.split()[1:]] for line in text if line.startswith("pulse_b")}
    assert sorted(pulses) == [f"pulse_b{b}" for b in range(8)]
    # boost 0 and 7 in either order of size, each from its own boost
    assert pulses["pulse_b0"] == pytest.approx([0.0, 1e-3, 2e-3])
    assert pulses["pulse_b7"] == pytest.approx([0.0, 8e-3, 16e-3])


def test_second_ladder_needs_every_boost(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("corner tt\npulse_b8 1 2\n")
    with pytest.raises(KeyError):
        model.lossier_parameters(FakeBlocks(), path)
