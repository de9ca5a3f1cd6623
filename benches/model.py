#!/usr/bin/env python3
"""The link model at the corner: block measurements, then cold lock, re-lock, drift and training on the model."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import Blocks, measure, write_params  # noqa: E402
from spice import ROOT, SimulationError, fail  # noqa: E402

MODEL = ROOT / "model" / "alfiq_model"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def model_run(params, name, *options, minutes=20):
    """One run of the link model; returns its figures and the text it wrote."""
    if not MODEL.exists():
        raise SimulationError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    try:
        done = subprocess.run([str(MODEL), name, "--params", str(params), *options], capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the model ran over {minutes} minutes ({name})")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if done.returncode != 0:
        raise SimulationError(f"the model failed ({name}): {done.stderr.strip()[-400:]}")
    return figures, done.stdout


def corner_blocks():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
        vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(f"{missing} is not set: run the bench through signoff")
    return Blocks(header, netlist, folder, vcc, vdd, corner)


def parameters(blocks):
    """The model's parameter file for this corner, from the block measurements."""
    params = measure(blocks, log=lambda line: print(line, flush=True))
    path = Path(blocks.folder) / "params.txt"
    write_params(params, path, f"link model parameters at {blocks.corner}, written by benches/blocks.py")
    print(f"blocks_cpu_s = {sum(blocks.cpu.values()):.0f}")
    return path


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    blocks = corner_blocks()
    try:
        path = parameters(blocks)
        for run in ("cold", "relock", "drift", "train"):
            _, text = model_run(path, run)
            print(text, end="", flush=True)
    except (SimulationError, ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
