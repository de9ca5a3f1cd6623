"""Block measurements at the corner, the link model's parameters, for benches model and lane."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lanecalc import conversion_delay, pulse_from_ac
from spice import ROOT, SimulationError, crossings, run

UI_NOMINAL = 100e-12
EDGE = 30e-12                  # far end, 10-90 %
SWING = 0.8                    # far end launches 800 mVppd into a matched load: 1.6 Vppd open circuit
F_TARGET = 5e9
IREF = 50e-6
TRIM_MID = 16
SAMPLES_PER_UI = 32
PULSE_SPAN = 3e-9              # the channel's delay is about 1 ns; 2 ns of tail follow it
# decks run side by side, one ngspice thread each; ALFIQ_SPICE_RUNS sets fewer on a shared machine
SWEEP_RUNS = int(os.environ.get("ALFIQ_SPICE_RUNS", "4"))
MAX_STEP = "5p"                # as the whole receiver's passes: the VCO moved 50 ppm against a 2 ps limit at tt
BANDS_MEASURED = [0, 3, 6, 9, 12, 15]       # ln f is smooth in the band: the model interpolates between these
DEMUX_LATENCY = 6              # CK periods from a sampler decision to demux15's launch, from the demux's stages (estimate)
HIER = ["sampler", "div2", "demux14", "rx_top"]
BIAS_LINES = ("ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf ib_pii ib_piq ib_pick "
              "ib_smp ib_div ib_dmx ib_c2c")


def _dac_bits():
    """The fine-tuning DAC's width, from the idac cell's ports."""
    text = (ROOT / "circuits" / "idac.sp").read_text()
    ports = re.search(r"(?im)^\.subckt\s+idac\s+(.*)", text)[1].split()
    return sum(bool(re.fullmatch(r"d\d+", port)) for port in ports)


if SWEEP_RUNS < 1:
    raise ValueError("ALFIQ_SPICE_RUNS must be 1 or more")
DAC_BITS = _dac_bits()
DAC_TOP = (1 << DAC_BITS) - 1
DAC_MID = 1 << (DAC_BITS - 1)


class Blocks:
    """Block decks at one corner, each with its real neighbours and the bias cell."""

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

    def parallel(self, function, arguments):
        with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
            return list(pool.map(function, arguments))

    # BENCH PIECES
    def power_up(self):
        """pd held low through a 1 kOhm source: the receiver is awake."""
        return "vpd pd0 0 0\nrpd pd0 pd 1k"

    def supplies(self):
        return "\n".join([
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vcc iref {IREF}", self.power_up(),
            f"xbias iref pd {BIAS_LINES} vtt vcc vdd 0 bias", self.start_up_guess("xbias.")])

    @staticmethod
    def start_up_guess(prefix):
        """The bias start-up's gate low, as in operation: its loop otherwise stalls gmin and source stepping."""
        return f".nodeset v({prefix}st)=0"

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

    def front_end(self, boost, analysis, channel="channel"):
        """channel: a ladder subcircuit of channel/, each in its own file of that name."""
        extra = [] if channel == "channel" else [f'.include "{ROOT / "channel" / (channel + ".sp")}"']
        return "\n".join(extra + [
            self.supplies(),
            self.shifted(["b0", "b1", "b2", "sq"], self.code(boost, 3) + [0]),
            f"vfp fp 0 dc {{0.8*vcc}} {analysis[0]}", f"vfn fn 0 dc {{0.8*vcc}} {analysis[1]}",
            "rfp fp chp 50", "rfn fn chn 50",
            f"xch chp chn padp padn 0 {channel}",
            "xterm padp padn rxp rxn vtt vcc 0 term",
            "xctle rxp rxn yp yn b0h b1h b2h sqh ib_ctle vcc 0 ctle",
            "vckp ckp 0 {vcc-0.2}", "vckn ckn 0 {vcc-0.2}", "vlo lo 0 {vcc-0.2}",
            "xsampler yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
            "xmixi yp yn lo lo aip ain ib_mixi vcc 0 mixer",
            "xmixq yp yn lo lo bip bin ib_mixq vcc 0 mixer",
        ])

    def baseband(self):
        """Both mixers with their bbamps and the combiner, fed by one RF and one LO pair."""
        return "\n".join([
            "xmix rfp rfn lop lon bbp bbn ib_mixi vcc 0 mixer",
            "xmixq rfp rfn lop lon bqp bqn ib_mixq vcc 0 mixer",
            "xbb bbp bbn ap an ib_bbi vcc 0 bbamp",
            "xbbq bqp bqn bp bn ib_bbq vcc 0 bbamp",
            "xcomb ap an bp bn dp dn sp sn combiner"])

    # VCO
    def vco_frequency(self, band, dac):
        body = "\n".join([self.supplies(), self.clock_path(band, dac, 8), f".tran 10p 3n 0 {MAX_STEP}", ".options method=gear rshunt=1e9"])
        data = self.sim(f"vco_b{band}_d{dac}", body, ["v(vip)", "v(vin)"])
        t = data["time"]
        edges = crossings(t, data["v(vip)"] - data["v(vin)"])
        edges = edges[edges > 1.5e-9]
        if len(edges) < 4:
            raise SimulationError(f"the VCO did not oscillate at band {band}, dac {dac}")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def vco_table(self):
        """The measured bands at mid code, then both DAC ends of the two bands nearest the target."""
        points = {}
        mids = self.parallel(lambda band: self.vco_frequency(band, DAC_MID), BANDS_MEASURED)
        for band, f in zip(BANDS_MEASURED, mids):
            points[band, DAC_MID] = f
        nearest = sorted(BANDS_MEASURED, key=lambda band: abs(points[band, DAC_MID] - F_TARGET))[:2]
        ends = [(band, dac) for band in nearest for dac in (0, DAC_TOP)]
        for (band, dac), f in zip(ends, self.parallel(lambda point: self.vco_frequency(*point), ends)):
            points[band, dac] = f
        return points

    # FRONT END
    def pulses(self, ui, channel="channel"):
        """Differential CTLE output for one far-end UI pulse of 0.8 V open circuit (0.4 V into the line), per boost."""
        def one(boost):
            body = self.front_end(boost, ("ac 0.5", "ac -0.5"), channel) + "\n.ac dec 40 1e7 40e9"
            name = f"ctle_b{boost}" if channel == "channel" else f"ctle_{channel}_b{boost}"
            data = self.sim(name, body, ["v(yp)", "v(yn)"])
            return pulse_from_ac(data["frequency"].real, data["v(yp)"] - data["v(yn)"], ui, EDGE)

        grid = np.arange(0.0, PULSE_SPAN, ui / SAMPLES_PER_UI)
        result = {}
        for boost, (t, pulse) in zip(range(8), self.parallel(one, range(8))):
            result[boost] = SWING * np.interp(grid, t, pulse)
        return grid, result

    # MIXERS
    def mixer(self):
        """Conversion delay, gain and offsets of the mixer-bbamp path, from its DC at RF phases 0 and 90 deg."""
        period = 1 / F_TARGET

        def one(case):
            label, amplitude, phase = case
            body = "\n".join([
                self.supplies(),
                f"vlop lop0 0 pulse({{vcc-0.35}} {{vcc-0.05}} 0 31.25p 31.25p {period / 2 - 31.25e-12} {period})",
                f"vlon lon0 0 pulse({{vcc-0.05}} {{vcc-0.35}} 0 31.25p 31.25p {period / 2 - 31.25e-12} {period})",
                "rlop lop0 lop 50", "rlon lon0 lon 50",
                f"vrfp rfp0 0 sin({{vcc-0.2}} {amplitude / 2} {F_TARGET} 0 0 {phase})",
                f"vrfn rfn0 0 sin({{vcc-0.2}} {-amplitude / 2} {F_TARGET} 0 0 {phase})",
                "rrfp rfp0 rfp 50", "rrfn rfn0 rfn 50",
                self.baseband(),
                f".tran 10p 8n 0 {MAX_STEP}", ".options method=gear rshunt=1e9"])
            data = self.sim(f"mixer_{label}", body, ["v(ap)", "v(an)", "v(bp)", "v(bn)", "v(rfp)", "v(rfn)",
                                                      "v(lop)", "v(lon)"])
            t = data["time"]
            grid = np.linspace(5e-9, 8e-9, 6001)
            rf = np.interp(grid, t, data["v(rfp)"] - data["v(rfn)"])
            lo = np.interp(grid, t, data["v(lop)"] - data["v(lon)"])
            lo = lo - lo.mean()
            a = np.mean(np.interp(grid, t, data["v(ap)"] - data["v(an)"]))
            b = np.mean(np.interp(grid, t, data["v(bp)"] - data["v(bn)"]))
            rf_amplitude = np.sqrt(2) * np.std(rf)
            lo_sign = np.mean(rf * np.sign(lo))
            return a, b, np.mean(rf * lo), rf_amplitude, lo_sign

        cases = (("off", 0.0, 0.0), ("cos", 0.1, 90.0), ("sin", 0.1, 0.0))
        results = dict(zip([c[0] for c in cases], self.parallel(one, cases)))
        offset_a, offset_b = results["off"][0], results["off"][1]
        measured = (results["sin"][0] - offset_a, results["cos"][0] - offset_a)
        ideal = (results["sin"][2], results["cos"][2])
        delay = conversion_delay(measured, ideal, F_TARGET)
        # a = G <y sin(w t)>: for y = A sin(w t + phi) the mean product is A cos(phi) / 2
        amplitude = np.hypot(*measured)
        gain = 2 * amplitude / results["sin"][3]
        return {"delay": delay, "gain": gain, "offset": (offset_a, offset_b)}

    def mixer_poles(self):
        """Baseband poles of mixer and bbamp, from the RF-to-a response with the LO switched fully one way."""
        body = "\n".join([
            self.supplies(),
            "vlop lop0 0 {vcc-0.05}", "vlon lon0 0 {vcc-0.35}", "rlop lop0 lop 50", "rlon lon0 lon 50",
            "vrfp rfp0 0 dc {vcc-0.2} ac 0.5", "vrfn rfn0 0 dc {vcc-0.2} ac -0.5",
            "rrfp rfp0 rfp 50", "rrfn rfn0 rfn 50",
            self.baseband(),
            ".ac dec 20 1e6 4e9", ".options rshunt=1e9"])
        data = self.sim("mixer_poles", body, ["v(ap)", "v(an)"])
        return fit_two_poles(data["frequency"].real, data["v(ap)"] - data["v(an)"])

    # THRESHOLDS
    def vref_table(self):
        """VREF per code, each from its own operating point (the hold capacitors settle in tens of ns), and the
        thresholds' common mode, which is the comparators' input common mode (vrefgen replicates bbamp's)."""
        def one(code):
            body = "\n".join([self.supplies(), self.bits(["v0", "v1", "v2"], self.code(code, 3)),
                              "xvref v0 v1 v2 thp thn ib_vref vcc vdd 0 vrefgen", ".op", ".options rshunt=1e9"])
            data = self.sim(f"vref_c{code}", body, ["v(thp)", "v(thn)"])
            return float(data["v(thp)"][0] - data["v(thn)"][0]), float(data["v(thp)"][0] + data["v(thn)"][0]) / 2

        levels = self.parallel(one, range(8))
        return [vref for vref, _ in levels], levels[0][1]

    def comparator(self, common):
        """Threshold of one comparator at trim 16, its shift per trim code (trims 16 and 20), and its clock-to-q.

        A slow input ramp across +-60 mV about the given common mode is decided at every clk250 rise
        and read just before the next rise, where the logic captures it (q settles up to about 2.5 ns
        after the rise at the slow corners, past the fall); at ss_hot the threshold sits about 30 mV off
        zero (no mismatch), so the ramp spans the trim's whole reach. At 0.6 V the pMOS pair is off at
        ss_cold, where the baseband sits near 0.5 V. The clock-to-q is the slowest of both runs, from
        decisions near the threshold among them.
        """
        span, count = 0.12, 60
        period = 4e-9

        def threshold(trim):
            bits = self.code(trim, 5)
            body = "\n".join([
                "vvdd vdd 0 {vdd}",
                *[f"vt{k} ts{k} 0 {self.vdd if bits[k] else 0}\nrt{k} ts{k} t{k} 1k" for k in range(5)],
                f"vclk clks 0 pulse(0 {{vdd}} {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
                "rclk clks clk 100",
                f"vin inps 0 pwl(0 {common - span / 2} {count * period} {common + span / 2})",
                f"vinn inns 0 {common}", f"vth ths 0 {common}",
                "rinp inps inp 50", "rinn inns inn 50", "rthp ths thp 50", "rthn ths thn 50",
                "xcmp inp inn thp thn t0 t1 t2 t3 t4 clk q qb vdd 0 cmp",
                "cq q 0 5f", "cqb qb 0 5f",
                f".tran 20p {count * period}", ".options method=gear rshunt=1e9"])
            data = self.sim(f"trim_{trim}", body, ["v(q)", "v(inp)", "v(inn)", "v(clk)"])
            t = data["time"]
            rises = crossings(t, data["v(clk)"], rising=True, level=self.vdd / 2)
            rises = rises[rises > period]
            decided = np.interp(rises[1:] - 50e-12, t, data["v(q)"]) > self.vdd / 2
            inputs = np.interp(rises[:-1], t, data["v(inp)"] - data["v(inn)"])
            return step_edge(inputs, decided), clock_to_q(t, data["v(clk)"], data["v(q)"], self.vdd / 2)

        (centre, delay_centre), (high, delay_high) = self.parallel(threshold, (TRIM_MID, TRIM_MID + 4))
        return centre, (centre - high) / 4, max(delay_centre, delay_high)

    # CLOCK PHASES
    def ck_delay(self, band, dac, pick, ui):
        """CK's rising crossing after LO I's (mod 2 ui), and LO Q's after LO I's, at one interpolator code."""
        if (band, dac, pick) in self.delays:
            return self.delays[band, dac, pick]
        body = "\n".join([self.supplies(), self.clock_path(band, dac, pick), self.clock_loads(),
                          f".tran 10p 2.5n 0 {MAX_STEP}", ".options method=gear rshunt=1e9"])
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

    def pi_table(self, band, dac, ui, codes=(0, 5, 10, 15)):
        """CK after LO I at the given interpolator codes, and LO Q after LO I."""
        values = self.parallel(lambda pick: self.ck_delay(band, dac, pick, ui), codes)
        return {pick: value[0] for pick, value in zip(codes, values)}, float(np.median([v[1] for v in values]))

    def aperture(self, ui):
        """Sampling instant of each sampler half against CK's crossing, by bisection on a data edge."""
        period = 2 * ui

        def half(case):
            name, output, edge_at, read = case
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
                    f".tran 10p 2.6n 0 {MAX_STEP}", ".options method=gear rshunt=1e9"])
                data = self.sim(f"aperture_{name}", body, ["v(s0p)", "v(s0n)", "v(s1p)", "v(s1n)", "v(ckp)", "v(ckn)"])
                t = data["time"]
                decided = np.interp(read, t, data[f"v({output[0]})"] - data[f"v({output[1]})"]) > 0
                if decided:
                    early = shift
                else:
                    late = shift
            ck = crossings(t, data["v(ckp)"] - data["v(ckn)"], rising=(name == "rise"))
            edge = ck[np.argmin(np.abs(ck - edge_at))]
            return edge_at + (early + late) / 2 - edge

        # CK rises at 0.25 period + n period; the latch clock inputs are AC-coupled, so let them settle 2 ns
        cases = (("rise", ("s0p", "s0n"), 2.05e-9, 2.2e-9), ("fall", ("s1p", "s1n"), 2.15e-9, 2.4e-9))
        rise, fall = self.parallel(half, cases)
        return {"rise": rise, "fall": fall}


def step_edge(inputs, decided):
    """Input at which rising decisions turn from 0 to 1: the split with fewest disagreeing decisions."""
    decided = np.asarray(decided, dtype=bool)
    if len(decided) < 4 or decided.all() or not decided.any():
        raise SimulationError("the comparator never changed its decision over its input ramp")
    misses = [np.sum(decided[:k]) + np.sum(~decided[k:]) for k in range(1, len(decided))]
    k = 1 + int(np.argmin(misses))
    return float((inputs[k - 1] + inputs[k]) / 2)


def clock_to_q(time, clock, q, level):
    """Largest delay from a clock rise to the next crossing of q, either way, both at level."""
    rises = crossings(time, clock, rising=True, level=level)
    edges = np.sort(np.concatenate([crossings(time, q, rising=True, level=level),
                                    crossings(time, q, rising=False, level=level)]))
    if len(rises) == 0:
        raise SimulationError("no clock rise to time the comparator's output from")
    edges = edges[edges > rises[0]]
    if len(edges) == 0:
        raise SimulationError("the comparator's output never changed after a clock rise")
    before = rises[np.searchsorted(rises, edges) - 1]
    return float(np.max(edges - before))


def fit_two_poles(freqs, response, low=1e6):
    """Two real poles (p1 <= p2, Hz) fitting |H(f)| / |H(low)|, by a coarse then a fine search in log steps."""
    freqs, magnitude = np.asarray(freqs), np.abs(np.asarray(response))
    if len(freqs) < 10 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise ValueError("no usable baseband response")
    shape = magnitude / np.interp(low, freqs, magnitude)
    used = shape > 0.05
    f = freqs[used]

    def best_of(first, second):
        error = [(np.sum(np.log(np.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) * shape[used]) ** 2), p1, p2)
                 for p1 in first for p2 in second if p2 >= p1]
        return min(error)[1:]

    p1, p2 = best_of(np.logspace(7, 10.5, 71), np.logspace(7, 10.5, 71))
    return best_of(p1 * np.logspace(-0.06, 0.06, 25), p2 * np.logspace(-0.06, 0.06, 25))


def measure(blocks, log=print):
    """Every parameter of the link model at this corner."""
    ui = UI_NOMINAL
    vco = blocks.vco_table()
    log("blocks: VCO at mid code " + ", ".join(f"band {b}: {f / 1e9:.4f} GHz" for (b, d), f in sorted(vco.items())
                                                if d == DAC_MID))
    grid, pulses = blocks.pulses(ui)
    mixer = blocks.mixer()
    poles = blocks.mixer_poles()
    vref, common = blocks.vref_table()
    offset, trim, clock_q = blocks.comparator(common)
    band = min(BANDS_MEASURED, key=lambda b: abs(vco[b, DAC_MID] - F_TARGET))
    pi, lo_q = blocks.pi_table(band, DAC_MID, ui)
    aperture = blocks.aperture(ui)
    # d and s see the combiner's (a - b) / 2 and (a + b) / 2: offset and trim step both double on a - b and
    # a + b, so the model, which takes one trim step, gets the offset at the comparator's input and finds the
    # same trim codes
    return {
        "corner": blocks.corner, "ui": ui, "pulse_step": ui / SAMPLES_PER_UI, "pulses": pulses,
        "mixer_gain": mixer["gain"], "mixer_delay": mixer["delay"], "mixer_poles": poles,
        "mixer_offset": mixer["offset"], "lo_q_delay": lo_q, "vref": vref, "trim_step": trim,
        "cmp_offset": [offset] * 6, "cmp_clk_to_q": clock_q, "vco": vco, "pi": pi, "aperture": (aperture["rise"], aperture["fall"]),
        "sampler_offset": 0.0}


def write_params(params, path, note):
    """The link model's parameter file: one key a line, SI units."""
    lines = [f"# {note}", f"corner {params['corner']}", f"ui {params['ui']:.6e}",
             f"pulse_step {params['pulse_step']:.6e}"]
    for boost, pulse in sorted(params["pulses"].items()):
        lines.append(f"pulse_b{boost} " + " ".join(f"{v:.6e}" for v in pulse))
    lines += [f"mixer_gain {params['mixer_gain']:.6g}", f"mixer_delay {params['mixer_delay']:.6e}",
              "mixer_poles " + " ".join(f"{p:.6e}" for p in params["mixer_poles"]),
              "mixer_offset " + " ".join(f"{v:.6e}" for v in params["mixer_offset"]),
              f"lo_q_delay {params['lo_q_delay']:.6e}",
              "vref " + " ".join(f"{v:.6e}" for v in params["vref"]),
              f"trim_step {params['trim_step']:.6e}",
              "cmp_offset " + " ".join(f"{v:.6e}" for v in params["cmp_offset"]),
              f"cmp_clk_to_q {params['cmp_clk_to_q']:.6e}"]
    lines += [f"vco {band} {dac} {f:.9e}" for (band, dac), f in sorted(params["vco"].items())]
    lines += [f"pi {code} {delay:.6e}" for code, delay in sorted(params["pi"].items())]
    lines += ["aperture " + " ".join(f"{v:.6e}" for v in params["aperture"]),
              f"sampler_offset {params['sampler_offset']:.6e}",
              f"demux_latency {DEMUX_LATENCY}"]
    Path(path).write_text("\n".join(lines) + "\n")
