#!/usr/bin/env python3
"""The transistor lane: block measurements at the corner, codes and lock phase from the logic on the model, then the whole receiver in two passes."""
import argparse
import os
import re
import sys
import time as clock
from fnmatch import fnmatch
from pathlib import Path

# numpy's BLAS in one thread: its threads cost CPU, not time, in a bench that is one process a corner
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import DAC_BITS, EDGE, IREF, SWING, Blocks, measure as measure_blocks, write_params  # noqa: E402
from lanecalc import (align, baseband_rms, ck_drift, eye_centre, eye_margins, inner_eye, integral, launch_times,  # noqa: E402
                      lock_offset, pd_balance, phase_of, pulse_from_ac, sample, wrap)
from model import model_run  # noqa: E402
from spice import ROOT, SimulationError, crossings, fail, prbs7  # noqa: E402
from start import compose, group_top, instances as start_instances, ties, within  # noqa: E402

sys.path.insert(0, str(ROOT))
from channel import gen_channel  # noqa: E402,F401  (the channel must exist)

COMPARATORS = ("ah", "al", "bh", "bl", "d", "s")
STEP = "10p"                   # output grid; the truncation-error control sets the step under it
# both passes: at 10 ps CK moved by 9 to 13 ps and the sampler input by 12 mV rms against 5 ps (notes, Lane)
MAX_STEP = "5p"
EARLIEST_LAUNCH = 0.3e-9       # the far end's first bit; it reaches the sampler about 1.1 ns later
RESET_RELEASE = 0.2e-9         # demux15's rstn, low through the operating point
# With the latches composed near balance the dividers toggle from the first CK edges, the CK/4 converter from
# about 0.5 ns (tt), and the first word clock comes at 3.5 (tt) or 3.8 ns (ss_hot), then one every 4 ns. Its word
# spans the start and the next the data's arrival (7 errors at tt and ss_hot): two settle.
SETTLING_WORDS = 2
WORDS = 4                      # 160 bits
# demux15 divides the CK/4 converter's clock by five. Its reset is synchronous and is released before CK/4's first
# edge, so the divider starts from its composed state: the sixth word clock came on the 29th CK/4 rise at tt and
# ss_hot, 0.44 and 0.62 ns after it (buffer and set gate). From another composed state it can come as late as the
# 34th rise (demux15's divider logic), so pass 2 ends WORD_CLOCK_LAG after the 34th rise in pass 1 (where the
# converter drives no demux15 and leads by about 20 ps), 2.4 ns more than tt and ss_hot need: the corners not run
# with this start (ff_cold, ss_cold) can't come a word clock short. The lane reads the words up to 0.2 ns before
# the end.
WORD_CLOCK_LAG = 1.2e-9
LATEST_PHASE = 3                # rises beyond the 31st where the sixth word clock may fall
PASS1_STOP = 30.0e-9           # the sixth word clock at ss_hot came at 29.4 ns from the earlier start; pass 2 at most
SETTLE = 4e-9                  # baseband poles near 200 MHz: the eye, margins and baseband from 4 ns after the data arrives
# Pass 1 measures CK: the CMOS blocks beyond the clock's loads stay out of its deck. With or without the
# converters, or demux15, or the comparators, CK moved under 0.03 ps over 10 ns (tt). It keeps the CK/4
# converter, whose rises set pass 2's end.
PASS1_LEFT_OUT = ("xc2c[0-7]", "xdemux15", "xcmp_*", "xvref")
SHIFTED = ["b0", "b1", "b2", "sq", "s0", "s1", "s2", "s3", "c0", "c1", "c2", "c3"]


class Lane(Blocks):
    def latch_state(self):
        """Every CML latch of the receiver held near balance, its p output 20 mV low: the fixed start of both passes.

        Their clock inputs are AC-coupled, so at DC every latch is half tracking, half holding,
        and a free operating point has many near-balanced solutions. Held a full swing apart (the earlier
        start), each divider charged the next one's coupling capacitors to one side of its swing, so div2
        and the CK/4 converter each missed their first clock periods and the first word clock came about
        2 ns later (tt). Held near balance, every divider takes its state from the first CK edges (a divider
        exactly at balance never starts in a noiseless run), and with p low the CK/4 converter rests reset
        and sets on CK/4's first rise.
        """
        text = (ROOT / "circuits" / "rx_top.sp").read_text().replace("\n+", " ")
        guesses = {}
        for line in text.split("\n"):
            words = line.split()
            if not words or words[-1] not in ("sampler", "div2", "demux14"):
                continue
            cell = (ROOT / "circuits" / f"{words[-1]}.sp").read_text().replace("\n+", " ")
            ports = re.search(rf"(?im)^\.subckt\s+{words[-1]}\s+(.*)", cell)[1].split()
            nets = dict(zip(ports, words[1:-1]))
            for inner in cell.split("\n"):
                parts = inner.split()
                if parts and parts[-1] in ("slatch", "rlatch", "dlatch"):
                    for port, level in ((parts[5], self.vcc - 0.21), (parts[6], self.vcc - 0.19)):
                        node = f"xdut.{nets[port]}" if port in nets else f"xdut.{words[0]}.{port}"
                        guesses.setdefault(node, level)
        return ".ic " + " ".join(f"v({node})={level:.3f}" for node, level in guesses.items())

    # THE WHOLE RECEIVER
    def receiver(self, codes, data_source, held=None):
        """The whole receiver's bench; held: the ties of every node to its start (start.compose), else the forced states."""
        q = " ".join(f"q{k}" for k in range(40))
        trims = " ".join(f"t{name}{k}" for name in COMPARATORS for k in range(5))
        dac = " ".join(f"d{k}" for k in range(DAC_BITS))
        names = ["b0", "b1", "b2", "sq"] + [f"s{k}" for k in range(4)] + [f"d{k}" for k in range(DAC_BITS)]
        names += [f"c{k}" for k in range(4)] + ["v0", "v1", "v2"] + trims.split()
        values = self.code(codes["boost"], 3) + [0] + self.code(codes["band"], 4) + self.code(codes["dac"], DAC_BITS)
        values += self.code(codes["pi"], 4) + self.code(codes["vref"], 3)
        for name in COMPARATORS:
            values += self.code(codes[f"trim_{name}"], 5)
        lines = [
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vcc iref {IREF}", self.power_up(),
            f"vrst rst0 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {self.vdd})", "rrst rst0 rstn 1k",
            self.bits(names, values),
            data_source,
            "rfp fp chp 50", "rfn fn chn 50",
            "xch chp chn padp padn 0 channel",
            f"xdut vcc vdd 0 padp padn iref pd rstn b0 b1 b2 sq s0 s1 s2 s3 {dac} c0 c1 c2 c3 v0 v1 v2 {trims}",
            f"+ {q} clk250 cah cal cbh cbl cd cs rx_top",
            *[f"cq{k} q{k} 0 5f" for k in range(40)],
            "cclk clk250 0 20f",
        ]
        if held:
            lines.append(held)
        else:
            lines += [
                f".ic v(xdut.vip)={self.vcc - 0.05} v(xdut.vin)={self.vcc - 0.35} v(xdut.vqp)={self.vcc - 0.2} "
                f"v(xdut.vqn)={self.vcc - 0.2}",
                ".ic " + " ".join(self.shifter_state(name, value, "xdut.") for name, value in zip(names, values)
                                  if name in SHIFTED),
                self.latch_state()]
        return "\n".join(lines)

    def far_end(self, launches, bits):
        """PRBS from the far end: bit n launched at launches[n], 30 ps edges, 1.6 Vppd open circuit behind 50 ohm,
        from the balanced idle.

        A B source's pwl of time, not a pwl source: ngspice puts a breakpoint at each corner of a pwl source and
        cuts the step after it, so pass 2 took about 10 % more time points than the idle pass 1 and its CK fell
        behind pass 1's by about 1 ps a ns (the simulated VCO's frequency depends on the steps); with the same
        edges from a B source the two stayed within 0.3 ps over 3 ns (tt). The step limit resolves each edge.
        """
        ramp = EDGE / 0.8
        points, level = [(0.0, 0)], 0           # from the balanced idle of the start and pass 1
        for at, bit in zip(launches, bits):
            new = 1 if bit else -1
            if new != level:
                points += [(at, level), (at + ramp, new)]
                level = new
        points.append((1.0, level))             # a B source's pwl goes on along its last segment: hold the level
        sources = []
        for name, sign in (("bfp fp", 1), ("bfn fn", -1)):
            pairs = [f"{t:.6e}, {0.8 * self.vcc + sign * v * SWING / 2:.6f}" for t, v in points]
            rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
            sources.append(f"{name} 0 v=pwl(time,\n+ " + ",\n+ ".join(rows) + ")")
        return "\n".join(sources)


def word_clocks_end(time, ck4, vdd):
    """Pass 2's end from pass 1's CK/4 converter: WORD_CLOCK_LAG after the rise that brings the last word clock
    read, PASS1_STOP if pass 1 holds no such rise. A rise within 0.1 ns of the reset's release is not counted, so
    a miscount can only make the end later."""
    rises = crossings(time, ck4, level=vdd / 2)
    rises = rises[rises > RESET_RELEASE + 0.1e-9]
    needed = 1 + 5 * (SETTLING_WORDS + WORDS) + LATEST_PHASE
    if len(rises) < needed:
        return PASS1_STOP
    return min(rises[needed - 1] + WORD_CLOCK_LAG, PASS1_STOP)


def periodic(time, signal, period, start, stop):
    """A function of time repeating one period of the signal, averaged over [start, stop)."""
    phase_grid = np.linspace(0, period, 400, endpoint=False)
    cycles = np.arange(start, stop - period, period)
    table = np.mean([np.interp(c + phase_grid, time, signal) for c in cycles], axis=0)
    table -= table.mean()
    return lambda t: np.interp(np.mod(np.asarray(t) - start, period), phase_grid, table, period=period)


def serial_order():
    """Serial position, within a word, of the bit on each demux15 output q0..q39.

    demux14's q_i carries bit 8k + i of each group of eight (q0 earliest); demux15's q[5i + j] holds
    the j-th bit in time of its lane d_i, and lane d_i is demux14's q_i.
    """
    return np.array([8 * j + i for i in range(8) for j in range(5)])


def main():
    argparse.ArgumentParser(description=__doc__ + " LANE_PLOT=FILE.png also plots the eye.").parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
        vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(f"{missing} is not set: run the lane through signoff (make lane)")
    started = clock.time()
    lane = Lane(header, netlist, folder, vcc, vdd, corner)
    try:
        measure(lane, os.environ.get("LANE_PLOT"))
    except SimulationError as error:
        fail(str(error))
    except (ValueError, IndexError) as error:
        fail(f"a measure is missing: {error}")
    print(f"lane_wall_s = {clock.time() - started:.0f}")


def measure(lane, plot):
    # BLOCKS AT THE CORNER: the model's parameters
    params = measure_blocks(lane, log=lambda line: print(line, flush=True))
    path = Path(lane.folder) / "params.txt"
    write_params(params, path, f"link model parameters at {lane.corner}, written by benches/blocks.py")
    aperture = dict(zip(("rise", "fall"), params["aperture"]))
    print(f"blocks_cpu_s = {sum(lane.cpu.values()):.0f}")

    # CODES AND LOCK PHASE: the logic trained on the model
    trained, text = model_run(path, "train")
    print(text, end="", flush=True)
    names = [f"code_{name}" for name in ("band", "dac", "boost", "pi", "vref")] + [f"code_trim_{name}" for name in COMPARATORS]
    missing = [name for name in names if name not in trained]
    if missing:
        raise SimulationError(f"the logic found no codes on the model at {lane.corner} (no {', '.join(missing)})")
    codes = {name[len("code_"):]: int(trained[name]) for name in names}
    lock_phase = trained["lock_phase_ps"] * 1e-12
    lock_delay = trained["lock_delay_ps"] * 1e-12
    boost = codes["boost"]

    # THE FRONT END AT THE TRAINED BOOST (F12): the model's eye and baseband runs below take that boost's pulse
    # corrected on a PRBS7 transient of the front end at that boost (blocks.front_end_pulse)
    deck = f"front_end_prbs_b{boost}"
    trained_pulse, left = lane.front_end_pulse(boost, params["pulses"][boost], params["ui"])
    print(f"lane: the front end on PRBS7 at boost {boost} against its pulse: peak "
          f"{params['pulses'][boost].max() * 1e3:.1f} -> {trained_pulse.max() * 1e3:.1f} mV, "
          f"{left * 1e3:.2f} mV rms left by the fit")
    print(f"front_end_trained_cpu_s = {sum(cpu for key, cpu in lane.cpu.items() if key.startswith(deck)):.0f}")
    eye_path = Path(lane.folder) / "params_eye.txt"
    write_params(dict(params, pulses={**params["pulses"], boost: trained_pulse}), eye_path,
                 f"link model parameters at {lane.corner} with pulse_b{boost} corrected on PRBS7 at that boost, "
                 "written by benches/lane.py for the model's eye and baseband runs")

    # START: every node tied to the composed operating points of the receiver's groups
    # the far end idles balanced, at its common level, as it starts in pass 2: idling a full swing low put y 156 mV
    # under balance, which the mixers' RF coupling (about 26 ns) held into the data and, with the LO's duty off
    # half while the clock path's devices even out their temperatures, set means of 28 to 45 mV on a and b
    # (notes, Clock recovery baseband)
    idle = "vfp fp 0 {0.8*vcc}\nvfn fn 0 {0.8*vcc}"
    state = compose(lane, lane.receiver(codes, idle))
    start_cpu = sum(cpu for name, cpu in lane.cpu.items() if name.startswith("start_"))
    print(f"start_cpu_s = {start_cpu:.0f}")

    # PASS 1: CK from the fixed start, no data, over pass 2's whole span, on the blocks that carry or load the clock
    kept = [name for name in receiver_instances() if not any(fnmatch(name, pattern) for pattern in PASS1_LEFT_OUT)]
    top = lane.folder / "rx_top_pass1.sp"
    top.write_text(group_top(kept, {}))
    body = lane.receiver(codes, idle, ties(within(state, kept))) + f"\n.tran {STEP} {PASS1_STOP} 0 {MAX_STEP}\n.options method=gear"
    vectors = ["v(xdut.ckp)", "v(xdut.ckn)", "v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)"]
    first = lane.sim("pass1", body, vectors + ["v(xdut.ck4)"], minutes=30, top=top)
    t = first["time"]
    pass2_stop = word_clocks_end(t, first["v(xdut.ck4)"], lane.vdd)
    print(f"pass2_stop_ns = {pass2_stop * 1e9:.2f}")
    edges = crossings(t, first["v(xdut.ckp)"] - first["v(xdut.ckn)"])
    edges = edges[edges > 0.1e-9]
    running = edges[edges > 3e-9]
    if len(running) < 20:
        raise SimulationError("pass 1: CK does not run")
    period, phase = np.polyfit(np.arange(len(running)), running, 1)
    ui = period / 2
    print(f"f_ck_ghz = {1 / period / 1e9:.5f}")
    # the far end at the measured rate, each bit launched the model's whole delay from launch to sampling edge
    # before the CK edge that samples it: lock_phase (that delay modulo two bits at the model's rate) before an
    # edge five periods earlier put the bits 1.0 to 1.9 ps late on a CK 900 to 1,700 ppm fast (notes, Link model)
    pulse_time, pulse = lane.pulse_response(boost, ui, name="ctle_trained")
    centre, _ = eye_centre(pulse_time, pulse, ui)
    count = int((pass2_stop - EARLIEST_LAUNCH) / ui) + 2
    sent = prbs7(count)
    # from pass 1's own CK edges: a bit sampled on a falling edge leaves before the midpoint of two rising ones
    launches = launch_times(edges, lock_delay, count, EARLIEST_LAUNCH)
    # the same relation from the transistor LO of pass 1 and the pulse (R6): u at 45 degrees
    lo_i_wave = periodic(t, first["v(xdut.loip)"] - first["v(xdut.loin)"], period, 3e-9, PASS1_STOP)
    lo_q_wave = periodic(t, first["v(xdut.loqp)"] - first["v(xdut.loqn)"], period, 3e-9, PASS1_STOP)
    taus, *_ = lock_offset(pulse_time, pulse, lo_i_wave, lo_q_wave, ui, params["mixer_delay"])
    if taus:
        print(f"lock_phase_vs_relation_ps = {wrap(phase - lock_phase - taus[0], ui) * 1e12:.2f}")
    # the first bit's own CK edge: the phase the model's eye run applies
    first_edge = edges[np.argmax(edges >= launches[0])]
    applied = (first_edge - launches[0]) % (2 * ui)
    print(f"sampling_offset_ps = {wrap(applied + aperture['rise'] - centre, ui) * 1e12:.2f}")

    # PASS 2: PRBS7 from those launches on the whole receiver, from the same start
    body = lane.receiver(codes, lane.far_end(launches, sent), ties(state)) + f"\n.tran {STEP} {pass2_stop:.4e} 0 {MAX_STEP}\n.options method=gear"
    vectors += ["v(xdut.yp)", "v(xdut.yn)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.bp)", "v(xdut.bn)",
                "v(xdut.thp)", "v(xdut.thn)", "v(clk250)", "i(vvcc)", "i(vvdd)"]
    vectors += [f"v(q{k})" for k in range(40)]
    second = lane.sim("pass2", body, vectors, minutes=60)
    t = second["time"]

    # CK DRIFT (R7): pass 2's CK against pass 1's own edges
    ck2 = crossings(t, second["v(xdut.ckp)"] - second["v(xdut.ckn)"])
    print(f"ck_drift_ps = {ck_drift(edges, ck2, 1e-9, pass2_stop) * 1e12:.3f}")

    # BITS AT DEMUX15
    clk = crossings(t, second["v(clk250)"], level=lane.vdd / 2)
    clk = clk[(clk > RESET_RELEASE) & (clk < pass2_stop - 0.2e-9)][SETTLING_WORDS:]
    if len(clk) < WORDS:
        raise ValueError(f"only {len(clk)} word clocks after the first {SETTLING_WORDS}")
    clk = clk[:WORDS]
    positions = serial_order()
    words = []
    for edge in clk:
        word = np.zeros(40, dtype=int)
        for k in range(40):
            word[positions[k]] = int(np.interp(edge, t, second[f"v(q{k})"]) > lane.vdd / 2)
        words.append(word)
    received = np.concatenate(words)
    period_bits = 127
    best_start, errors_best, errors_next = align(received, sent[:period_bits])
    print(f"lane: alignment search over {period_bits} starts: best start {best_start} with {errors_best} errors, "
          f"next best {errors_next}")
    if errors_next <= errors_best + 10:
        raise ValueError(f"no alignment found (best {errors_best}, next {errors_next} errors)")
    print(f"bit_errors = {errors_best}")
    print(f"bits_checked = {received.size}")

    # EYE AND MARGINS AT THE SAMPLER INPUT, from the settled part; the eye, the baseband and the model's
    # comparison runs read the same window
    settled = launches[0] + centre + SETTLE
    read_to = pass2_stop - ui - 0.1e-9
    ck2_fall = crossings(t, second["v(xdut.ckp)"] - second["v(xdut.ckn)"], rising=False)
    instants = np.sort(np.concatenate([ck2 + aperture["rise"], ck2_fall + aperture["fall"]]))
    instants = instants[(instants > settled) & (instants < read_to)]
    bit_index = np.round(np.interp(instants - centre, launches, np.arange(len(launches)))).astype(int)
    y = second["v(xdut.yp)"] - second["v(xdut.yn)"]
    eye = inner_eye(sample(t, y, instants), sent[bit_index])
    print(f"eye_mv = {eye * 1e3:.2f}")
    early, late = eye_margins(t, y, instants, sent[bit_index], ui)
    print(f"margin_early_ps = {early * 1e12:.2f}")
    print(f"margin_late_ps = {late * 1e12:.2f}")

    # ENERGY
    window = (t >= clk[0]) & (t <= pass2_stop)
    span = t[window][-1] - t[window][0]
    power = (-integral(t[window], second["i(vvcc)"][window]) * lane.vcc
             - integral(t[window], second["i(vvdd)"][window]) * lane.vdd) / span
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"energy_pj = {power * ui * 1e12:.3f}")

    # PD BALANCE AT THE APPLIED PHASE (R6) AND THE BASEBAND (R32), from the settled part
    grid = np.arange(settled, read_to, 25e-12)
    a = np.interp(grid, t, second["v(xdut.ap)"] - second["v(xdut.an)"])
    b = np.interp(grid, t, second["v(xdut.bp)"] - second["v(xdut.bn)"])
    vref = abs(np.mean(np.interp(grid, t, second["v(xdut.thp)"] - second["v(xdut.thn)"])))
    balance, kept_samples = pd_balance(a, b, vref)
    angle = phase_of(a - a.mean(), b - b.mean())
    print(f"pd_balance = {balance:.3f}")
    print(f"pd_samples = {kept_samples}")
    print(f"pd_phase_err_ps = {wrap(angle - np.pi / 4, np.pi) / (np.pi / ui) * 1e12:.2f}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    a_rms = baseband_rms(a, b)
    print(f"a_rms_mv = {a_rms * 1e3:.2f}")

    # COST
    bits_simulated = pass2_stop / ui
    print(f"pass1_cpu_s = {lane.cpu['pass1']:.0f}")
    print(f"pass2_cpu_s = {lane.cpu['pass2']:.0f}")
    print(f"cpu_s_per_bit = {lane.cpu['pass2'] / bits_simulated:.3f}")
    print(f"cpu_s_total = {sum(v for v in lane.cpu.values() if np.isfinite(v)):.0f}")

    # THE MODEL ON THE SAME BITS AND CK (R7, R32): open loop, no noise or jitter
    sent_file = Path(lane.folder) / "sent.txt"
    sent_file.write_text("".join(str(bit) for bit in sent) + "\n")
    compare_model(eye_path, sent_file, period, applied, boost, codes["pi"], eye, a_rms,
                  (settled - launches[0], read_to - launches[0]))

    if plot:
        plot_eye(plot, t, y, ck2, aperture["rise"], ui, lane.corner, settled)


def compare_model(path, sent_file, period, applied, boost, pi_code, eye, a_rms, window):
    """The model's open-loop eye and baseband on the lane's bits, CK period and applied phase, over the lane's own
    read window (from the first bit's launch), and their errors. Over its own window (16.2 ns from 8 ns of settling
    where the lane reads 22.4 ns) the model's a_rms came out 82.8 mV at ff_cold and 100.4 over the lane's (CI at
    c1f3438, notes): PRBS7's baseband holds lines 39 MHz either side of the LO, and a window under a period of them
    reads a part."""
    common = ["--ck-period", f"{period:.9e}", "--lock-phase", f"{applied:.9e}", "--boost", str(boost),
              "--bits", str(sent_file), "--jitter-fs", "0", "--noise-mv", "0",
              "--window-start", f"{window[0]:.9e}", "--window-stop", f"{window[1]:.9e}"]
    figures, text = model_run(path, "eye", *common)
    print("\n".join(f"lane: model eye run: {line.replace(' = ', ': ')}" for line in text.splitlines()))
    if "model_eye_mv" not in figures:
        raise ValueError("the model printed no eye")
    print(f"model_eye_mv = {figures['model_eye_mv']:.2f}")
    print(f"model_eye_err_pct = {abs(figures['model_eye_mv'] - eye * 1e3) / (eye * 1e3) * 100:.2f}")
    # the LO where the transistor's is: the interpolator's code places CK against LO I. Without this run the row
    # on a_rms_err_pct has no figure and fails; the lane's other figures stand.
    try:
        figures, text = model_run(path, "eye", *common, "--pi-code", str(pi_code))
    except SimulationError as error:
        print(f"lane: no model_a_rms_mv, hence no a_rms_err_pct: the model's eye run with --pi-code failed ({error})")
        return
    print("\n".join(f"lane: model baseband run: {line.replace(' = ', ': ')}" for line in text.splitlines()))
    if "model_a_rms_mv" not in figures:
        print("lane: the model's eye run printed no model_a_rms_mv, hence no a_rms_err_pct")
        return
    print(f"model_a_rms_mv = {figures['model_a_rms_mv']:.2f}")
    print(f"a_rms_err_pct = {abs(figures['model_a_rms_mv'] - a_rms * 1e3) / (a_rms * 1e3) * 100:.2f}")


def receiver_instances():
    """Instance names of rx_top, in order."""
    return [line.split()[0] for line in start_instances((ROOT / "circuits" / "rx_top.sp").read_text())[1]
            if line.split() and line.split()[0].lower().startswith("x")]


def plot_eye(path, t, signal, ck, aperture, ui, corner, settled):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    reference = ck[0] + aperture
    for start in np.arange(reference - ui, t[-1] - 2 * ui, ui):
        if start < settled:
            continue
        window = (t >= start) & (t <= start + 2 * ui)
        axes.plot((t[window] - start) * 1e12, signal[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axvline(ui * 1e12, color="tab:red", linestyle="--", linewidth=1, label="sampling instant")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_title(f"Sampler input, transistor lane, {corner}")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    from PIL import Image                   # matplotlib's own dependency
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)   # a small committed plot


if __name__ == "__main__":
    main()
