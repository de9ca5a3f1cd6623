"""ngspice runs for the project's command benches: decks in, vectors out, any failure fatal."""
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void its results
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"warning from checkvalid|no such vector|unable to open|could not find|undefined parameter|"
                   r"too (few|many) parameters|operating point could not be simulated|transient op failed")


class SimulationError(RuntimeError):
    pass


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    """A binary ngspice raw file: {name: array}; complex where the plot is complex."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    is_complex = "complex" in re.search(r"Flags:\s*(.*)", header)[1]
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:")[1])[:count]
    if len(names) != count:
        raise SimulationError(f"{path}: {count} variables announced, {len(names)} named")
    width = 2 if is_complex else 1
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size < points * count * width:
        raise SimulationError(f"{path}: {data.size} numbers, {points * count * width} expected")
    data = data[:points * count * width].reshape(points, count, width)
    values = data[..., 0] + 1j * data[..., 1] if is_complex else data[..., 0]
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def run(folder, name, body, header, netlist, vectors, minutes=60):
    """Run one deck; returns ({vector: array} of the last analysis, log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    includes = [f'.include "{header}"', f'.include "{netlist}"'] if header else [f'.include "{netlist}"']
    deck = "\n".join([f"* {name}", *includes, body.strip(), ".control", "set num_threads=1", "set filetype=binary",
                      "run", f"write {raw.name} {' '.join(vectors)}", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    timed_out = threading.Event()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)

        def stop():
            timed_out.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            # this run's own CPU time, also when other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    if timed_out.is_set():
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    log = log_path.read_text(errors="replace")
    bad = [line.strip() for line in log.split("\n") if FATAL.search(line)]
    if code != 0 or bad or not raw.exists():
        reason = bad[0] if bad else f"exit code {code}" if code else "no raw file written"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log_path}")
    cpu = usage.ru_utime + usage.ru_stime
    return read_raw(raw), log, cpu


def crossings(time, signal, rising=True, level=0.0):
    """Times at which signal crosses level, linearly interpolated."""
    s = np.asarray(signal) - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return time[k] - s[k] * (time[k + 1] - time[k]) / (s[k + 1] - s[k])


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, first bit is the register's top bit."""
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)
