#!/usr/bin/env python3
"""The link model at the corner: block measurements, then cold lock, FD pull-in, re-lock, drift and training on the
model; at tt also cold lock on the ladder with 18 dB at 5 GHz."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# numpy's BLAS in one thread: a bench is one process a corner, and its threads cost CPU, not time (a 7 CPU s
# solve in OpenBLAS's threads took 5 ms in one)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import UI_NOMINAL, Blocks, measure, write_params  # noqa: E402
from spice import ROOT, SimulationError, fail  # noqa: E402

MODEL = ROOT / "model" / "alfiq_model"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
RUNS = ("cold", "pullin", "relock", "train-drift")   # train-drift: train and drift from one training
LOSSIER = "channel_18db"       # the second ladder, 18 dB at 5 GHz, for the loss margin at tt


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


def timed_run(params, name, *options):
    """model_run, and the CPU seconds the model took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, text = model_run(params, name, *options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def renamed(name, ladder="18db"):
    """A cold run's figure on the second ladder: cold_lock_p300_s1_us becomes cold_lock_18db_p300_s1_us."""
    for prefix in ("cold_lock_", "cold_"):
        if name.startswith(prefix):
            return f"{prefix}{ladder}_{name[len(prefix):]}"
    return None


def source_commit():
    """The commit the bench runs from, marked when the worktree differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if changed else "")


def corner_blocks():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
        vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(f"{missing} is not set: run the bench through signoff")
    return Blocks(header, netlist, folder, vcc, vdd, corner)


def parameters(blocks, commit):
    """The model's parameter file for this corner, from the block measurements."""
    params = measure(blocks, log=lambda line: print(line, flush=True))
    path = Path(blocks.folder) / "params.txt"
    write_params(params, path, f"link model parameters at {blocks.corner}, written by benches/blocks.py in bench "
                               f"model at commit {commit}")
    print(f"blocks_cpu_s = {sum(blocks.cpu.values()):.0f}")
    return path


def lossier_parameters(blocks, path):
    """The same parameters with the pulses through the 18 dB ladder."""
    before = sum(blocks.cpu.values())
    _, pulses = blocks.pulses(UI_NOMINAL, channel=LOSSIER)
    print(f"blocks_{LOSSIER}_cpu_s = {sum(blocks.cpu.values()) - before:.0f}")
    lines = [f"# the pulses of this file come from the ladder {LOSSIER} (18 dB at 5 GHz), the rest as {path.name}"]
    for line in path.read_text().splitlines():
        if line.startswith("pulse_b"):
            boost = int(line.split()[0][len("pulse_b"):])
            line = f"pulse_b{boost} " + " ".join(f"{v:.6e}" for v in pulses[boost])
        lines.append(line)
    lossier = path.with_name(f"params_{LOSSIER}.txt")
    lossier.write_text("\n".join(lines) + "\n")
    return lossier


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    blocks = corner_blocks()
    commit = source_commit()          # before the block runs, which take minutes
    try:
        path = parameters(blocks, commit)
        total = 0.0
        for run in RUNS:
            _, text, cpu = timed_run(path, run)
            print(text, end="")
            print(f"model_cpu_{run.replace('-', '_')}_s = {cpu:.1f}", flush=True)
            total += cpu
        if blocks.corner == "tt":
            lossier = lossier_parameters(blocks, path)
            figures, text, cpu = timed_run(lossier, "cold")
            for line in text.splitlines():
                match = FIGURE.match(line)
                if not match:
                    print(f"{LOSSIER}: {line}")
                elif renamed(match[1]):
                    print(f"{renamed(match[1])} = {match[2]}")
            if "cold_lock_us" not in figures:
                raise SimulationError(f"the cold run on the {LOSSIER} pulses printed no cold_lock_us")
            print(f"model_cpu_cold_18db_s = {cpu:.1f}", flush=True)
            total += cpu
        print(f"model_cpu_s = {total:.1f}")
    except (SimulationError, ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
