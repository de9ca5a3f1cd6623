"""Block measurements at the corner, the link model's parameters, for benches model and lane."""
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lanecalc import conversion_delay, pulse_from_ac, wrap
from spice import ROOT, SimulationError, crossings, prbs7, read_raw, run
from start import node_voltages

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
PULSE_SWEEP = ".ac dec 40 1e7 40e9"     # with the delay out, 40 a decade resolve what remains (design notes, Link model)
MAX_STEP = "5p"                # as the whole receiver's passes: the VCO moved 50 ppm against a 2 ps limit at tt
VCO_STOP, VCO_READ = 2.0e-9, 1.0e-9     # about 0.15 % under a read from 1.5 to 3 ns: the ring's swing settles for ns
FIRST_BANDS = (0, 8)           # the band walk starts at 0; ln f between them places the target's bands
DEMUX_LATENCY = 6              # CK periods from a sampler decision to demux15's launch, from the demux's stages (estimate)
HIER = ["sampler", "div2", "demux14", "rx_top"]
BIAS_LINES = ("ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf ib_pii ib_piq ib_pick "
              "ib_smp ib_div ib_dmx ib_c2c")
# the lines on the ptat cell's gate line pt, as rx_top has them
PTAT_LINES = re.findall(r"(?m)^xbias_\w+ (ib_\w+) pt ", (ROOT / "circuits" / "rx_top.sp").read_text())
MIXER_BOOSTS = (0, 3, 7)       # CTLE outputs spanning the boosts' amplitudes, a third of the clock-phase run each
MIXER_LEAD, MIXER_READ = 1.5e-9, 3.0e-9    # a lead-in, then the last 3 ns of each: the poles near 176 MHz forget
POLES_FROM = 40e6              # the mixer's RF coupling (1.9 pF, 50 kOhm) takes the RF-to-a response down below 16 MHz
PHASE_START, PHASE_WINDOW = 1.5e-9, 0.7e-9  # clock phases: VCO start, then each interpolator code
APERTURE_START, APERTURE_SPAN, APERTURE_ROUNDS = 0.6e-9, 24e-12, 5      # 1.5 ps from +-24 ps
FE_START, FE_BITS, FE_READ = 0.2e-9, 50, 2.5e-9     # far end PRBS7, read once the sampler's clocks settle
FE_WINDOW = (3, 5)             # UI before and after a pulse's peak that a PRBS7 transient corrects (front_end_pulse)
FE_RIDGE = 1e-3               # the correction's ridge, a share of its normal matrix's mean diagonal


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
        self.frequencies = {}
        self.runs = threading.Semaphore(SWEEP_RUNS)
        self.correction = None      # the front end's delay and gain at the specified swing (front_end_response)
        self.front_end_klu = True   # False once the front end's PRBS7 deck has failed its operating point under KLU
        self.books = threading.Lock()

    def includes(self, top=None, channel="channel"):
        files = [ROOT / "circuits" / (name + ".sp") for name in HIER[:-1]]
        files += [top or ROOT / "circuits" / "rx_top.sp", ROOT / "channel" / "channel.sp"]
        if channel != "channel":
            files.append(ROOT / "channel" / f"{channel}.sp")
        return "\n".join(f'.include "{path}"' for path in files)

    def sim(self, name, body, vectors, minutes=60, top=None, channel="channel", klu=False):
        """One deck; klu: with KLU, and as NAME_sparse with Sparse 1.3 if KLU's operating point fails (an HBT
        operating point can fail under KLU: the 18 dB front end's AC deck at tt did). The failed run's CPU is not
        counted here (spice.run gives none on a failure)."""
        if klu:
            try:
                return self.sim(name, body + "\n.options klu", vectors, minutes, top, channel)
            except SimulationError as error:
                if not re.search(r"operating point|timestep too small|op failed", str(error), re.I):
                    raise
                name += "_sparse"
        if "bias_line" in body:
            fed = set(re.findall(r"(?m)^xbias_\w+ (ib_\w+) ", body))
            unfed = sorted(set(re.findall(r"\b(ib_\w+)\b", body)) - fed)
            if unfed:
                raise SimulationError(f"{name}: no bias line for {', '.join(unfed)}")
        with self.runs:
            data, log, cpu = run(self.folder, name, self.includes(top, channel) + "\n" + body, self.header,
                                 self.netlist, vectors, minutes)
        with self.books:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return data

    def parallel(self, function, arguments):
        with ThreadPoolExecutor(max_workers=SWEEP_RUNS) as pool:
            return list(pool.map(function, arguments))

    # BENCH PIECES
    def power_up(self):
        """pd held low through a 1 kOhm source: the receiver is awake."""
        return "vpd pd0 0 0\nrpd pd0 pd 1k"

    def supplies(self, *lines):
        """Supplies, reference current, the bias core and the tail lines named (ctle, vco, ...), all sixteen if none
        are: an unused line costs about as much as a loaded one (design notes, Input and bias)."""
        nets = [f"ib_{line}" for line in lines] or BIAS_LINES.split()
        unknown = set(nets) - set(BIAS_LINES.split())
        if unknown:
            raise ValueError(f"no bias line {', '.join(sorted(unknown))}")
        return "\n".join([
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vcc iref {IREF}", self.power_up(),
            "xbias iref pd pg vtt vcc vdd 0 bias", "xbias_ptat pt pg pd vcc 0 ptat",
            *[f"xbias_{net[3:]} {net} {'pt' if net in PTAT_LINES else 'pg'} iref pd vcc 0 bias_line"
              for net in nets]])

    def mixer_guess(self, *instances):
        """The RF pair's bases near vb, one VBE and a quarter of the rest of vcc (the mixer's bias divider): with no
        guess the operating point of a deck holding mixers falls back on gmin stepping, and with the guess of the
        earlier 0.7 vcc divider it fails at ff_cold."""
        level = 0.85 + (self.vcc - 0.85) / 4
        return ".nodeset " + " ".join(f"v({name}.{node})={level:.3f}" for name in instances for node in ("rbp", "rbn"))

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
        """VCO, DAC, clock buffer and the three interpolators of the receiver, loaded as there.

        pick: the CK interpolator's code through its level shifters, or None for code nodes c0h..c3h that the
        deck drives itself.
        """
        lines = [
            self.shifted([f"s{k}" for k in range(4)], self.code(band, 4)),
            self.bits([f"d{k}" for k in range(DAC_BITS)], self.code(dac, DAC_BITS)),
            f"xidac {' '.join(f'd{k}' for k in range(DAC_BITS))} itune ib_dac vcc vdd 0 idac",
            "xvco vip vin vqp vqn s0h s1h s2h s3h itune ib_vco vcc 0 vco",
            "xclkbuf vip vin vqp vqn cip cin cqp cqn ib_clkbuf vcc 0 clkbuf",
            "xpii cip cin cqp cqn 0 0 0 0 loip loin ib_pii vcc 0 pi",
            "xpiq cqp cqn cin cip 0 0 0 0 loqp loqn ib_piq vcc 0 pi",
            "xpick cip cin cqn cqp c0h c1h c2h c3h ckp ckn ib_pick vcc 0 pi",
            f".ic v(vip)={self.vcc - 0.05} v(vin)={self.vcc - 0.35} v(vqp)={self.vcc - 0.2} v(vqn)={self.vcc - 0.2}",
        ]
        if pick is not None:
            lines.insert(1, self.shifted([f"c{k}" for k in range(4)], self.code(pick, 4)))
        return "\n".join(lines)

    def clock_loads(self):
        """What CK and the LO drive in the receiver, with the data and RF ports held still."""
        return "\n".join([
            "vyp yp 0 {vcc-0.2}", "vyn yn 0 {vcc-0.2}",
            "xsampler yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
            "xdiv1 ckn ckp c2p c2n ib_div vcc 0 div2",
            "xmixi yp yn loip loin aip ain ib_mixi vcc 0 mixer",
            "xmixq yp yn loqp loqn bip bin ib_mixq vcc 0 mixer",
            self.mixer_guess("xmixi", "xmixq"),
        ])

    def front_end(self, boost, analysis, channel="channel"):
        """Far end through the channel (subckt `channel`, file channel/CHANNEL.sp), term and CTLE, loaded by the
        sampler and both mixers; analysis: the far end's two sources' own analysis words."""
        return "\n".join([
            # all sixteen lines: their pMOS mirrors load the gate line pg, which the tails' signal reaches; with the
            # four this deck feeds the AC response moved up to 1.2 % near 8 GHz (0.3 % of the pulse's peak, tt)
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
        """Both mixers with their bbamps and the combiner; the I mixer on LO I, the Q mixer on LO Q, one RF pair."""
        return "\n".join([
            "xmix rfp rfn lop lon bbp bbn ib_mixi vcc 0 mixer",
            "xmixq rfp rfn lqp lqn bqp bqn ib_mixq vcc 0 mixer",
            "xbb bbp bbn ap an ib_bbi vcc 0 bbamp",
            "xbbq bqp bqn bp bn ib_bbq vcc 0 bbamp",
            "xcomb ap an bp bn dp dn sp sn combiner",
            self.mixer_guess("xmix", "xmixq")])

    # VCO
    def vco_frequency(self, band, dac):
        if (band, dac) in self.frequencies:
            return self.frequencies[band, dac]
        # all sixteen lines: with the six it feeds the VCO ran 16 to 50 ppm faster, within the read's own accuracy,
        # but enough to move the model's worst cold lock on the 18 dB ladder by 1.1 us (design notes, Link model)
        body = "\n".join([self.supplies(), self.clock_path(band, dac, 8), f".tran 10p {VCO_STOP} 0 {MAX_STEP}",
                          ".options method=gear rshunt=1e9"])
        data = self.sim(f"vco_b{band}_d{dac}", body, ["v(vip)", "v(vin)"], klu=True)
        t = data["time"]
        edges = crossings(t, data["v(vip)"] - data["v(vin)"])
        edges = edges[edges > VCO_READ]
        if len(edges) < 3:          # band 0 at ss_hot, 3.3 GHz, gives three rising crossings from 1 to 2 ns
            raise SimulationError(f"the VCO did not oscillate at band {band}, dac {dac}")
        self.frequencies[band, dac] = (len(edges) - 1) / (edges[-1] - edges[0])
        return self.frequencies[band, dac]

    def vco_table(self):
        """The points the model and the logic's search need: two bands at mid code, from which ln f places the
        target; the bands either side of the target at mid code; both DAC ends of the one the logic keeps (the
        one nearer the target at mid code, as the band search keeps it)."""
        points = {}

        def measure(wanted):
            wanted = [point for point in wanted if point not in points]
            for point, f in zip(wanted, self.parallel(lambda p: self.vco_frequency(*p), wanted)):
                points[point] = f

        measure([(band, DAC_MID) for band in FIRST_BANDS])
        low, high = bracket({band: points[band, DAC_MID] for band in FIRST_BANDS})
        for _ in range(16):
            measure([(low, DAC_MID), (high, DAC_MID)])
            if points[low, DAC_MID] > F_TARGET and low > 0:
                low, high = low - 1, low
            elif points[high, DAC_MID] < F_TARGET and high < 15:
                low, high = high, high + 1
            else:
                break
        kept = min((low, high), key=lambda band: abs(points[band, DAC_MID] - F_TARGET))
        measure([(kept, 0), (kept, DAC_TOP)])
        return points

    # FRONT END
    def pulse_response(self, boost, ui, name=None, channel="channel"):
        """Differential CTLE output for one far-end UI pulse of 1 V open circuit, from an AC sweep with the
        channel's delay taken out before interpolation (lanecalc.pulse_from_ac); time from the launch, over the
        first 5 ns (the FFT spans 16 ns so that the tail does not wrap round)."""
        name = name or (f"ctle_b{boost}" if channel == "channel" else f"ctle_{channel}_b{boost}")
        body = self.front_end(boost, ("ac 0.5", "ac -0.5"), channel) + "\n" + PULSE_SWEEP
        data = self.sim(name, body, ["v(yp)", "v(yn)"], channel=channel)
        return self.pulse_from_sweep(data, ui)

    def pulse_from_sweep(self, data, ui):
        time, pulse = pulse_from_ac(data["frequency"].real, data["v(yp)"] - data["v(yn)"], ui, EDGE)
        kept = time < 5e-9
        time, pulse = time[kept], pulse[kept]
        if self.correction:
            # once measured (measure), later pulses (the lane's, another channel's) take the front end's delay
            # and gain at the specified swing
            pulse = shifted_pulse(pulse, time[1] - time[0], self.correction["delay"], self.correction["gain"])
        return time, pulse

    def pulses(self, ui, channel="channel"):
        """Differential CTLE output for one far-end UI pulse of 0.8 V open circuit (0.4 V into the line), per boost."""
        grid = np.arange(0.0, PULSE_SPAN, ui / SAMPLES_PER_UI)
        result = {}
        for boost, (t, pulse) in zip(range(8), self.parallel(lambda b: self.pulse_response(b, ui, channel=channel),
                                                              range(8))):
            result[boost] = SWING * np.interp(grid, t, pulse)
        return grid, result

    # MIXERS
    def mixer_poles(self):
        """Baseband poles of mixer and bbamp, from the RF-to-a response with the LO switched fully one way, above
        the RF coupling's corner: taken from 1 MHz, the fit gave 343 MHz for the 176 MHz the response holds."""
        body = "\n".join([
            self.supplies(),
            "vlop lop0 0 {vcc-0.05}", "vlon lon0 0 {vcc-0.35}", "rlop lop0 lop 50", "rlon lon0 lon 50",
            "vlqp lqp0 0 {vcc-0.05}", "vlqn lqn0 0 {vcc-0.35}", "rlqp lqp0 lqp 50", "rlqn lqn0 lqn 50",
            "vrfp rfp0 0 dc {vcc-0.2} ac 0.5", "vrfn rfn0 0 dc {vcc-0.2} ac -0.5",
            "rrfp rfp0 rfp 50", "rrfn rfn0 rfn 50",
            self.baseband(),
            ".ac dec 20 1e6 4e9", ".options rshunt=1e9"])
        data = self.sim("mixer_poles", body, ["v(ap)", "v(an)"])
        freqs = data["frequency"].real
        above = freqs >= POLES_FROM
        return fit_two_poles(freqs[above], (data["v(ap)"] - data["v(an)"])[above], low=POLES_FROM)

    def mixer_rest(self):
        """The baseband's offset at rest (a and b at the operating point, LO held one way, RF pair balanced): what a
        schematic without mismatch carries to the comparators. The clock-phase run's fit leaves a mean that follows
        the chain's compression on data (31 to 43 mV on b at tt and ss_cold), which is no offset.

        Also the mixers', bbamps' and their lines' node voltages, named as in the clock-phase deck: its operating
        point takes them as guesses (clock_phases)."""
        body = "\n".join([
            self.supplies(),
            "vlop lop0 0 {vcc-0.05}", "vlon lon0 0 {vcc-0.35}", "rlop lop0 lop 50", "rlon lon0 lon 50",
            "vlqp lqp0 0 {vcc-0.05}", "vlqn lqn0 0 {vcc-0.35}", "rlqp lqp0 lqp 50", "rlqn lqn0 lqn 50",
            "vrfp rfp0 0 dc {vcc-0.2}", "vrfn rfn0 0 dc {vcc-0.2}", "rrfp rfp0 rfp 50", "rrfn rfn0 rfn 50",
            self.baseband(), ".op", ".options rshunt=1e9"])
        nodes = node_voltages(self.sim("mixer_rest", body, ["all"]))
        offset = (nodes["ap"] - nodes["an"], nodes["bp"] - nodes["bn"])
        outputs = {"bbp": "aip", "bbn": "ain", "bqp": "bip", "bqn": "bin", "ap": "ap", "an": "an", "bp": "bp",
                   "bn": "bn", "pt": "pt", "pg": "pg"}
        guess = {}
        for node, volts in nodes.items():
            if re.fullmatch(r"(xmix|xmixq|xbb|xbbq)\.\w+|ib_\w+", node):
                guess[re.sub(r"^xmix\.", "xmixi.", node)] = volts
            elif node in outputs:
                guess[outputs[node]] = volts
        return offset, guess

    # THRESHOLDS
    def vref_table(self):
        """VREF per code, each from its own operating point (the hold capacitors settle in tens of ns), and the
        thresholds' common mode, which is the comparators' input common mode (vrefgen replicates bbamp's); one
        deck, its netlist at code 0 and a control loop over the other codes."""
        files = {code: f"vref_c{code}.raw" for code in range(1, 8)}
        loop = [".control", "set filetype=binary"]
        for code in range(1, 8):
            loop += [f"alter vs_v{k} dc = {self.vdd if bit else 0}" for k, bit in enumerate(self.code(code, 3))]
            loop += ["op", f"write {files[code]} v(thp) v(thn)"]
        loop += [f"alter vs_v{k} dc = 0" for k in range(3)] + [".endc"]
        for file in files.values():
            (self.folder / file).unlink(missing_ok=True)
        body = "\n".join([self.supplies("vref"), self.bits(["v0", "v1", "v2"], self.code(0, 3)),
                          "xvref v0 v1 v2 thp thn ib_vref vcc vdd 0 vrefgen", ".op", ".options rshunt=1e9", *loop])
        points = {0: self.sim("vref", body, ["v(thp)", "v(thn)"])}
        for code, file in files.items():
            points[code] = read_raw(self.folder / file)
        levels = [(float(d["v(thp)"][0] - d["v(thn)"][0]), float(d["v(thp)"][0] + d["v(thn)"][0]) / 2)
                  for _, d in sorted(points.items())]
        return [vref for vref, _ in levels], levels[0][1]

    def comparator(self, common):
        """Threshold of one comparator at trim 16, its shift per trim code (trims 16 and 20), and its clock-to-q.

        A slow input ramp across +-60 mV about the given common mode is decided at every clk250 rise
        and read just before the next rise, where the logic captures it (q settles up to about 2.5 ns
        after the rise at the slow corners, past the fall); at ss_hot the threshold sits about 30 mV off
        zero (no mismatch), so the ramp spans the trim's whole reach. At 0.6 V the pMOS pair is off at
        ss_cold, where the baseband sits near 0.5 V. The clock-to-q is the slowest of both runs, from
        decisions near the threshold among them. The step is held under 50 ps (a 20 ps limit gave the
        same thresholds at three times the CPU; at 250 ps the threshold came out 16 mV off).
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
                f".tran 20p {count * period} 0 50p", ".options method=gear rshunt=1e9"])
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
    def clock_phases(self, band, dac, pulses, ui, poles, guess=None):
        """From one run at the given band and DAC code with the receiver's clock loads: CK's rise after LO I's at
        every interpolator code and LO Q's, in LO periods; and the mixer-bbamp path's gain and conversion delay
        on data at the CTLE outputs of MIXER_BOOSTS, on the LO the interpolators give it.

        The codes step through 0 to 15 in Gray order (one bit a step: with every bit at once, 7 to 8, CK's swing
        collapsed for 0.6 ns), a window each, and CK against LO I is read over the window's last 0.2 ns (the
        interpolator's own code inverters take 0.4 to 0.6 ns to move its switch gates). The level shifters take
        12 to 15 ns to lift the interpolator's switch gates (a 0.3 um pMOS into their capacitance; design notes,
        Link model), so here the code nodes c0h..c3h are driven from the 2.5 V rail through 200 ohm: a static code
        sees the same rail either way, and each code settles in under 0.2 ns.

        Meanwhile y, which the sampler and both mixers share, carries each boost's CTLE output in turn (PRBS7
        through the boost's pulse, from a source through 50 ohm). In each window u = a + jb is fitted by K u0,
        u0 being the model's baseband of the same y (unit-sine LO at the LO's crossings, the two baseband poles,
        no delay): G = |K|, the delay from K's angle. On trapezoid LO sources at the mixer the gain came out 16.5
        where the receiver's LO gives 12.8 (lane at tt); tones at the LO's rate as large as the CTLE output put
        all their power at DC and saturated bbamp (design notes, Link model).

        guess: node voltages of the mixers, bbamps and their lines at rest (mixer_rest), as .nodeset: with the
        baseband's tails on the ptat cell the operating point failed at ff_cold by every route without them (gmin
        and source stepping, the transient op; design notes, Clock recovery baseband).
        """
        codes = [index ^ (index >> 1) for index in range(16)]
        stop = PHASE_START + len(codes) * PHASE_WINDOW + 0.1e-9    # an LO edge after the last window's
        step = ui / SAMPLES_PER_UI
        # a lead-in first: the first window read low (9.9 for 13.9 at tt) while the ring and baseband started
        windows = np.linspace(MIXER_LEAD, stop, len(MIXER_BOOSTS) + 1)
        bits = prbs7(int(stop / ui) + 1)
        # the source's corners every 20 ps: at 10 ps they set the simulator's step (6,404 points over 12.8 ns), the
        # run took 25 % more CPU and put the LO period at 199.90 ps where the lane's pass 1 gives 199.66 (20 ps:
        # 199.65; ff_cold, design notes, Link model)
        time = np.arange(0.0, stop, 20e-12)
        wave = np.zeros_like(time)
        for boost, start, end in zip(MIXER_BOOSTS, [0.0, *windows[1:-1]], windows[1:]):
            inside = (time >= start) & (time < end)
            wave[inside] = data_wave(time[inside], bits, ui, pulses[boost], step)
        # the ring started 20 mV off balance: the loads' AC-coupled clock inputs charge at their running level
        # (from a hard start they drifted 4.6 ps over 8 ns)
        path = re.sub(r"(?m)^\.ic .*$", f".ic v(vip)={self.vcc - 0.15} v(vin)={self.vcc - 0.17}",
                      self.clock_path(band, dac, None))
        loads = [line for line in self.clock_loads().split("\n") if not line.startswith(("vyp", "vyn"))]
        # all sixteen lines: with the four it does not feed left out, this deck's operating point failed (tt); no
        # KLU: it saved 23 % but moved the first window's mixer gain by 1.2 % (design notes, Link model)
        lines = [self.supplies(), path, *loads,
                 "xbb aip ain ap an ib_bbi vcc 0 bbamp", "xbbq bip bin bp bn ib_bbq vcc 0 bbamp",
                 "xcomb ap an bp bn dp dn sp sn combiner", "vycp ypc 0 {vcc-0.2}", "vycn ync 0 {vcc-0.2}"]
        for name, sign in (("yp", 1), ("yn", -1)):
            pairs = [f"{t_:.5e} {sign * v / 2:.5f}" for t_, v in zip(time, wave)]
            lines += [f"v{name} {name}0 {name}c pwl(" + "\n+ ".join(" ".join(pairs[k:k + 8])
                                                                 for k in range(0, len(pairs), 8)) + ")",
                      f"r{name} {name}0 {name} 50"]
        for k in range(4):
            points, level = ["0 0"], 0
            for index, value in enumerate(codes):
                bit = (value >> k) & 1
                if bit != level:
                    at = PHASE_START + index * PHASE_WINDOW
                    points.append(f"{at:.4e} {self.vcc * level:.3f} {at + 20e-12:.4e} {self.vcc * bit:.3f}")
                    level = bit
            lines += [f"vs_c{k}h src_c{k}h 0 pwl({' '.join(points)})", f"rs_c{k}h src_c{k}h c{k}h 200"]
        if guess:
            pairs = [f"v({node})={volts:.4f}" for node, volts in sorted(guess.items())]
            lines.append(".nodeset " + "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)))
        lines += [f".tran 10p {stop:.6e} 0 {MAX_STEP}", ".options method=gear rshunt=1e9 gminfactor=3"]
        data = self.sim("clock_phases", "\n".join(lines), ["v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(ckp)",
                                                           "v(ckn)", "v(yp)", "v(yn)", "v(ap)", "v(an)", "v(bp)",
                                                           "v(bn)"])
        t = data["time"]
        lo_i = crossings(t, data["v(loip)"] - data["v(loin)"])
        lo_q = crossings(t, data["v(loqp)"] - data["v(loqn)"])
        ck = crossings(t, data["v(ckp)"] - data["v(ckn)"])
        pi, quadrature = {}, []
        for index, value in enumerate(codes):
            end = PHASE_START + (index + 1) * PHASE_WINDOW
            pi[value] = phase_after(lo_i, ck, end - 0.2e-9, end)
            quadrature.append(phase_after(lo_i, lo_q, end - 0.2e-9, end))
        period = float(np.mean(np.diff(lo_i[lo_i > PHASE_START])))

        # THE MIXER ON DATA
        grid = np.arange(lo_i[0], min(lo_i[-1], lo_q[-1]), 1e-12)
        u = np.interp(grid, t, data["v(ap)"] - data["v(an)"]) + 1j * np.interp(grid, t, data["v(bp)"] - data["v(bn)"])
        y = np.interp(grid, t, data["v(yp)"] - data["v(yn)"])
        # the LO's own phase, crossing by crossing (the ring drifts a little through the run)
        phase_i = 2 * np.pi * np.interp(grid, lo_i, np.arange(len(lo_i)))
        phase_q = 2 * np.pi * np.interp(grid, lo_q, np.arange(len(lo_q)))
        u0 = two_poles(y * np.sin(phase_i), 1e-12, poles) + 1j * two_poles(y * np.sin(phase_q), 1e-12, poles)
        late = np.interp(grid - 5e-12, grid, y)
        u5 = two_poles(late * np.sin(phase_i), 1e-12, poles) + 1j * two_poles(late * np.sin(phase_q), 1e-12, poles)
        # the gain from the whole run: PRBS7's lines 39 MHz either side of the LO hold most of a 3 ns window's
        # baseband, so a window's gain came out anywhere from 3.2 to 12.2 at boost 0 (ss_hot, tt) where the whole
        # run gives 10.7 and 15.3; the delay stays a window's
        everything = grid >= windows[0]
        gain, _ = baseband_fit(u[everything], u0[everything], u5[everything], 5e-12)
        tones = []
        first = (grid > windows[0]) & (grid < windows[1])
        for boost, start, end in zip(MIXER_BOOSTS, windows[:-1], windows[1:]):
            used = (grid >= max(start, end - MIXER_READ)) & (grid < end)
            _, delay = baseband_fit(u[used], u0[used], u5[used], 5e-12)
            tones.append((pulse_amplitude(pulses[boost], step, ui), gain, delay))
        # the offsets: what the fit leaves in the mean over the first window
        k = tones[0][1] * np.exp(1j * np.angle(np.vdot(u0[first], u5[first])) * tones[0][2] / 5e-12)
        offset = complex(np.mean(u[first] - k * u0[first]))
        return {"pi": pi, "lo_q": float(np.median(quadrature)), "period": period, "tones": tones,
                "offset": (offset.real, offset.imag)}

    def aperture(self, ui):
        """Sampling instant of each sampler half against CK's crossing, by bisection on a data edge from rest.

        Each deck tests one rise and one fall: an edge low to high near a CK rise, read at the rise half's
        output, and 1.1 ns later one high to low near a CK fall, read at the fall half's. CK starts from mid
        level, so the latches' AC-coupled clock inputs start centred and the first test can come after 0.6 ns
        (from a CK resting at one level, read at 2 ns, the instants came out 3.8 ps early on the rise half and
        2.2 ps late on the fall half). The data rests at its old level at least 1 ns before each edge.
        """
        period = 2 * ui
        ramp = 31.2e-12
        rise = APERTURE_START + 0.25 * period          # a CK rise
        fall = rise + 1.1e-9                           # a CK fall
        stop = fall + 0.4e-9
        low, high, mid = "{vcc-0.35}", "{vcc-0.05}", "{vcc-0.2}"
        clock, inverse = clock_pair(period, stop, low, high, mid)
        bounds = {"rise": [-APERTURE_SPAN, APERTURE_SPAN], "fall": [-APERTURE_SPAN, APERTURE_SPAN]}
        for round_ in range(APERTURE_ROUNDS):
            shift = {name: sum(bound) / 2 for name, bound in bounds.items()}
            up, down = rise + shift["rise"], fall + shift["fall"]
            data = (f"0 {low} {up - ramp / 2:.5e} {low} {up + ramp / 2:.5e} {high} {down - ramp / 2:.5e} {high} "
                    f"{down + ramp / 2:.5e} {low}")
            body = "\n".join([
                self.supplies("smp", "div"),
                f"vckp ckp0 0 pwl({clock})", f"vckn ckn0 0 pwl({inverse})", "rckp ckp0 ckp 50", "rckn ckn0 ckn 50",
                f"vdp dp0 0 pwl({data})",
                f"vdn dn0 0 pwl({data.replace(low, 'LOW').replace(high, low).replace('LOW', high)})",
                "rdp dp0 dp 50", "rdn dn0 dn 50",
                "xsampler dp dn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler",
                "xdiv1 ckn ckp c2p c2n ib_div vcc 0 div2",
                f".tran 10p {stop:.6e} 0 {MAX_STEP}", ".options method=gear rshunt=1e9"])
            wave = self.sim("aperture", body, ["v(s0p)", "v(s0n)", "v(s1p)", "v(s1n)", "v(ckp)", "v(ckn)"])
            t_ = wave["time"]
            # the rise half holds from the CK fall after its rise; the fall half from the next rise
            new = {"rise": np.interp(rise + 150e-12, t_, wave["v(s0p)"] - wave["v(s0n)"]) > 0,
                   "fall": np.interp(fall + 250e-12, t_, wave["v(s1p)"] - wave["v(s1n)"]) < 0}
            for name in bounds:
                # the new level taken: the edge came before the instant, which lies later
                bounds[name][0 if new[name] else 1] = shift[name]
        ck = wave["v(ckp)"] - wave["v(ckn)"]
        result = {}
        for name, nominal in (("rise", rise), ("fall", fall)):
            crossing = crossings(t_, ck, rising=(name == "rise"))
            if len(crossing) == 0:
                raise SimulationError("no CK crossing in the aperture deck")
            result[name] = nominal + sum(bounds[name]) / 2 - crossing[np.argmin(np.abs(crossing - nominal))]
        return result

    # FRONT END AT THE SPECIFIED SWING
    def front_end_prbs(self, boost, ui, name):
        """The CTLE output on PRBS7 at the specified swing at the given boost, with the sampler's CK running:
        (grid from FE_READ every 1 ps, the output there, the bits sent from FE_START)."""
        period = 2 * ui
        bits = prbs7(FE_BITS)
        far = far_end_points(FE_START, ui, bits)
        low, high, mid = "{vcc-0.35}", "{vcc-0.05}", "{vcc-0.2}"
        stop = FE_START + FE_BITS * ui + 0.2e-9
        clock, inverse = clock_pair(period, stop, low, high, mid)
        lines = [line for line in self.front_end(boost, ("", "")).split("\n")
                 if not line.startswith(("vfp", "vfn", "vckp", "vckn"))]
        for source, sign in (("vfp fp", 1), ("vfn fn", -1)):
            pairs = [f"{t_:.6e} {0.8 * self.vcc + sign * v * SWING / 2:.6f}" for t_, v in far]
            lines.append(f"{source} 0 pwl(" + "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
                         + ")")
        lines += [f"vckp ckp0 0 pwl({clock})", f"vckn ckn0 0 pwl({inverse})", "rckp ckp0 ckp 50", "rckn ckn0 ckn 50",
                  f".tran 10p {stop:.6e} 0 {MAX_STEP}", ".options method=gear"]
        # at ff_cold KLU's operating point fails on this deck and the failed try costs about 40 CPU s: a second deck
        # goes straight to Sparse 1.3
        data = self.sim(name, "\n".join(lines), ["v(yp)", "v(yn)"], klu=self.front_end_klu)
        self.front_end_klu = self.front_end_klu and f"{name}_sparse" not in self.cpu
        grid = np.arange(FE_READ, stop - 0.1e-9, 1e-12)
        return grid, np.interp(grid, data["time"], data["v(yp)"] - data["v(yn)"]), bits

    def front_end_response(self, pulse, ui):
        """Delay, gain and offset of the front end's CTLE output on PRBS7 at the specified swing, with the
        sampler's CK running, against the linear sum of the given pulse (boost 0's, from the AC sweep).

        The AC sweep linearises the sampler about the operating point its AC-coupled clock inputs give at DC
        (every latch between track and hold); with its clock running the sampler loads the CTLE output
        differently, and at tt the CTLE output came 10 ps later and 2 to 3 % lower (design notes, Link model).
        """
        step = ui / SAMPLES_PER_UI
        grid, measured, bits = self.front_end_prbs(0, ui, "front_end_prbs")
        # the far end rests at -1 before the first bit
        history = np.r_[np.zeros(len(pulse) // SAMPLES_PER_UI + 2, dtype=int), bits]
        linear = data_wave(grid - FE_START + (len(history) - len(bits)) * ui, history, ui, pulse, step)
        return delay_gain_fit(measured, linear, 1e-12)

    def front_end_pulse(self, boost, pulse, ui):
        """The pulse at one boost (the AC sweep's, with the delay and gain of front_end_response) corrected by least
        squares on PRBS7 at the specified swing at that boost, with the sampler's CK running: the samples from
        FE_WINDOW[0] UI before its peak to FE_WINDOW[1] UI after it, the tail kept (pulse_correction).

        At the trained boost the CTLE output on data is narrower than its AC pulse: the inner eye of the front end
        alone, over 120 bits at its best phase, was 132 / 145 mV at tt (boost 3) / ff_cold (boost 4), where
        the sum of the AC pulse gives 141 / 156 mV and the pulse corrected from this run's 27 bits 127 / 139
        (design notes, Link model). Returns (pulse, rms of what the fit leaves, V)."""
        grid, measured, bits = self.front_end_prbs(boost, ui, f"front_end_prbs_b{boost}")
        history = len(pulse) // SAMPLES_PER_UI + 2
        signs = np.r_[-np.ones(history), 2.0 * np.asarray(bits) - 1.0]
        launches = FE_START + (np.arange(len(signs)) - history) * ui
        return pulse_correction(grid, measured, launches, signs, pulse, ui / SAMPLES_PER_UI, ui, FE_WINDOW)


def bracket(mids, target=F_TARGET):
    """The bands either side of the target by ln f linear in the band between two measured bands at mid code."""
    (b1, f1), (b2, f2) = sorted(mids.items())
    slope = (np.log(f2) - np.log(f1)) / (b2 - b1)
    if slope <= 0:
        raise SimulationError("the VCO's frequency does not rise with the band")
    low = int(np.clip(np.floor(b1 + (np.log(target) - np.log(f1)) / slope), 0, 14))
    return low, low + 1


def two_poles(x, dt, poles):
    """x through two real poles (Hz), stepped as the model steps them: y += (1 - exp(-2 pi p dt)) (x - y)."""
    out = np.empty(len(x))
    first, second = (1 - np.exp(-2 * np.pi * p * dt) for p in poles)
    one = two = 0.0
    for k, value in enumerate(np.asarray(x, dtype=float).tolist()):
        one += first * (value - one)
        two += second * (one - two)
        out[k] = two
    return out



def clock_pair(period, stop, low, high, mid):
    """PWL points of CK and of its inverse up to stop: from mid level, 31.25 ps edges, the first rise a quarter
    period in."""
    corners, t = ["0 " + mid], 0.25 * period - 15.6e-12
    while t < stop:
        corners.append(f"{t:.5e} {low} {t + 31.25e-12:.5e} {high} {t + period / 2:.5e} {high} "
                       f"{t + period / 2 + 31.25e-12:.5e} {low}")
        t += period
    clock = " ".join(corners)
    return clock, clock.replace(low, "LOW").replace(high, low).replace("LOW", high)

def baseband_fit(u, u0, u_late, late):
    """Gain and delay of a measured baseband u = a + jb against the model's u0 of the same RF with no delay, by
    u = K u0 (no offset term: over a few ns it took up the baseband's slow part and the fit lost its footing):
    the gain is |K| and the delay the angle of K over the angle u_late (u0's RF delayed by `late`) turns."""
    u, u0, u_late = (np.asarray(v, dtype=complex) for v in (u, u0, u_late))
    if not np.all(np.isfinite(u)) or not np.any(u0):
        raise SimulationError("no baseband to fit the mixer against")
    power = np.vdot(u0, u0).real
    k, k_late = np.vdot(u0, u) / power, np.vdot(u0, u_late) / power
    if abs(k) == 0 or np.angle(k_late) == 0:
        raise SimulationError("no baseband to fit the mixer against")
    return float(abs(k)), float(np.angle(k) / np.angle(k_late) * late)


def delay_gain_fit(measured, linear, dt, span=(-10e-12, 30e-12)):
    """Delay, gain and offset making gain x linear(t - delay) + offset closest to measured (least squares,
    delay on a 0.25 ps grid), both sampled every dt."""
    best = None
    for delay in np.arange(span[0], span[1] + 1e-15, 0.25e-12):
        shifted = np.interp(np.arange(len(linear)) - delay / dt, np.arange(len(linear)), linear)
        design = np.vstack([shifted, np.ones_like(shifted)]).T
        (gain, offset), *_ = np.linalg.lstsq(design, measured, rcond=None)
        error = float(np.sum((measured - gain * shifted - offset) ** 2))
        if best is None or error < best[0]:
            best = (error, float(delay), float(gain), float(offset))
    if min(abs(best[1] - edge) for edge in span) < 0.2e-12:
        raise SimulationError(f"the front end's delay against its AC pulse lies outside {span[0] * 1e12:.0f} to "
                              f"{span[1] * 1e12:.0f} ps")
    return {"delay": best[1], "gain": best[2], "offset": best[3]}


def pulse_correction(times, measured, launches, signs, pulse, step, ui, window, ridge=FE_RIDGE):
    """A pulse h (sampled every step from launch) corrected so that offset + sum_k s_k h(t - t_k) comes closest
    to measured(t) (least squares, h linear between its samples): only the samples from window[0] UI before h's
    peak to window[1] UI after it move, with a small ridge towards the given pulse, so that a transient of a few
    tens of bits fixes them and the tail beyond stays the AC sweep's. Returns (pulse, rms left, V)."""
    times, measured, pulse = (np.asarray(v, dtype=float) for v in (times, measured, pulse))
    peak = int(np.argmax(pulse))
    low = max(peak - int(round(window[0] * ui / step)), 0)
    high = min(peak + int(round(window[1] * ui / step)), len(pulse) - 1)
    # y(t) = sum_k s_k [h_i (1 - f) + h_(i+1) f], i + f = (t - t_k) / step; columns low..high free, and the offset
    free = np.zeros((len(times), high - low + 2))
    free[:, -1] = 1.0
    left = measured.copy()
    rows = np.arange(len(times))
    for sign, launch in zip(signs, launches):
        position = (times - launch) / step
        index = np.floor(position).astype(int)
        fraction = position - index
        inside = (index >= 0) & (index < len(pulse) - 1)
        row, i, f = rows[inside], index[inside], fraction[inside]
        left[row] -= sign * (pulse[i] * (1 - f) + pulse[i + 1] * f)
        for column, weight in ((i, 1 - f), (i + 1, f)):
            used = (column >= low) & (column <= high)
            free[row[used], column[used] - low] += sign * weight[used]
    # numpy's solver in one BLAS thread: the benches that call this set OPENBLAS_NUM_THREADS=1 before numpy loads
    normal = free.T @ free
    normal += ridge * np.trace(normal) / len(normal) * np.eye(len(normal))
    change = np.linalg.solve(normal, free.T @ left)
    corrected = pulse.copy()
    corrected[low:high + 1] += change[:-1]
    return corrected, float(np.std(left - free @ change))


def data_wave(times, bits, ui, pulse, step):
    """y(t) = sum_k s_k h(t - k ui), s_k = +1 for a one and -1 for a zero, h sampled every step from launch."""
    pulse_time = np.arange(len(pulse)) * step
    y = np.zeros(len(times))
    for k, bit in enumerate(bits):
        y += (1.0 if bit else -1.0) * np.interp(np.asarray(times) - k * ui, pulse_time, pulse, left=0.0, right=0.0)
    return y


def far_end_points(start, ui, bits):
    """The far end's corners: -1 until the first bit, then bit n from start + n ui, ramps of EDGE / 0.8."""
    ramp = EDGE / 0.8
    points, level = [(0.0, -1)], -1
    for n, bit in enumerate(bits):
        new = 1 if bit else -1
        if new != level:
            at = start + n * ui
            points += [(at, level), (at + ramp, new)]
            level = new
    return points


def shifted_pulse(pulse, step, delay, gain):
    """gain x h(t - delay) on h's own grid."""
    index = np.arange(len(pulse))
    return gain * np.interp(index - delay / step, index, pulse, left=0.0, right=0.0)


def phase_after(reference, edges, start, end):
    """Mean delay of the edges in [start, end) after the reference edge before each, in reference periods, in
    [-0.5, 0.5)."""
    chosen = edges[(edges >= start) & (edges < end)]
    shares = []
    for edge in chosen:
        before = reference[reference <= edge]
        after = reference[reference > edge]
        if len(before) == 0 or len(after) == 0:
            continue
        shares.append((edge - before[-1]) / (after[0] - before[-1]))
    if not shares:
        raise SimulationError(f"no clock edge between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    # a mean on the circle: shares near 0 and near 1 are the same phase
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(shares))))
    return float(wrap(angle / (2 * np.pi), 1.0))


def pulse_amplitude(pulse, step, ui):
    """The amplitude of the tone whose power random bits give y = sum s_k h(t - k T): sqrt(2 int h^2 dt / T)."""
    return float(np.sqrt(2 * np.sum(np.asarray(pulse) ** 2) * step / ui))


def lock_point(vco, target=F_TARGET):
    """The band the logic keeps (the one measured at its DAC ends) and the DAC code for the target on it."""
    shaped = [band for band in {b for b, _ in vco} if sum(1 for b, _ in vco if b == band) >= 2]
    if not shaped:
        raise SimulationError("no band measured at two DAC codes")
    band = min(shaped, key=lambda b: abs(vco[b, DAC_MID] - target) if (b, DAC_MID) in vco else np.inf)
    codes = sorted(d for b, d in vco if b == band)
    freqs = [vco[band, d] for d in codes]
    return band, int(np.clip(np.round(np.interp(target, freqs, codes)), 0, DAC_TOP))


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


def measure(blocks, log=print, channel="channel"):
    """Every parameter of the link model at this corner; independent block runs go side by side."""
    ui = UI_NOMINAL
    step = ui / SAMPLES_PER_UI

    def corrected():
        grid, pulses = runs["pulses"].result()
        response = blocks.front_end_response(pulses[0], ui)
        blocks.correction = response
        return grid, {boost: shifted_pulse(pulse, step, response["delay"], response["gain"])
                      for boost, pulse in pulses.items()}, response

    with ThreadPoolExecutor(max_workers=8) as pool:
        runs = {"vco": pool.submit(blocks.vco_table), "pulses": pool.submit(blocks.pulses, ui, channel),
                "poles": pool.submit(blocks.mixer_poles), "rest": pool.submit(blocks.mixer_rest),
                "vref": pool.submit(blocks.vref_table),
                "aperture": pool.submit(blocks.aperture, ui)}
        runs["comparator"] = pool.submit(lambda: blocks.comparator(runs["vref"].result()[1]))
        runs["corrected"] = pool.submit(corrected)
        runs["phases"] = pool.submit(lambda: blocks.clock_phases(*lock_point(runs["vco"].result()),
                                                                 runs["pulses"].result()[1], ui,
                                                                 runs["poles"].result(), runs["rest"].result()[1]))
        done = {name: run.result() for name, run in runs.items()}
    vco, (grid, pulses, response), poles = done["vco"], done["corrected"], done["poles"]
    (vref, common), (offset, trim, clock_q) = done["vref"], done["comparator"]
    aperture, phases = done["aperture"], done["phases"]
    # the mixer ran on the AC pulses: its amplitudes take the front end's gain at the specified swing
    mixer = {"tones": [(amplitude * response["gain"], gain, delay) for amplitude, gain, delay in phases["tones"]],
             "offset": done["rest"][0]}
    log("blocks: VCO " + ", ".join(f"band {b} dac {d}: {f / 1e9:.4f} GHz" for (b, d), f in sorted(vco.items())))
    log(f"blocks: front end on PRBS7 at the specified swing against its AC pulse: {response['delay'] * 1e12:+.2f} ps, "
        f"gain {response['gain']:.4f}, offset {response['offset'] * 1e3:+.2f} mV (boost 0)")
    band, dac = lock_point(vco)
    log(f"blocks: clock phases at band {band} dac {dac}, LO period {phases['period'] * 1e12:.2f} ps")
    log(f"blocks: baseband offset at rest a {mixer['offset'][0] * 1e3:+.3f} mV, "
        f"b {mixer['offset'][1] * 1e3:+.3f} mV; the "
        f"clock-phase fit's residual mean on data (not used) a {phases['offset'][0] * 1e3:+.2f}, "
        f"b {phases['offset'][1] * 1e3:+.2f} mV")
    for amplitude, gain, delay in mixer["tones"]:
        log(f"blocks: mixer on data of tone amplitude {amplitude * 1e3:.1f} mV: gain {gain:.3f}, "
            f"delay {delay * 1e12:.2f} ps")
    for name, cpu in sorted(blocks.cpu.items()):
        log(f"blocks: {name} {cpu:.1f} CPU s")
    # d and s see the combiner's (a - b) / 2 and (a + b) / 2: offset and trim step both double on a - b and
    # a + b, so the model, which takes one trim step, gets the offset at the comparator's input and finds the
    # same trim codes
    return {
        "corner": blocks.corner, "ui": ui, "pulse_step": step, "pulses": pulses,
        "mixer_tones": mixer["tones"], "mixer_poles": poles, "mixer_offset": mixer["offset"],
        "lo_q_phase": phases["lo_q"], "lo_period": phases["period"], "vref": vref, "trim_step": trim,
        "cmp_offset": [offset] * 6, "cmp_clk_to_q": clock_q, "vco": vco, "pi_phase": phases["pi"],
        "aperture": (aperture["rise"], aperture["fall"]), "sampler_offset": 0.0,
        # for the lane's lock-phase relation: the conversion delay at the boost-0 CTLE output
        "mixer_delay": mixer_delay_at(mixer["tones"], pulse_amplitude(pulses[0], step, ui))}


def mixer_delay_at(tones, amplitude):
    """The conversion delay at an RF amplitude, linear between the tones and held beyond them (as the model)."""
    amplitudes, _, delays = zip(*sorted(tones))
    return float(np.interp(amplitude, amplitudes, delays))


def write_params(params, path, note):
    """The link model's parameter file: one key a line, SI units (clock phases in LO periods)."""
    lines = [f"# {note}", f"corner {params['corner']}", f"ui {params['ui']:.6e}",
             f"pulse_step {params['pulse_step']:.6e}"]
    for boost, pulse in sorted(params["pulses"].items()):
        lines.append(f"pulse_b{boost} " + " ".join(f"{v:.6e}" for v in pulse))
    lines.append("# RF tone amplitude V, gain, conversion delay s")
    lines += [f"mixer_tone {a:.6e} {g:.6g} {d:.6e}" for a, g, d in sorted(params["mixer_tones"])]
    lines += ["mixer_poles " + " ".join(f"{p:.6e}" for p in params["mixer_poles"]),
              "mixer_offset " + " ".join(f"{v:.6e}" for v in params["mixer_offset"]),
              f"# clock phases in LO periods, measured at an LO period of {params['lo_period'] * 1e12:.3f} ps",
              f"lo_q_phase {params['lo_q_phase']:.6f}",
              "vref " + " ".join(f"{v:.6e}" for v in params["vref"]),
              f"trim_step {params['trim_step']:.6e}",
              "cmp_offset " + " ".join(f"{v:.6e}" for v in params["cmp_offset"]),
              f"cmp_clk_to_q {params['cmp_clk_to_q']:.6e}"]
    lines += [f"vco {band} {dac} {f:.9e}" for (band, dac), f in sorted(params["vco"].items())]
    lines += [f"pi_phase {code} {turns:.6f}" for code, turns in sorted(params["pi_phase"].items())]
    lines += ["aperture " + " ".join(f"{v:.6e}" for v in params["aperture"]),
              f"sampler_offset {params['sampler_offset']:.6e}",
              f"demux_latency {DEMUX_LATENCY}"]
    Path(path).write_text("\n".join(lines) + "\n")
