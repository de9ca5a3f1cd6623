#!/usr/bin/env python3
"""The transistor lane: block sweep at the corner, code choice, then the whole receiver in two passes."""
import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanecalc import align, conversion_delay, integral, eye_centre, inner_eye, lock_offset, pd_balance, phase_of, pulse_from_ac, sample, wrap  # noqa: E402
from spice import ROOT, SimulationError, crossings, fail, prbs7, run  # noqa: E402
from start import compose  # noqa: E402

sys.path.insert(0, str(ROOT))
from channel import gen_channel  # noqa: E402,F401  (the channel must exist)

UI_NOMINAL = 100e-12
EDGE = 30e-12                  # far end, 10-90 %
SWING = 0.8                    # far end launches 800 mVppd into a matched load: 1.6 Vppd open circuit
F_TARGET = 5e9
IREF = 50e-6
VREF_CODE = 3
TRIM_MID = 16
STEP = "10p"                   # output grid; the truncation-error control sets the step under it
MAX_STEP = "5p"                # whole receiver: at 10 ps steps pass 2 stopped on a NaN (notes, Lane)
PASS1_STOP = 7e-9
PASS2_STOP = 29.5e-9
CHECK_FROM = 12e-9             # words captured from here on are all compared
HIER = ["sampler", "div2", "demux14", "rx_top"]
SWEEP_RUNS = 4                 # block-sweep decks run side by side, one ngspice thread each
BIAS_LINES = ("ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf ib_pii ib_piq ib_pick "
              "ib_smp ib_div ib_dmx ib_c2c")


def _dac_bits():
    """The fine-tuning DAC's width, from the idac cell's ports."""
    text = (ROOT / "circuits" / "idac.sp").read_text()
    ports = re.search(r"(?im)^\.subckt\s+idac\s+(.*)", text)[1].split()
    return sum(bool(re.fullmatch(r"d\d+", port)) for port in ports)


DAC_BITS = _dac_bits()
SHIFTED = ["b0", "b1", "b2", "sq", "s0", "s1", "s2", "s3", "c0", "c1", "c2", "c3"]


class Lane:
    def __init__(self, header, netlist, folder, vcc, vdd, corner):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vcc, self.vdd, self.corner = vcc, vdd, corner
        self.cpu = {}
        self.delays = {}

    def includes(self, top=None):
        files = [ROOT / "circuits" / (name + ".sp") for name in HIER[:-1]]
        files += [top or ROOT / "circuits" / "rx_top.sp", ROOT / "channel" / "channel.sp"]
        return "\n".join(f'.include "{path}"' for path in files)

    def sim(self, name, body, vectors, minutes=60, top=None):
        data, log, cpu = run(self.folder, name, self.includes(top) + "\n" + body, self.header, self.netlist, vectors,
                             minutes)
        self.cpu[name] = cpu
        return data

    # BENCH PIECES
    def power_up(self):
        """pd held low through a 1 kOhm source: the receiver is awake."""
        return "vpd pd0 0 0\nrpd pd0 pd 1k"

    def supplies(self):
        return "\n".join([
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vcc iref {IREF}", self.power_up(),
            f"xbias iref pd {BIAS_LINES} vtt vcc vdd 0 bias"])

    def bits(self, names, values):
        """1.2 V control bits from DC sources through 1 kOhm."""
        lines = []
        for name, value in zip(names, values):
            lines += [f"vs_{name} src_{name} 0 {self.vdd if value else 0}", f"rs_{name} src_{name} {name} 1k"]
        return "\n".join(lines)

    def shifted(self, names, values):
        """2.5 V control bits through the real level shifters."""
        lines = [self.bits(names, values)]
        lines += [f"xlsh_{name} {name} {name}h vcc vdd 0 lsh" for name in names]
        lines.append(".nodeset " + " ".join(self.shifter_state(name, value) for name, value in zip(names, values)))
        return "\n".join(lines)

    def shifter_state(self, name, value, prefix=""):
        """A level shifter's latch at the state its input sets, as a guess (.nodeset) or held (.ic)."""
        high, low = (self.vcc, 0.0) if value else (0.0, self.vcc)
        return (f"v({prefix}{name}h)={high} v({prefix}xlsh_{name}.outb)={low} "
                f"v({prefix}xlsh_{name}.inb)={0.0 if value else self.vdd}")

    def latch_state(self):
        """Every CML latch of the receiver held latched with its p output high, the fixed start of both passes.

        Their clock inputs are AC-coupled, so at DC every latch is half tracking, half holding,
        and a free operating point has many near-balanced solutions.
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
                if parts and parts[-1] in ("slatch", "dlatch"):
                    for port, level in ((parts[5], self.vcc - 0.05), (parts[6], self.vcc - 0.35)):
                        node = f"xdut.{nets[port]}" if port in nets else f"xdut.{words[0]}.{port}"
                        guesses.setdefault(node, level)
        return ".ic " + " ".join(f"v({node})={level:.3f}" for node, level in guesses.items())

    @staticmethod
    def code(value, width):
        return [(value >> k) & 1 for k in range(width)]

    def clock_path(self, band, dac, pick):
        """VCO, DAC, clock buffer and the three interpolators of the receiver, loaded as there."""
        lines = [
            self.shifted([f"s{k}" for k in range(4)], self.code(band, 4)),
            self.bits([f"d{k}" for k in range(DAC_BITS)], self.code(dac, DAC_BITS)),
            self.shifted([f"c{k}" for k in range(4)], self.code(pick, 4)),
            f"xidac {' '.join(f'd{k}' for k in range(DAC_BITS))} itune ib_dac vcc vdd 0 idac",
            "xvco vip vin vqp vqn s0h s1h s2h s3h itune ib_vco vcc 0 vco",
            "xclkbuf vip vin vqp vqn cip cin cqp cqn ib_clkbuf vcc 0 clkbuf",
            "xpii cip cin cqp cqn 0 0 0 0 loip loin ib_pii vcc 0 pi",
            "xpiq cqp cqn cin cip 0 0 0 0 loqp loqn ib_piq vcc 0 pi",
            "xpick cip cin cqn cqp c0h c1h c2h c3h ckp ckn ib_pick vcc 0 pi",
            f".ic v(vip)={self.vcc - 0.05} v(vin)={self.vcc - 0.35} v(vqp)={self.vcc - 0.2} v(vqn)={self.vcc - 0.2}",
        ]
        return "\n".join(lines)

    def clock_loads(self):
        """What CK and the LO drive in the receiver, with the data and RF ports held still."""
        return "\n".join([
            "vyp yp 0 {vcc-0.2}", "vyn yn 0 {vcc-0.2}",
            "xsampler yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
            "xdiv1 ckn ckp c2p c2n ib_div vcc 0 div2",
            "xmixi yp yn loip loin aip ain ib_mixi vcc 0 mixer",
            "xmixq yp yn loqp loqn bip bin ib_mixq vcc 0 mixer",
        ])

    # BLOCK SWEEP
    def vco_frequency(self, band, dac):
        body = "\n".join([self.supplies(), self.clock_path(band, dac, 8), ".tran 2p 3n", ".options method=gear rshunt=1e9"])
        data = self.sim(f"vco_b{band}_d{dac}", body, ["v(vip)", "v(vin)"])
        t = data["time"]
        edges = crossings(t, data["v(vip)"] - data["v(vin)"])
        edges = edges[edges > 1.5e-9]
        if len(edges) < 4:
            raise SimulationError(f"the VCO did not oscillate at band {band}, dac {dac}")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def pick_vco(self):
        """Band nearest the target at mid DAC code by bisection (bands are monotonic), then the DAC code by interpolation."""
        mid = 1 << (DAC_BITS - 1)
        tried = {}

        def at(band):
            if band not in tried:
                tried[band] = self.vco_frequency(band, mid)
            return tried[band]

        rising = at(15) > at(0)
        low, high = 0, 15
        while high - low > 1:
            middle = (low + high) // 2
            if (at(middle) < F_TARGET) == rising:
                low = middle
            else:
                high = middle
        band = min((low, high), key=lambda b: abs(at(b) - F_TARGET))
        top = self.vco_frequency(band, (1 << DAC_BITS) - 1)
        bottom = self.vco_frequency(band, 0)
        dac = int(round((F_TARGET - bottom) / (top - bottom) * ((1 << DAC_BITS) - 1)))
        dac = min(max(dac, 0), (1 << DAC_BITS) - 1)
        return band, dac, {"bands_mid_dac": tried, "f_dac_ends": (bottom, top)}

    def front_end(self, boost, analysis):
        return "\n".join([
            self.supplies(),
            self.shifted(["b0", "b1", "b2", "sq"], self.code(boost, 3) + [0]),
            f"vfp fp 0 dc {{0.8*vcc}} {analysis[0]}", f"vfn fn 0 dc {{0.8*vcc}} {analysis[1]}",
            "rfp fp chp 50", "rfn fn chn 50",
            "xch chp chn padp padn 0 channel",
            "xterm padp padn rxp rxn vtt vcc 0 term",
            "xctle rxp rxn yp yn b0h b1h b2h sqh ib_ctle vcc 0 ctle",
            "vckp ckp 0 {vcc-0.2}", "vckn ckn 0 {vcc-0.2}", "vlo lo 0 {vcc-0.2}",
            "xsampler yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
            "xmixi yp yn lo lo aip ain ib_mixi vcc 0 mixer",
            "xmixq yp yn lo lo bip bin ib_mixq vcc 0 mixer",
        ])

    def pick_boost(self, ui):
        best = None
        responses = {}
        for boost in range(8):
            body = self.front_end(boost, ("ac 0.5", "ac -0.5")) + "\n.ac dec 40 1e7 40e9"
            data = self.sim(f"ctle_b{boost}", body, ["v(yp)", "v(yn)"])
            freqs = data["frequency"].real
            response = data["v(yp)"] - data["v(yn)"]
            t, pulse = pulse_from_ac(freqs, response, ui, EDGE)
            centre, eye = eye_centre(t, pulse, ui)
            responses[boost] = (t, pulse, centre, eye)
            if best is None or eye > responses[best][3]:
                best = boost
        return best, responses

    def mixer_delay(self):
        """Net delay of the RF path against the LO path, from the baseband DC at RF phases 0 and 90 deg."""
        period = 1 / F_TARGET
        results = {}
        for label, amplitude, phase in (("off", 0.0, 0.0), ("cos", 0.1, 90.0), ("sin", 0.1, 0.0)):
            body = "\n".join([
                self.supplies(),
                f"vlop lop0 0 pulse({{vcc-0.35}} {{vcc-0.05}} 0 31.25p 31.25p {period / 2 - 31.25e-12} {period})",
                f"vlon lon0 0 pulse({{vcc-0.05}} {{vcc-0.35}} 0 31.25p 31.25p {period / 2 - 31.25e-12} {period})",
                "rlop lop0 lop 50", "rlon lon0 lon 50",
                f"vrfp rfp0 0 sin({{vcc-0.2}} {amplitude / 2} {F_TARGET} 0 0 {phase})",
                f"vrfn rfn0 0 sin({{vcc-0.2}} {-amplitude / 2} {F_TARGET} 0 0 {phase})",
                "rrfp rfp0 rfp 50", "rrfn rfn0 rfn 50",
                "xmix rfp rfn lop lon bbp bbn ib_mixi vcc 0 mixer",
                "xmixq rfp rfn lop lon bqp bqn ib_mixq vcc 0 mixer",
                "xbb bbp bbn ap an ib_bbi vcc 0 bbamp",
                "xbbq bqp bqn bp bn ib_bbq vcc 0 bbamp",
                "xcomb ap an bp bn dp dn sp sn combiner",
                ".tran 2p 8n", ".options method=gear rshunt=1e9"])
            data = self.sim(f"mixer_{label}", body, ["v(ap)", "v(an)", "v(rfp)", "v(rfn)", "v(lop)", "v(lon)"])
            t = data["time"]
            window = t > 5e-9
            grid = np.linspace(5e-9, 8e-9, 6001)
            rf = np.interp(grid, t, data["v(rfp)"] - data["v(rfn)"])
            lo = np.interp(grid, t, data["v(lop)"] - data["v(lon)"])
            lo = lo - lo.mean()
            results[label] = (np.mean((data["v(ap)"] - data["v(an)"])[window]), np.mean(rf * lo))
        offset = results["off"][0]
        # "sin" is the RF at phase 0, "cos" at phase 90 deg
        measured = (results["sin"][0] - offset, results["cos"][0] - offset)
        ideal = (results["sin"][1], results["cos"][1])
        return conversion_delay(measured, ideal, F_TARGET), results

    def ck_delay(self, band, dac, pick, ui):
        """CK's rising crossing after LO I's (mod 2 ui), and LO Q's after LO I's, at one interpolator code."""
        if (band, dac, pick) in self.delays:
            return self.delays[band, dac, pick]
        body = "\n".join([self.supplies(), self.clock_path(band, dac, pick), self.clock_loads(),
                          ".tran 2p 2.5n", ".options method=gear rshunt=1e9"])
        data = self.sim(f"pi_c{pick:02d}", body, ["v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(ckp)", "v(ckn)"])
        t = data["time"]
        lo_i = crossings(t, data["v(loip)"] - data["v(loin)"])
        lo_q = crossings(t, data["v(loqp)"] - data["v(loqn)"])
        ck = crossings(t, data["v(ckp)"] - data["v(ckn)"])
        lo_i, lo_q, ck = lo_i[lo_i > 1.5e-9], lo_q[lo_q > 1.5e-9], ck[ck > 1.5e-9]
        if min(len(lo_i), len(lo_q), len(ck)) < 2:
            raise SimulationError(f"no clock at interpolator code {pick}")
        reference = lo_i[0]
        self.delays[band, dac, pick] = float((ck[0] - reference) % (2 * ui)), float((lo_q[0] - reference) % (2 * ui))
        return self.delays[band, dac, pick]

    def pick_pi(self, band, dac, ui, target):
        """The code whose CK crossing lies nearest target after LO I (mod one UI, both CK edges sample).

        The delay is monotonic in the code over less than a UI: four codes are simulated,
        the code is interpolated, and its neighbours are simulated to choose.
        """
        table = {}

        def delay(pick):
            if pick not in table:
                table[pick] = self.ck_delay(band, dac, pick, ui)
            return table[pick][0] % ui

        anchors = [0, 5, 10, 15]
        with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
            list(pool.map(delay, anchors))
        values = [delay(anchors[0])]
        for pick in anchors[1:]:
            value = delay(pick)
            values.append(value + ui * round((values[-1] - value) / ui))
        goal = target + ui * round((np.mean(values) - target) / ui)
        order = np.argsort(values)
        guess = float(np.interp(goal, np.array(values)[order], np.array(anchors, dtype=float)[order]))
        with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
            list(pool.map(delay, {min(max(pick, 0), 15) for pick in (int(np.floor(guess)), int(np.ceil(guess)))}))
        best = min(table, key=lambda pick: abs(wrap(table[pick][0] - target, ui)))
        return best, table

    def aperture(self, ui):
        """Sampling instant of each sampler half against CK's crossing, by bisection on a data edge."""
        period = 2 * ui
        found = {}
        # CK rises at 0.25 period + n period; the latch clock inputs are AC-coupled, so let them settle 2 ns
        for half, output, edge_at, read in (("rise", ("s0p", "s0n"), 2.05e-9, 2.2e-9),
                                            ("fall", ("s1p", "s1n"), 2.15e-9, 2.4e-9)):
            early, late = -24e-12, 24e-12
            for _ in range(5):
                shift = (early + late) / 2
                body = "\n".join([
                    self.supplies(),
                    f"vckp ckp0 0 pulse({{vcc-0.35}} {{vcc-0.05}} {0.25 * period - 15.6e-12} 31.25p 31.25p "
                    f"{period / 2 - 31.25e-12} {period})",
                    f"vckn ckn0 0 pulse({{vcc-0.05}} {{vcc-0.35}} {0.25 * period - 15.6e-12} 31.25p 31.25p "
                    f"{period / 2 - 31.25e-12} {period})",
                    "rckp ckp0 ckp 50", "rckn ckn0 ckn 50",
                    f"vdp dp0 0 pwl(0 {{vcc-0.35}} {edge_at + shift - 15.6e-12} {{vcc-0.35}} {edge_at + shift + 15.6e-12} {{vcc-0.05}})",
                    f"vdn dn0 0 pwl(0 {{vcc-0.05}} {edge_at + shift - 15.6e-12} {{vcc-0.05}} {edge_at + shift + 15.6e-12} {{vcc-0.35}})",
                    "rdp dp0 dp 50", "rdn dn0 dn 50",
                    "xsampler dp dn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
                    "xdiv1 ckn ckp c2p c2n ib_div vcc 0 div2",
                    ".tran 2p 2.6n", ".options method=gear rshunt=1e9"])
                data = self.sim(f"aperture_{half}", body, ["v(s0p)", "v(s0n)", "v(s1p)", "v(s1n)", "v(ckp)", "v(ckn)"])
                t = data["time"]
                decided = np.interp(read, t, data[f"v({output[0]})"] - data[f"v({output[1]})"]) > 0
                if decided:
                    early = shift
                else:
                    late = shift
            ck = crossings(t, data["v(ckp)"] - data["v(ckn)"], rising=(half == "rise"))
            edge = ck[np.argmin(np.abs(ck - edge_at))]
            found[half] = edge_at + (early + late) / 2 - edge
        return found

    # THE WHOLE RECEIVER
    def receiver(self, codes, data_source, held=None):
        """The whole receiver's bench; held: the ties of every node to its start (start.compose), else the forced states."""
        q = " ".join(f"q{k}" for k in range(40))
        trims = " ".join(f"t{name}{k}" for name in ("ah", "al", "bh", "bl", "d", "s") for k in range(5))
        dac = " ".join(f"d{k}" for k in range(DAC_BITS))
        names = ["b0", "b1", "b2", "sq"] + [f"s{k}" for k in range(4)] + [f"d{k}" for k in range(DAC_BITS)]
        names += [f"c{k}" for k in range(4)] + ["v0", "v1", "v2"] + trims.split()
        values = self.code(codes["boost"], 3) + [0] + self.code(codes["band"], 4) + self.code(codes["dac"], DAC_BITS)
        values += self.code(codes["pi"], 4) + self.code(VREF_CODE, 3) + self.code(TRIM_MID, 5) * 6
        lines = [
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vcc iref {IREF}", self.power_up(),
            f"vrst rst0 0 pwl(0 0 3.5n 0 3.55n {self.vdd})", "rrst rst0 rstn 1k",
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

    def far_end(self, start, ui, bits):
        """PRBS from the far end: bit n launched at start + n ui, 30 ps edges, 1.6 Vppd open circuit behind 50 ohm."""
        ramp = EDGE / 0.8
        points, level = [(0.0, -1)], -1
        for n, bit in enumerate(bits):
            new = 1 if bit else -1
            if new != level:
                at = start + n * ui
                points += [(at, level), (at + ramp, new)]
                level = new
        sources = []
        for name, sign in (("vfp fp", 1), ("vfn fn", -1)):
            pairs = [f"{t:.6e} {0.8 * self.vcc + sign * v * SWING / 2:.6f}" for t, v in points]
            rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
            sources.append(f"{name} 0 pwl(" + "\n+ ".join(rows) + ")")
        return "\n".join(sources)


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
    if corner != "tt":
        fail(f"not run at {corner}: the lane's other corners are not built yet (signoff/pending)")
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
    # BLOCK SWEEP AND CODES: the VCO search, CTLE, mixer and sampler benches are independent
    ui = UI_NOMINAL
    with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
        jobs = [pool.submit(lane.pick_vco), pool.submit(lane.pick_boost, ui), pool.submit(lane.mixer_delay),
                pool.submit(lane.aperture, ui)]
        (band, dac, vco_notes), (boost, responses), (mixer_delay, _), aperture = [job.result() for job in jobs]
    print(f"lane: band {band}, dac {dac}; mid-code frequencies {({b: round(f / 1e9, 4) for b, f in vco_notes['bands_mid_dac'].items()})} GHz")
    pulse_time, pulse, centre, _ = responses[boost]
    print(f"lane: boost {boost}; pulse-response inner eye per boost " +
          ", ".join(f"{b}: {r[3] * SWING * 1e3:.0f} mV" for b, r in responses.items()))
    print(f"mixer_delay_ps = {mixer_delay * 1e12:.2f}")
    print(f"aperture_rise_ps = {aperture['rise'] * 1e12:.2f}")
    print(f"aperture_fall_ps = {aperture['fall'] * 1e12:.2f}")
    lo_q_delay = lane.ck_delay(band, dac, 0, ui)[1]

    # lock relation with sinusoidal LO at the measured crossings, LO I rising at 0
    omega = np.pi / ui

    def lo_i(t):
        return np.sin(omega * np.asarray(t))

    def lo_q(t):
        return np.sin(omega * (np.asarray(t) - lo_q_delay))

    taus, *_ = lock_offset(pulse_time, pulse, lo_i, lo_q, ui, mixer_delay)
    if not taus:
        raise ValueError("the lock-phase relation has no solution")
    tau = taus[0]
    pick, table = lane.pick_pi(band, dac, ui, tau + centre - aperture["rise"])
    print("lane: CK after LO I per code: " + ", ".join(f"{c}: {v[0] * 1e12:.1f} ps" for c, v in sorted(table.items())))
    print(f"lane: interpolator code {pick} "
          f"(sampling {wrap(table[pick][0] + aperture['rise'] - tau - centre, ui) * 1e12:.1f} ps from the pulse centre)")
    codes = {"band": band, "dac": dac, "boost": boost, "pi": pick}
    for name, value in codes.items():
        print(f"code_{name} = {value}")

    # START: every node tied to the composed operating points of the receiver's groups
    idle = "vfp fp 0 {0.8*vcc-0.4}\nvfn fn 0 {0.8*vcc+0.4}"
    held = compose(lane, lane.receiver(codes, idle))
    start_cpu = sum(cpu for name, cpu in lane.cpu.items() if name.startswith("start_"))
    print(f"start_cpu_s = {start_cpu:.0f}")

    # PASS 1: CK from the fixed start, no data
    body = lane.receiver(codes, idle, held) + f"\n.tran {STEP} {PASS1_STOP} 0 {MAX_STEP}\n.options method=gear"
    vectors = ["v(xdut.ckp)", "v(xdut.ckn)", "v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)"]
    first = lane.sim("pass1", body, vectors, minutes=15)
    t = first["time"]
    ck = crossings(t, first["v(xdut.ckp)"] - first["v(xdut.ckn)"])
    ck = ck[ck > 3e-9]
    if len(ck) < 5:
        raise SimulationError("pass 1: CK does not run")
    period, phase = np.polyfit(np.arange(len(ck)), ck, 1)
    ui = period / 2
    print(f"f_ck_ghz = {1 / period / 1e9:.5f}")
    lo_i_wave = periodic(t, first["v(xdut.loip)"] - first["v(xdut.loin)"], period, 3e-9, PASS1_STOP)
    lo_q_wave = periodic(t, first["v(xdut.loqp)"] - first["v(xdut.loqn)"], period, 3e-9, PASS1_STOP)
    # redo pulse and lock at the measured rate, with the LO as it is at the mixers
    body = lane.front_end(boost, ("ac 0.5", "ac -0.5")) + "\n.ac dec 40 1e7 40e9"
    response = lane.sim("ctle_trained", body, ["v(yp)", "v(yn)"])
    pulse_time, pulse = pulse_from_ac(response["frequency"].real, response["v(yp)"] - response["v(yn)"], ui, EDGE)
    centre, _ = eye_centre(pulse_time, pulse, ui)
    taus, *_ = lock_offset(pulse_time, pulse, lo_i_wave, lo_q_wave, ui, mixer_delay)
    if not taus:
        raise ValueError("the lock-phase relation has no solution on the measured LO")
    tau = taus[0]
    start = tau + np.ceil((0.3e-9 - tau) / ui) * ui
    sampling_error = wrap(phase + aperture["rise"] - start - centre, ui)
    print(f"sampling_offset_ps = {sampling_error * 1e12:.2f}")

    # PASS 2: PRBS7 at that rate and lock phase
    count = int((PASS2_STOP - start) / ui) + 2
    sent = prbs7(count)
    body = lane.receiver(codes, lane.far_end(start, ui, sent), held) + f"\n.tran {STEP} {PASS2_STOP} 0 {MAX_STEP}\n.options method=gear"
    vectors += ["v(xdut.yp)", "v(xdut.yn)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.bp)", "v(xdut.bn)",
                "v(xdut.thp)", "v(xdut.thn)", "v(clk250)", "i(vvcc)", "i(vvdd)"]
    vectors += [f"v(q{k})" for k in range(40)]
    second = lane.sim("pass2", body, vectors, minutes=40)
    t = second["time"]

    # CK DRIFT (R7)
    ck2 = crossings(t, second["v(xdut.ckp)"] - second["v(xdut.ckn)"])
    ck2 = ck2[ck2 > 3e-9]
    index = np.round((ck2 - phase) / period)
    drift = np.max(np.abs(ck2 - (phase + index * period)))
    print(f"ck_drift_ps = {drift * 1e12:.3f}")

    # BITS AT DEMUX15
    clk = crossings(t, second["v(clk250)"], level=lane.vdd / 2)
    clk = clk[(clk >= CHECK_FROM) & (clk < PASS2_STOP - 0.2e-9)]
    if len(clk) < 4:
        raise ValueError(f"only {len(clk)} word clocks after {CHECK_FROM * 1e9:.0f} ns")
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

    # EYE AT THE SAMPLER INPUT
    instants = np.concatenate([ck2 + aperture["rise"],
                               crossings(t, second["v(xdut.ckp)"] - second["v(xdut.ckn)"], rising=False) + aperture["fall"]])
    instants = np.sort(instants[(instants > 6e-9) & (instants < PASS2_STOP - 0.1e-9)])
    bit_index = np.round((instants - start - centre) / ui).astype(int)
    valid = (bit_index >= 0) & (bit_index < len(sent))
    values = sample(t, second["v(xdut.yp)"] - second["v(xdut.yn)"], instants[valid])
    eye = inner_eye(values, sent[bit_index[valid]])
    print(f"eye_mv = {eye * 1e3:.2f}")

    # ENERGY
    window = (t >= CHECK_FROM) & (t <= PASS2_STOP)
    span = t[window][-1] - t[window][0]
    power = (-integral(t[window], second["i(vvcc)"][window]) * lane.vcc
             - integral(t[window], second["i(vvdd)"][window]) * lane.vdd) / span
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"energy_pj = {power * ui * 1e12:.3f}")

    # PD BALANCE AT THE APPLIED PHASE (R6)
    grid = np.arange(8e-9, PASS2_STOP, 25e-12)
    a = np.interp(grid, t, second["v(xdut.ap)"] - second["v(xdut.an)"])
    b = np.interp(grid, t, second["v(xdut.bp)"] - second["v(xdut.bn)"])
    vref = abs(np.mean(np.interp(grid, t, second["v(xdut.thp)"] - second["v(xdut.thn)"])))
    balance, kept = pd_balance(a, b, vref)
    angle = phase_of(a - a.mean(), b - b.mean())
    print(f"pd_balance = {balance:.3f}")
    print(f"pd_samples = {kept}")
    print(f"pd_phase_err_ps = {wrap(angle - np.pi / 4, np.pi) / (np.pi / ui) * 1e12:.2f}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    print(f"a_rms_mv = {np.std(a) * 1e3:.2f}")

    # COST
    bits_simulated = PASS2_STOP / ui
    print(f"cpu_s_per_bit = {lane.cpu['pass2'] / bits_simulated:.3f}")
    print(f"cpu_s_total = {sum(v for v in lane.cpu.values() if np.isfinite(v)):.0f}")

    if plot:
        plot_eye(plot, t, second["v(xdut.yp)"] - second["v(xdut.yn)"], ck2, aperture["rise"], ui, lane.corner)


def plot_eye(path, t, signal, ck, aperture, ui, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    reference = ck[0] + aperture
    for start in np.arange(reference - ui, t[-1] - 2 * ui, ui):
        if start < 6e-9:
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
