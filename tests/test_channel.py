"""Channel ladder against the analytic line, and its measurement code.

Runs under pytest or as `python3 tests/test_channel.py` (exits non-zero on a
failure).
"""

import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from channel import gen_channel as channel  # noqa: E402

UI = 100e-12
EDGE = 30e-12
START = 100e-12
_CACHE = {}


def _ac(name):
    if name not in _CACHE:
        _CACHE[name] = channel.simulate_sdd21(channel.netlist_path(name), subckt=name)
    return _CACHE[name]


def _expect_value_error(call):
    try:
        call()
    except ValueError:
        return
    raise AssertionError("no ValueError")


# GENERATED NETLISTS
# each check runs on every ladder of the generator (the 14 dB channel and the 18 dB one)
def _netlist_is_current(name):
    with open(channel.netlist_path(name)) as handle:
        assert handle.read() == channel.netlist_text(name), "%s.sp differs from its generator" % name


def _netlist_holds_plain_rlck_only(name):
    with open(channel.netlist_path(name)) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    assert lines[0] == [".subckt", name, "inp", "inn", "outp", "outn", "gnd"]
    assert lines[-1] == [".ends", name]
    kinds = {fields[0][0] for fields in lines[1:-1]}
    assert kinds <= set("rlck"), kinds
    for fields in lines[1:-1]:
        assert float(fields[-1]) > 0, fields
    assert not any("0" in fields[1:3] for fields in lines[1:-1] if fields[0][0] != "k")


# ANALYTIC LINE
def test_analytic_line_meets_its_targets():
    loss = 20 * math.log10(abs(channel.sdd21([channel.F_LOSS])[0]))
    assert abs(loss - channel.LOSS_DB) < 0.01, loss
    assert 0.95e-9 < channel.phase_delay(channel.F_LOSS) < 1.1e-9
    r, l, g, c = channel.rlgc([1e9, 4e9])
    assert r[1] / r[0] > 1.7 and r[1] / r[0] < 2.1          # about sqrt(f)
    assert g[1] / g[0] > 3.6 and g[1] / g[0] < 4.4          # about f
    assert abs(math.sqrt(l[1] / c[1]) - channel.Z_ODD) < 5
    dc = abs(channel.sdd21([0.0])[0])
    assert abs(dc - 100 / (100 + channel.R_DC * channel.LENGTH)) < 1e-4   # 2 x R l against 200 ohm


def test_lossier_line_differs_in_its_conductor_loss_only():
    assert set(channel.LADDERS) == {"channel", "channel_18db"}
    loss = 20 * math.log10(abs(channel.sdd21([channel.F_LOSS], -18.0)[0]))
    assert abs(loss + 18.0) < 0.01, loss
    # skin loss in dB grows with the coefficient: 18 dB needs more than 14 dB's, less than twice it
    assert 1.2 < channel.skin_for(-18.0) / channel.SKIN < 2.0
    r14, l14, g14, c14 = channel.rlgc([1e9, 4e9])
    r18, l18, g18, c18 = channel.rlgc([1e9, 4e9], -18.0)
    assert np.all(r18 > r14) and np.allclose(g18, g14) and np.allclose(c18, c14)
    assert abs(channel.sdd21([0.0], -18.0)[0] - channel.sdd21([0.0])[0]) < 1e-4      # same DC resistance
    assert 0.95e-9 < channel.phase_delay(channel.F_LOSS, -18.0) < 1.1e-9


# LADDER IN NGSPICE
def _ladder_follows_line_to_15ghz(name):
    freqs, measured = _ac(name)
    assert freqs[0] <= 50e6 and freqs[-1] >= channel.F_MAX * 0.999
    assert channel.check_sdd21(freqs, measured, channel.LADDERS[name]) == []
    found = channel.compare_sdd21(freqs, measured, channel.sdd21(freqs, channel.LADDERS[name]))
    print("%s sdd21 worst: %.3f dB at %.3g Hz, %.2f deg at %.3g Hz"
          % (name, found["db"], found["db_at"], found["deg"], found["deg_at"]))


def _ladder_loss_at_5ghz(name):
    freqs, measured = _ac(name)
    at = int(np.argmin(np.abs(freqs - channel.F_LOSS)))
    assert abs(freqs[at] - channel.F_LOSS) < 1.0
    loss = 20 * math.log10(abs(measured[at]))
    print("%s sdd21_5ghz = %.3f" % (name, loss))
    assert abs(loss - channel.LADDERS[name]) <= channel.TOL_LOSS_DB


def _ladder_matches_numpy_cascade(name):
    freqs, measured = _ac(name)
    found = channel.compare_sdd21(freqs, measured, channel.ladder_sdd21(freqs, channel.LADDERS[name]))
    assert abs(found["db"]) < 0.01 and abs(found["deg"]) < 0.1, found


def _ladder_pulse_matches_fft_of_line(name):
    loss_db = channel.LADDERS[name]
    times, measured = channel.simulate_pulse(channel.netlist_path(name), ui=UI, edge=EDGE, amplitude=1.0,
                                             start=START, subckt=name)
    reference = channel.pulse_response(times, ui=UI, edge=EDGE, amplitude=1.0, start=START,
                                       transfer=lambda f: channel.sdd21(f, loss_db))
    found = channel.compare_pulse(times, measured, reference)
    print("%s pulse worst: %.4f of peak at %.4g s, peak shift %.3g s"
          % (name, found["error"], found["error_at"], found["peak_shift"]))
    assert channel.check_pulse(times, measured, reference) == []
    return measured.max()


def test_ladder_pulses_match_fft_of_their_lines():
    # a 1 V, 100 ps pulse: about 0.4 V through 14 dB, and lower through 18 dB
    peaks = {name: _ladder_pulse_matches_fft_of_line(name) for name in channel.LADDERS}
    assert 0.3 < peaks["channel"] < 0.5
    assert 0.2 < peaks["channel_18db"] < 0.9 * peaks["channel"]


def _per_ladder(check):
    for name in channel.LADDERS:
        def test(check=check, name=name):
            return check(name)
        test.__name__ = "test" + check.__name__ + "_" + name
        globals()[test.__name__] = test


for _check in (_netlist_is_current, _netlist_holds_plain_rlck_only, _ladder_follows_line_to_15ghz,
               _ladder_loss_at_5ghz, _ladder_matches_numpy_cascade):
    _per_ladder(_check)


# MEASUREMENT CODE: KNOWN ANSWERS
def test_compare_sdd21_known_answer():
    freqs = np.linspace(1e9, 15e9, 15)
    reference = np.exp(-2j * math.pi * freqs * 1e-9)
    measured = 0.5 * reference * np.exp(-2j * math.pi * freqs * 1e-12)
    found = channel.compare_sdd21(freqs, measured, reference)
    assert abs(found["db"] - 20 * math.log10(0.5)) < 1e-9
    assert abs(found["deg"] + 360 * 15e9 * 1e-12) < 1e-6 and found["deg_at"] == 15e9


def test_compare_sdd21_picks_worst_either_order():
    freqs = np.array([1e9, 2e9, 3e9])
    reference = np.ones(3, dtype=complex)
    first = np.array([0.5, 0.9, 1.0]) * np.exp(1j * np.radians([30, 5, 0]))
    last = first[::-1]
    assert channel.compare_sdd21(freqs, first, reference)["db_at"] == 1e9
    assert channel.compare_sdd21(freqs, last, reference)["db_at"] == 3e9
    assert channel.compare_sdd21(freqs, first, reference)["deg_at"] == 1e9
    assert channel.compare_sdd21(freqs, last, reference)["deg_at"] == 3e9


def test_check_sdd21_catches_factor_two_and_swapped_pair():
    freqs = np.arange(1, 301) * 50e6
    line = channel.sdd21(freqs)
    assert channel.check_sdd21(freqs, line) == []
    assert channel.check_sdd21(freqs, -line) != []                  # outp and outn swapped
    assert channel.check_sdd21(freqs, 2 * line) != []               # factor of 2
    assert channel.check_sdd21(freqs, line ** 2) != []              # twice the length
    assert channel.check_sdd21(freqs[freqs != channel.F_LOSS], line[freqs != channel.F_LOSS]) != []


def test_pulse_spectrum_known_answer():
    times = np.arange(0, 2e-9, 0.25e-12)
    flat = channel.pulse_response(times, ui=UI, edge=EDGE, amplitude=0.4, start=START,
                                  transfer=lambda f: np.ones(len(f)))
    expected = channel.pulse_wave(times, ui=UI, edge=EDGE, amplitude=0.4, start=START)
    assert np.max(np.abs(flat - expected)) < 0.004
    above = times[flat > 0.2]
    assert abs((above[-1] - above[0]) - UI) < 1e-12


def test_pulse_response_known_delay():
    times = np.arange(0, 2e-9, 0.25e-12)
    delayed = channel.pulse_response(times, transfer=lambda f: np.exp(-2j * math.pi * f * 300e-12),
                                     start=START)
    expected = channel.pulse_wave(times, start=START + 300e-12)
    assert np.max(np.abs(delayed - expected)) < 0.01


def test_check_pulse_catches_shift_scale_and_sign():
    times = np.arange(0, 1e-9, 1e-12)
    reference = np.exp(-((times - 500e-12) / 60e-12) ** 2)
    assert channel.check_pulse(times, reference, reference) == []
    assert channel.check_pulse(times, 2 * reference, reference) != []
    assert channel.check_pulse(times, -reference, reference) != []
    late = np.exp(-((times - 505e-12) / 60e-12) ** 2)
    assert channel.check_pulse(times, late, reference) != []
    found = channel.compare_pulse(times, late, reference)
    assert abs(found["peak_shift"] - 5e-12) < 1e-15


def test_compare_pulse_picks_worst_either_order():
    times = np.arange(5) * 1e-12
    reference = np.ones(5)
    measured = np.array([0.9, 1.0, 1.0, 1.0, 0.95])
    assert channel.compare_pulse(times, measured, reference)["error_at"] == 0.0
    assert channel.compare_pulse(times, measured[::-1], reference)["error_at"] == 4e-12


# MEASUREMENT CODE: MISSING OR GARBLED OUTPUT
def test_missing_output_fails():
    with tempfile.TemporaryDirectory() as workdir:
        _expect_value_error(lambda: channel.read_wrdata(os.path.join(workdir, "none.txt"), 3))


def test_garbled_output_fails():
    cases = {
        "empty": "",
        "one row": "1e9 0.5 0.1\n",
        "text": "1e9 0.5 0.1\n2e9 garbage 0.1\n",
        "short row": "1e9 0.5 0.1\n2e9 0.5\n",
        "nan": "1e9 0.5 0.1\n2e9 nan 0.1\n",
        "scale falls": "2e9 0.5 0.1\n1e9 0.5 0.1\n",
    }
    with tempfile.TemporaryDirectory() as workdir:
        path = os.path.join(workdir, "out.txt")
        with open(path, "w") as handle:
            handle.write("1e9 0.5 0.1\n2e9 0.4 0.2\n")
        assert channel.read_wrdata(path, 3).shape == (2, 3)
        for name, text in cases.items():
            with open(path, "w") as handle:
                handle.write(text)
            try:
                channel.read_wrdata(path, 3)
            except ValueError:
                continue
            raise AssertionError("garbled output accepted: %s" % name)


def test_failing_simulation_fails():
    with tempfile.TemporaryDirectory() as workdir:
        try:
            channel.run_deck("broken deck\nxbad a b nosuchmodel\n.end\n", workdir)
        except RuntimeError:
            return
    raise AssertionError("a failing ngspice run was accepted")


def main():
    tests = [(name, value) for name, value in sorted(globals().items())
             if name.startswith("test_") and callable(value)]
    failed = 0
    for name, test in tests:
        try:
            test()
        except Exception as error:  # report every failure, then exit non-zero
            failed += 1
            print("FAIL %s: %s: %s" % (name, type(error).__name__, error))
        else:
            print("ok   %s" % name)
    print("%d passed, %d failed" % (len(tests) - failed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
