#!/usr/bin/env python3
"""The offset bench: input-referred offset of the data sampler, and of the clock recovery chain after its trim search, for one mismatch sample."""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
from functools import reduce
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import FATAL, ROOT, SimulationError, fail  # noqa: E402

COMPARATORS = ("ah", "al", "bh", "bl", "d", "s")
THRESHOLD_COMPARATORS = ("ah", "al", "bh", "bl")
VREF_CODE = 3
INTENDED_VREF_MV = 4.0 * (VREF_CODE + 1)
FIGURE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$")

# DECKS
# The sampler needs a 5 ps step limit and the chain's LO a 20 ps one; in one deck every
# analysis would carry both circuits at the smaller step, so each has its own.
DECKS = {
    "sampler": {"includes": ["circuits/sampler.sp"], "minutes": 15},
    "chain": {"includes": [], "minutes": 110},
}
SAMPLER_NAMES = [f"{edge}_from{state}_{item}" for edge in ("rise", "fall") for state in (0, 1)
                 for item in ("lo_mv", "hi_mv", "seen")]
CHAIN_NAMES = (["gain_a", "gain_b", "chain_a_mv", "chain_b_mv", "vref_pass0_mv", "vref_pass1_mv", "vref_mv"]
               + [f"{item}_{c}" for c in COMPARATORS for item in ("trim", "first", "clamped", "seen")]
               + [f"{item}_{c}_mv" for c in COMPARATORS for item in ("lo", "hi")])


def figures(log, names):
    """The named 'name = number' lines of a log; a missing, repeated or non-finite one fails."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def larger(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def bracket_middle(low, high, seen, what):
    """The middle of a search's final bracket; one that never saw both decisions fails.

    A comparator that remembers its previous decision reads 0 up to its threshold after a 0 and
    1 down to its threshold after a 1, so the bracket can cross; its middle is then the middle
    of those two thresholds.
    """
    if not seen:
        raise ValueError(f"{what}: the search never saw both decisions, so its split lies outside its range")
    return (low + high) / 2


def sampler_offsets(values):
    """Each flip-flop's offset and hysteresis in mV, from its thresholds after a 0 and after a 1.

    The offset is the middle of the two thresholds, where a flip-flop whose previous decisions
    were ones and zeros alike reads half ones.
    """
    result = {}
    for edge in ("rise", "fall"):
        after_zero, after_one = (bracket_middle(values[f"{edge}_from{state}_lo_mv"], values[f"{edge}_from{state}_hi_mv"],
                                                values[f"{edge}_from{state}_seen"],
                                                f"sampler {edge} flip-flop after a {state}") for state in (0, 1))
        result[edge] = ((after_zero + after_one) / 2, after_zero - after_one)
    return result


def chain_offsets(values):
    """Each comparator's residual as a share of VREF, and the worst with its sign.

    Thresholds are signal-referred, on each comparator's own input: a for ah, -a for al, b for bh,
    -b for bl, a - b for d and a + b for s. The residual of ah to bl is the threshold less the
    intended VREF, that of d and s the threshold itself.
    """
    ratios = {}
    for name in COMPARATORS:
        threshold = bracket_middle(values[f"lo_{name}_mv"], values[f"hi_{name}_mv"], values[f"seen_{name}"],
                                   f"comparator {name}")
        intended = INTENDED_VREF_MV if name in THRESHOLD_COMPARATORS else 0.0
        ratios[name] = (threshold - intended) / INTENDED_VREF_MV
    return ratios, reduce(larger, ratios.values())


def overlap(values):
    """The widest crossing of the comparators' brackets in mV (0 when none crossed)."""
    return max(max(values[f"lo_{name}_mv"] - values[f"hi_{name}_mv"], 0.0) for name in COMPARATORS)


def run_deck(folder, name, body, header, netlist, includes=(), minutes=60):
    """One deck, from its body with the corner's header and netlist; returns its log and CPU seconds."""
    title, rest = body.split("\n", 1)
    files = ([header] if header else []) + [netlist] + [str(ROOT / path) for path in includes]
    deck = "\n".join([title] + [f'.include "{path}"' for path in files] + [rest])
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
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if timed_out.is_set():
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")
    log = log_path.read_text(errors="replace")
    bad = [line.strip() for line in log.split("\n") if FATAL.search(line)]
    if process.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log_path}")
    return log, usage.ru_utime + usage.ru_stime


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: run the bench through signoff")
    cpu = {}
    try:
        # SAMPLER
        deck = DECKS["sampler"]
        body = (ROOT / "benches" / "offset_sampler.sp").read_text()
        log, cpu["sampler"] = run_deck(folder, "offset_sampler", body, header, netlist, deck["includes"],
                                       deck["minutes"])
        sampler = sampler_offsets(figures(log, SAMPLER_NAMES))
        for edge in ("rise", "fall"):
            print(f"sampler_{edge}_mv = {sampler[edge][0]:.3f}")
            print(f"sampler_{edge}_hysteresis_mv = {sampler[edge][1]:.3f}")
        print(f"sampler_mv = {larger(sampler['rise'][0], sampler['fall'][0]):.3f}")
        print(f"cpu_sampler_s = {cpu['sampler']:.0f}", flush=True)

        # CHAIN
        deck = DECKS["chain"]
        body = (ROOT / "benches" / "offset_chain.sp").read_text()
        log, cpu["chain"] = run_deck(folder, "offset_chain", body, header, netlist, deck["includes"],
                                     deck["minutes"])
        values = figures(log, CHAIN_NAMES)
        for name in ("gain_a", "gain_b"):
            print(f"{name} = {values[name]:.4f}")
        for name in ("chain_a_mv", "chain_b_mv"):
            print(f"{name} = {values[name]:.3f}")
        print(f"vref_code0_mv = {values['vref_pass0_mv']:.3f}")
        print(f"vref_code2_mv = {values['vref_pass1_mv']:.3f}")
        print(f"vref_mv = {values['vref_mv']:.3f}")
        for name in COMPARATORS:
            print(f"trim_{name} = {values[f'trim_{name}']:.0f}")
        clamped = [name for name in COMPARATORS if values[f"clamped_{name}"]]
        print(f"trim_clamped = {len(clamped)}")
        if clamped:
            print("offset: trim search ended at code 0 or 31, or out of range, for " + ", ".join(clamped))
        ratios, worst = chain_offsets(values)
        for name in COMPARATORS:
            print(f"pd_vref_ratio_{name} = {ratios[name]:.4f}")
        print(f"pd_vref_ratio = {worst:.4f}")
        print(f"pd_overlap_mv = {overlap(values):.3f}")
        print(f"cpu_chain_s = {cpu['chain']:.0f}")
    except SimulationError as error:
        fail(str(error))
    except ValueError as error:
        fail(f"a measure is missing or void: {error}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    main()
