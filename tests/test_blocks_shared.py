import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402


def corner_files(tmp_path, cells="* The cells of bench model\nr1 a b 1k\n"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(cells)
    return header, netlist


def test_key_follows_the_cells_and_the_corner(tmp_path):
    header, netlist = corner_files(tmp_path)
    first = blocks.Blocks(header, netlist, tmp_path / "spec/model/tt", 2.5, 1.2, "tt")
    again = blocks.Blocks(header, netlist, tmp_path / "spec/lane/tt", 2.5, 1.2, "tt")
    assert blocks.inputs_key(first, "channel") == blocks.inputs_key(again, "channel")
    hot = blocks.Blocks(header, netlist, tmp_path / "spec/lane/tt", 2.375, 1.14, "ss_hot")
    assert blocks.inputs_key(hot, "channel") != blocks.inputs_key(first, "channel")
    key = blocks.inputs_key(first, "channel")
    netlist.write_text("* The cells of bench lane\nr1 a b 1k\n")
    assert blocks.inputs_key(again, "channel") == key
    netlist.write_text("* The cells of bench lane\nr1 a b 2k\n")
    assert blocks.inputs_key(again, "channel") != key


def test_second_bench_takes_the_first_runs(tmp_path, monkeypatch):
    header, netlist = corner_files(tmp_path)
    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    calls = []

    def measured(bench, log=print, channel="channel"):
        calls.append(bench.folder)
        bench.cpu["pulses"] = 12.0
        bench.correction = {"delay": 1e-12, "gain": 1.1}
        log("blocks: measured")
        return {"aperture": (-4e-12, -5e-12)}
    monkeypatch.setattr(blocks, "measure_here", measured)
    model = blocks.Blocks(header, netlist, tmp_path / "spec/model/tt", 2.5, 1.2, "tt")
    lane = blocks.Blocks(header, netlist, tmp_path / "spec/lane/tt", 2.5, 1.2, "tt")
    lines = []
    assert blocks.measure(model, log=lines.append) == {"aperture": (-4e-12, -5e-12)}
    assert blocks.measure(lane, log=lines.append) == {"aperture": (-4e-12, -5e-12)}
    assert calls == [model.folder]
    assert lane.correction == {"delay": 1e-12, "gain": 1.1}
    assert lane.cpu == {}
    assert "bench model" in lines[1] and "12 CPU s there" in lines[1]
    # another corner runs its own
    cold = blocks.Blocks(header, netlist, tmp_path / "spec/lane/ss_cold", 2.375, 1.14, "ss_cold")
    blocks.measure(cold, log=lines.append)
    assert calls == [model.folder, cold.folder]


def test_missing_input_fails(tmp_path):
    header, netlist = corner_files(tmp_path)
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        blocks.inputs_key(blocks.Blocks(header, netlist, tmp_path, 2.5, 1.2, "tt"), "channel")
