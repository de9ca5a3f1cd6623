"""Differential channel: coupled RLGC ladders and the lines they approximate.

Running this file writes channel/channel.sp (14 dB at 5 GHz) and
channel/channel_18db.sp (the same line with 18 dB, its conductor loss raised);
with --plot it also draws the first ladder's SDD21 (from ngspice) over the
analytic line's.
"""

import argparse
import functools
import math
import os
import shutil
import subprocess
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "channel.sp")


def netlist_path(name):
    return os.path.join(HERE, name + ".sp")

# LINE
C0 = 299792458.0
EPS_EFF = 4.0                      # FR4 stripline, at 5 GHz
DELAY = 1.0e-9                     # end to end, external inductance only
TAU = math.sqrt(EPS_EFF) / C0      # s/m
LENGTH = DELAY / TAU               # m, about 150 mm
Z_ODD = 50.0                       # 100 ohm differential
Z_EVEN = 60.0                      # loosely coupled pair
TAN_DELTA = 0.025                  # at 5 GHz
R_DC = 20.0                        # ohm/m per line, 50 um x 18 um copper
F_LOSS = 5.0e9
LOSS_DB = -14.0                    # SDD21 at F_LOSS, sets the skin coefficient

# every ladder: subcircuit (and file) name and its SDD21 at F_LOSS; the same line
# otherwise, the loss set by the skin coefficient alone
LADDERS = {"channel": LOSS_DB, "channel_18db": -18.0}

# Djordjevic-Sarkar dielectric: Debye poles spread evenly in log f
F_DIEL_LOW = 10.0e6
F_DIEL_HIGH = 200.0e9

# LADDER
SECTIONS = 336                     # 3 ps a section: excess phase 14 deg at 15 GHz
LUMP = 7                           # sections per loss lump: 21 ps apart, Bragg at 24 GHz
F_MAX = 15.0e9                     # the ladder follows the line up to here
SKIN_POLES = 8                     # R||L blocks, 1 MHz to 300 GHz
SKIN_POLE_LOW = 1.0e6
SKIN_POLE_HIGH = 300.0e9
SKIN_PASSES = 3
DIEL_POLES_PER_DECADE = 1.5

Z_REF = 100.0                      # differential port impedance

# TOLERANCES
# The ladder against the analytic line, 50 MHz to F_MAX; a factor of 2 in
# length, loss or impedance, or a swapped pair, is far outside them.
TOL_DB = 0.3
TOL_DEG = 20.0
TOL_LOSS_DB = 0.3                  # around LOSS_DB at F_LOSS
TOL_PULSE = 0.02                   # of the pulse peak, at every time point
TOL_PEAK_TIME = 2.0e-12


# ANALYTIC LINE
def _dielectric_shape(omega):
    w1 = 2 * math.pi * F_DIEL_LOW
    w2 = 2 * math.pi * F_DIEL_HIGH
    return np.log((w2 + 1j * omega) / (w1 + 1j * omega)) / math.log(w2 / w1)


def _capacitance_split():
    """Odd-mode C per metre: frequency-independent part and Debye part."""
    c_ref = TAU / Z_ODD
    shape = _dielectric_shape(2 * math.pi * F_LOSS)
    c_debye = TAN_DELTA * c_ref / -shape.imag
    c_inf = c_ref - c_debye * shape.real
    return c_inf, c_debye


def _odd_series(omega, skin):
    return R_DC + skin * np.sqrt(1j * omega) + 1j * omega * Z_ODD * TAU


def _odd_shunt(omega):
    c_inf, c_debye = _capacitance_split()
    return 1j * omega * (c_inf + c_debye * _dielectric_shape(omega))


def _abcd(freqs, skin):
    omega = 2 * math.pi * np.maximum(np.asarray(freqs, dtype=float), 1.0)
    z = _odd_series(omega, skin)
    y = _odd_shunt(omega)
    gamma_l = np.sqrt(z * y) * LENGTH
    zc = np.sqrt(z / y)
    # differential: V = 2 V_odd, I = I_odd
    a = np.cosh(gamma_l)
    b = 2 * zc * np.sinh(gamma_l)
    c = np.sinh(gamma_l) / zc / 2
    return a, b, c, a


def _s21(a, b, c, d):
    return 2 / (a + b / Z_REF + c * Z_REF + d)


@functools.lru_cache(maxsize=None)
def skin_for(loss_db):
    """Skin coefficient (ohm/m per sqrt(rad/s)) that gives loss_db at F_LOSS."""
    low, high = 0.0, 1.0
    for _ in range(80):
        mid = (low + high) / 2
        loss = 20 * np.log10(abs(_s21(*_abcd([F_LOSS], mid))[0]))
        if loss > loss_db:
            low = mid
        else:
            high = mid
    return (low + high) / 2


SKIN = skin_for(LOSS_DB)           # ohm/m per sqrt(rad/s)


def rlgc(freqs, loss_db=LOSS_DB):
    """Odd-mode (per line) R, L, G, C per metre; R includes the skin term."""
    omega = 2 * math.pi * np.asarray(freqs, dtype=float)
    z = _odd_series(omega, skin_for(loss_db))
    y = _odd_shunt(omega)
    with np.errstate(divide="ignore", invalid="ignore"):
        l_total = np.where(omega > 0, z.imag / omega, np.nan)
        c_total = np.where(omega > 0, y.imag / omega, np.nan)
    return z.real, l_total, y.real, c_total


def abcd(freqs, loss_db=LOSS_DB):
    """Differential ABCD matrix of the analytic line."""
    return _abcd(freqs, skin_for(loss_db))


def sdd21(freqs, loss_db=LOSS_DB):
    """Mixed-mode SDD21 of the analytic line, 100 ohm differential ports."""
    return _s21(*abcd(freqs, loss_db))


# PULSE
def pulse_spectrum(freqs, ui=100e-12, edge=30e-12, amplitude=1.0, start=0.0):
    """Spectrum of a trapezoid: 50 % width ui, linear 0-100 % edges."""
    f = np.asarray(freqs, dtype=float)
    centre = start + (ui + edge) / 2
    return amplitude * ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * math.pi * f * centre)


def pulse_wave(t, ui=100e-12, edge=30e-12, amplitude=1.0, start=0.0):
    """The same trapezoid in time."""
    points_t = [start, start + edge, start + ui, start + ui + edge]
    return np.interp(np.asarray(t, dtype=float), points_t, [0.0, amplitude, amplitude, 0.0])


def pulse_response(t, ui=100e-12, edge=30e-12, amplitude=1.0, start=0.0,
                   transfer=None, step=0.25e-12, window=32e-9):
    """Far-end differential voltage for one pulse, by IFFT of S21 x pulse.

    amplitude is the differential voltage the source launches into a matched
    100 ohm load (half its open-circuit swing); the far end is matched too.
    transfer: S21 as a function of frequency; the analytic line by default.
    """
    transfer = sdd21 if transfer is None else transfer
    count = int(round(window / step))
    freqs = np.fft.rfftfreq(count, step)
    spectrum = transfer(freqs) * pulse_spectrum(freqs, ui, edge, amplitude, start)
    wave = np.fft.irfft(spectrum, count) / step
    grid = np.arange(count) * step
    return np.interp(np.asarray(t, dtype=float), grid, wave)


# LADDER DESIGN
def _debye_branches():
    """Debye poles (rad/s) and capacitances (F/m, odd mode) that sample the
    Djordjevic-Sarkar integral at the middle of equal log steps."""
    _, c_debye = _capacitance_split()
    count = int(round(math.log10(F_DIEL_HIGH / F_DIEL_LOW) * DIEL_POLES_PER_DECADE))
    edges = np.linspace(math.log(2 * math.pi * F_DIEL_LOW), math.log(2 * math.pi * F_DIEL_HIGH), count + 1)
    poles = np.exp((edges[1:] + edges[:-1]) / 2)
    caps = np.full(count, c_debye * (edges[1] - edges[0]) / math.log(F_DIEL_HIGH / F_DIEL_LOW))
    return poles, caps


def _ladder_s21(freqs, skin_r, skin_poles):
    """SDD21 of the netlist's ladder from an odd-mode (half-circuit) cascade."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    dx = LENGTH / SECTIONS
    c_inf, _ = _capacitance_split()
    debye_poles, debye_c = _debye_branches()
    z_l = s * Z_ODD * TAU * dx
    y_c = s * c_inf * dx
    z_loss = R_DC * dx * LUMP + sum(r * dx * LUMP * s / (s + w) for r, w in zip(skin_r, skin_poles))
    y_loss = sum(c * dx * LUMP * s / (1 + s / w) for c, w in zip(debye_c, debye_poles))
    one = np.ones_like(s)
    a, b, c, d = one, z_l / 2, 0 * one, one

    def series(z):
        nonlocal a, b, c, d
        a, b, c, d = a, a * z + b, c, c * z + d

    def shunt(y):
        nonlocal a, b, c, d
        a, b, c, d = a + b * y, b, c + d * y, d

    for j in range(1, SECTIONS + 1):
        lumped = _has_lump(j)
        shunt(y_c + y_loss if lumped else y_c)
        if lumped:
            series(z_loss)
        series(z_l if j < SECTIONS else z_l / 2)
    # odd mode with 50 ohm ports is the differential pair with 100 ohm ports
    zo = Z_REF / 2
    return 2 / (a + b / zo + c * zo + d)


def _has_lump(section):
    return section % LUMP == LUMP // 2 + 1 or LUMP == 1


@functools.lru_cache(maxsize=None)
def _skin_blocks(loss_db=LOSS_DB):
    """R||L blocks (ohm/m, rad/s) whose series sum follows the skin law of the line with loss_db.

    Each pass refits them to the skin law less the loss the whole ladder
    shows over the line (a discrete ladder loses slightly more than the line
    as f approaches its section and lump rates).
    """
    poles = 2 * math.pi * np.logspace(math.log10(SKIN_POLE_LOW), math.log10(SKIN_POLE_HIGH), SKIN_POLES)
    skin = skin_for(loss_db)
    omega = 2 * math.pi * np.logspace(5, math.log10(1.3 * F_MAX), 300)
    law = skin * np.sqrt(1j * omega)
    basis = 1j * omega[:, None] / (1j * omega[:, None] + poles[None, :])
    weight = 1 / np.abs(R_DC + law)
    check = np.linspace(10e6, 1.3 * F_MAX, 200)
    excess = np.zeros_like(check)
    line = sdd21(check, loss_db)
    for _ in range(SKIN_PASSES + 1):
        target = law * (1 - np.interp(omega, 2 * math.pi * check, excess))
        lhs = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
        rhs = np.concatenate([(target * weight).real, (target * weight).imag])
        resistances = np.linalg.lstsq(lhs, rhs, rcond=None)[0]
        ladder = _ladder_s21(check, resistances, poles)
        extra_r = 2 * Z_ODD * -np.log(np.abs(ladder / line)) / LENGTH
        excess = excess + extra_r / (skin * np.sqrt(2 * math.pi * check / 2))
    if np.any(resistances <= 0):
        raise ValueError("skin fit gave a non-positive resistance")
    return resistances, poles


def ladder_sdd21(freqs, loss_db=LOSS_DB):
    """SDD21 of the generated ladder by an odd-mode cascade (no ngspice)."""
    return _ladder_s21(freqs, *_skin_blocks(loss_db))


# NETLIST
def _fmt(value):
    return "%.6g" % value


def netlist_text(name="channel"):
    """The ladder of LADDERS[name] as subcircuit name."""
    loss_db = LADDERS[name]
    if SECTIONS % LUMP:
        raise ValueError("SECTIONS must be a multiple of LUMP")
    dx = LENGTH / SECTIONS
    lump = dx * LUMP
    l_self = (Z_EVEN + Z_ODD) * TAU / 2
    coupling = (Z_EVEN - Z_ODD) / (Z_EVEN + Z_ODD)
    c_inf, c_debye = _capacitance_split()
    c_odd = c_inf + c_debye * _dielectric_shape(2 * math.pi * F_LOSS).real
    c_ground = TAU / Z_EVEN
    c_mutual = (TAU / Z_ODD - TAU / Z_EVEN) / 2
    inf_share = c_inf / c_odd
    skin_r, skin_poles = _skin_blocks(loss_db)
    debye_poles, debye_c = _debye_branches()
    debye_share = debye_c / c_odd

    r_1g, _, _, _ = rlgc([1e9], loss_db)
    r_5g, _, _, _ = rlgc([5e9], loss_db)
    out = [
        "* channel: coupled differential RLGC ladder, FR4-like stripline",
        "* Generated by channel/gen_channel.py; do not edit by hand.",
        "* length %.1f mm, delay %.3f ns at 5 GHz, Zdiff %.0f ohm, Zcommon %.0f ohm, SDD21(5 GHz) %.1f dB"
        % (LENGTH * 1e3, phase_delay(F_LOSS, loss_db) * 1e9, 2 * Z_ODD, Z_EVEN / 2, loss_db),
        "* per line: L %.4g nH/m, k %.4f, Cg %.4g pF/m, Cm %.4g pF/m at 5 GHz"
        % (l_self * 1e9, coupling, c_ground * 1e12, c_mutual * 1e12),
        "* R %.4g ohm/m + %.4g ohm/m sqrt(j w): %.4g ohm/m at 1 GHz, %.4g at 5 GHz"
        % (R_DC, skin_for(loss_db), r_1g[0], r_5g[0]),
        "* dielectric: eps %.2f, tan delta %.3f at 5 GHz, Djordjevic-Sarkar %g MHz to %g GHz"
        % (EPS_EFF, TAN_DELTA, F_DIEL_LOW / 1e6, F_DIEL_HIGH / 1e9),
        "* %d LC sections of %.3f mm, loss lumped every %d: %d R||L skin blocks, %d Debye branches"
        % (SECTIONS, dx * 1e3, LUMP, SKIN_POLES, len(debye_c)),
        ".subckt %s inp inn outp outn gnd" % name,
    ]

    def series_loss(line, index):
        nodes = ["%s%d" % (line, index)] + ["%s%ds%d" % (line, index, k) for k in range(SKIN_POLES + 1)]
        out.append("r%sdc%d %s %s %s" % (line, index, nodes[0], nodes[1], _fmt(R_DC * lump)))
        for k in range(SKIN_POLES):
            a, b = nodes[k + 1], nodes[k + 2]
            out.append("r%ss%d_%d %s %s %s" % (line, index, k, a, b, _fmt(skin_r[k] * lump)))
            out.append("l%ss%d_%d %s %s %s" % (line, index, k, a, b, _fmt(skin_r[k] * lump / skin_poles[k])))
        return nodes[-1]

    def debye(name, a, b, total):
        for k, pole in enumerate(debye_poles):
            mid = "%s_%d" % (name, k)
            cap = total * debye_share[k] * lump
            out.append("r%s %s %s %s" % (mid, a, mid, _fmt(1 / (pole * cap))))
            out.append("c%s %s %s %s" % (mid, mid, b, _fmt(cap)))

    prev = {"p": "inp", "n": "inn"}
    for j in range(1, SECTIONS + 1):
        out.append("* section %d" % j)
        for line in "pn":
            node = "%s%d" % (line, j)
            value = l_self * dx * (0.5 if j == 1 else 1.0)
            out.append("l%s%d %s %s %s" % (line, j, prev[line], node, _fmt(value)))
            out.append("c%sg%d %s gnd %s" % (line, j, node, _fmt(c_ground * inf_share * dx)))
            prev[line] = node
        out.append("k%d lp%d ln%d %s" % (j, j, j, _fmt(coupling)))
        out.append("cm%d p%d n%d %s" % (j, j, j, _fmt(c_mutual * inf_share * dx)))
        if _has_lump(j):
            debye("dp%d" % j, "p%d" % j, "gnd", c_ground)
            debye("dn%d" % j, "n%d" % j, "gnd", c_ground)
            debye("dm%d" % j, "p%d" % j, "n%d" % j, c_mutual)
            for line in "pn":
                prev[line] = series_loss(line, j)
    for line, port in (("p", "outp"), ("n", "outn")):
        out.append("l%s%d %s %s %s" % (line, SECTIONS + 1, prev[line], port, _fmt(l_self * dx / 2)))
    out.append("k%d lp%d ln%d %s" % (SECTIONS + 1, SECTIONS + 1, SECTIONS + 1, _fmt(coupling)))
    out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def write_netlist(path=NETLIST, name="channel"):
    with open(path, "w") as handle:
        handle.write(netlist_text(name))


# NGSPICE
def run_deck(deck, workdir, timeout=300):
    """Runs one ngspice deck in batch mode; any error fails."""
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("ngspice is not installed")
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run([program, "-b", path], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    bad = [line for line in log.splitlines() if "error" in line.lower() or "checkvalid" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError("ngspice failed (%d): %s" % (result.returncode, "; ".join(bad[:5]) or log[-500:]))
    return log


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file: `columns` numbers a row, the first rising."""
    if not os.path.isfile(path):
        raise ValueError("no simulation output at %s" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError("line %d of %s has %d fields, not %d" % (number, path, len(fields), columns))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError("line %d of %s is not numeric" % (number, path)) from None
    data = np.array(rows)
    if len(data) < 2:
        raise ValueError("%s holds %d rows" % (path, len(data)))
    if not np.all(np.isfinite(data)):
        raise ValueError("%s holds a non-finite value" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError("the first column of %s does not rise" % path)
    return data


_PORTS = """vsp sp 0 {source_p}
vsn sn 0 {source_n}
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 {subckt}
rlp outp 0 50
rln outn 0 50
"""


def simulate_sdd21(netlist=NETLIST, f_step=50e6, f_stop=F_MAX, subckt="channel"):
    """The ladder's SDD21 from an ngspice AC run, 50 ohm per side each end."""
    points = int(round(f_stop / f_step))
    with tempfile.TemporaryDirectory() as workdir:
        out = os.path.join(workdir, "sdd21.txt")
        deck = "channel sdd21\n.include %s\n" % os.path.abspath(netlist)
        deck += _PORTS.format(source_p="dc 0 ac 0.5", source_n="dc 0 ac 0.5 180", subckt=subckt)
        deck += ".control\nset num_threads=1\nac lin %d %g %g\n" % (points, f_step, points * f_step)
        deck += "let sdd21 = 2*(v(outp)-v(outn))\nwrdata %s sdd21\n.endc\n.end\n" % out
        run_deck(deck, workdir)
        data = read_wrdata(out, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def simulate_pulse(netlist=NETLIST, ui=100e-12, edge=30e-12, amplitude=1.0, start=100e-12,
                   stop=3.5e-9, step=1e-12, subckt="channel"):
    """The ladder's far-end differential pulse from an ngspice transient run."""
    times = [0.0, start, start + edge, start + ui, start + ui + edge]
    levels = [0.0, 0.0, amplitude, amplitude, 0.0]

    def pwl(sign):
        return "pwl(" + " ".join("%g %g" % (t, sign * v) for t, v in zip(times, levels)) + ")"

    with tempfile.TemporaryDirectory() as workdir:
        out = os.path.join(workdir, "pulse.txt")
        deck = "channel pulse\n.include %s\n" % os.path.abspath(netlist)
        deck += _PORTS.format(source_p=pwl(1), source_n=pwl(-1), subckt=subckt)
        deck += ".control\nset num_threads=1\ntran %g %g 0 %g\n" % (step, stop, step)
        deck += "let vout = v(outp)-v(outn)\nwrdata %s vout\n.endc\n.end\n" % out
        run_deck(deck, workdir)
        data = read_wrdata(out, 2)
    return data[:, 0], data[:, 1]


# MEASUREMENT
def compare_sdd21(freqs, measured, reference):
    """Worst magnitude (dB) and phase (deg) differences and where they are."""
    ratio = np.asarray(measured) / np.asarray(reference)
    db = 20 * np.log10(np.abs(ratio))
    deg = np.degrees(np.angle(ratio))
    worst_db = int(np.argmax(np.abs(db)))
    worst_deg = int(np.argmax(np.abs(deg)))
    return {"db": float(db[worst_db]), "db_at": float(freqs[worst_db]),
            "deg": float(deg[worst_deg]), "deg_at": float(freqs[worst_deg])}


def compare_pulse(times, measured, reference):
    """Worst difference as a share of the reference peak, and the peak's shift."""
    measured = np.asarray(measured)
    reference = np.asarray(reference)
    peak = float(np.max(np.abs(reference)))
    if peak <= 0:
        raise ValueError("reference pulse is empty")
    error = (measured - reference) / peak
    worst = int(np.argmax(np.abs(error)))
    shift = times[int(np.argmax(measured))] - times[int(np.argmax(reference))]
    return {"error": float(error[worst]), "error_at": float(times[worst]), "peak_shift": float(shift)}


def check_sdd21(freqs, measured, loss_db=LOSS_DB):
    """Failures of a measured SDD21 against the analytic line with loss_db at F_LOSS (empty: pass)."""
    failures = []
    freqs = np.asarray(freqs, dtype=float)
    found = compare_sdd21(freqs, measured, sdd21(freqs, loss_db))
    if abs(found["db"]) > TOL_DB:
        failures.append("magnitude off by %.3f dB at %.3g Hz" % (found["db"], found["db_at"]))
    if abs(found["deg"]) > TOL_DEG:
        failures.append("phase off by %.2f deg at %.3g Hz" % (found["deg"], found["deg_at"]))
    near = np.abs(freqs - F_LOSS) <= 1.0
    if not np.any(near):
        failures.append("no point at %.3g Hz" % F_LOSS)
    else:
        loss = 20 * np.log10(np.abs(np.asarray(measured)[near][0]))
        if abs(loss - loss_db) > TOL_LOSS_DB:
            failures.append("SDD21 at %.3g Hz is %.3f dB" % (F_LOSS, loss))
    return failures


def check_pulse(times, measured, reference):
    """Failures of a measured pulse response against a reference (empty: pass)."""
    failures = []
    found = compare_pulse(times, measured, reference)
    if abs(found["error"]) > TOL_PULSE:
        failures.append("pulse off by %.4f of its peak at %.4g s" % (found["error"], found["error_at"]))
    if abs(found["peak_shift"]) > TOL_PEAK_TIME:
        failures.append("pulse peak moved %.3g s" % found["peak_shift"])
    return failures


def phase_delay(freq, loss_db=LOSS_DB):
    """Phase delay of the analytic line at one frequency (s)."""
    grid = np.linspace(0.0, freq, 2001)[1:]
    phase = np.unwrap(np.angle(sdd21(grid, loss_db)))
    return -phase[-1] / (2 * math.pi * freq)


# PLOT
def plot(path, netlist=NETLIST):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs, ladder = simulate_sdd21(netlist)
    dense = np.linspace(10e6, F_MAX, 600)
    loss = 20 * np.log10(np.abs(ladder[np.argmin(np.abs(freqs - F_LOSS))]))
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(dense / 1e9, 20 * np.log10(np.abs(sdd21(dense))), color="black", lw=2.5, label="analytic RLGC line")
    axes.plot(freqs / 1e9, 20 * np.log10(np.abs(ladder)), color="tab:orange", lw=1.2, ls="--",
              label="ladder, ngspice AC")
    axes.axvline(F_LOSS / 1e9, color="grey", lw=0.8)
    axes.plot([F_LOSS / 1e9], [loss], "o", color="tab:red")
    axes.annotate("%.2f dB at %g GHz" % (loss, F_LOSS / 1e9), (F_LOSS / 1e9, loss), xytext=(10, 10),
                  textcoords="offset points")
    axes.set_xlim(0, F_MAX / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB), 100 ohm differential ports")
    axes.set_title("Channel: %.0f mm FR4-like pair, delay %.2f ns" % (LENGTH * 1e3, phase_delay(F_LOSS) * 1e9))
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="also draw the first ladder's SDD21 to this PNG")
    args = parser.parse_args()
    for name in LADDERS:
        write_netlist(netlist_path(name), name)
    if args.plot:
        plot(args.plot, NETLIST)


if __name__ == "__main__":
    main()
