"""The lane's own measurements, on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lanecalc import (align, baseband_rms, bulk_delay, ck_drift, conversion_delay, edge_time, eye_centre, eye_margins, integral,  # noqa: E402
                      inner_eye, launch_times, lock_offset, pd_balance, phase_of, pulse_from_ac, wrap)
from spice import SimulationError, crossings, prbs7, read_raw  # noqa: E402

UI = 100e-12


def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 20001)
    signal = np.sin(2 * np.pi * 5e9 * t - 0.3)
    rising = crossings(t, signal)
    falling = crossings(t, signal, rising=False)
    expected = (0.3 / (2 * np.pi) + np.arange(5)) / 5e9
    assert np.allclose(rising, expected[expected < 1e-9], atol=1e-15)
    assert np.allclose(falling - rising[: len(falling)], 100e-12, atol=1e-15)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))
    assert list(bits[:7]) == [1] * 7


def test_inner_eye_signs_and_orders():
    values = np.array([0.20, -0.15, 0.10, -0.30])
    bits = np.array([1, 0, 1, 0])
    assert inner_eye(values, bits) == pytest.approx(0.10 + 0.15)
    assert inner_eye(values[::-1], bits[::-1]) == pytest.approx(0.25)
    assert inner_eye(-values, 1 - bits) == pytest.approx(0.25)
    assert inner_eye(np.array([0.1, 0.2]), np.array([0, 1])) == pytest.approx(0.1)
    assert inner_eye(np.array([0.3, -0.1, 0.05]), np.array([0, 1, 1])) < 0
    with pytest.raises(ValueError):
        inner_eye(np.array([0.1, 0.2]), np.array([1, 1]))


def test_align_finds_the_start_and_counts_errors():
    sent = prbs7(127)
    received = np.tile(sent, 3)[40:240]
    start, errors, following = align(received, sent)
    assert (start, errors) == (40, 0)
    assert following > 50
    flipped = received.copy()
    flipped[[3, 77]] ^= 1
    start, errors, _ = align(flipped, sent)
    assert (start, errors) == (40, 2)
    with pytest.raises(ValueError):
        align(np.array([], dtype=int), sent)


def test_pd_balance_and_dead_zone():
    a = np.array([0.5, 0.5, 0.01, -0.5])
    b = np.array([0.1, 0.9, 0.01, 0.5])
    balance, kept = pd_balance(a, b, 0.05)
    # sgn(a-b)sgn(a+b): +1, -1, dropped, sign(-1)*sign(0) = 0
    assert kept == 3
    assert balance == pytest.approx((1 - 1 + 0) / 3)
    # a sample is dropped only where both are under VREF
    balance, kept = pd_balance(np.array([0.01]), np.array([0.5]), 0.05)
    assert (kept, balance) == (1, -1.0)
    with pytest.raises(ValueError):
        pd_balance(np.array([0.01]), np.array([0.01]), 0.05)


def test_phase_of_is_mod_pi():
    r = np.linspace(-1, 1, 101)
    assert phase_of(r * np.cos(0.4), r * np.sin(0.4)) == pytest.approx(0.4)
    assert phase_of(r * np.cos(0.4 + np.pi), r * np.sin(0.4 + np.pi)) == pytest.approx(0.4)
    assert phase_of(r * np.cos(2.0), r * np.sin(2.0)) == pytest.approx(2.0)


def test_pulse_of_a_flat_channel_is_the_trapezoid():
    freqs = np.linspace(0, 100e9, 4001)
    t, pulse = pulse_from_ac(freqs, np.ones_like(freqs, dtype=complex), UI, 30e-12)
    step = t[1] - t[0]
    assert np.sum(pulse) * step == pytest.approx(UI, rel=1e-3)
    assert pulse.max() == pytest.approx(1.0, abs=0.02)
    half = t[pulse > 0.5]
    assert half[-1] - half[0] == pytest.approx(UI, abs=2e-12)
    # a pure delay moves it, and halving the response halves it
    t, late = pulse_from_ac(freqs, 0.5 * np.exp(-2j * np.pi * freqs * 200e-12), UI, 30e-12)
    assert t[np.argmax(late)] - t[np.argmax(pulse)] == pytest.approx(200e-12, abs=1e-12)
    assert late.max() == pytest.approx(0.5, abs=0.01)


def two_pole_pulse(t, ui, edge, delay, f1, f2):
    """A trapezoid pulse (1 V, 10-90 % edge) through two real poles after a pure delay, in closed form."""
    w1, w2, rise = 2 * np.pi * f1, 2 * np.pi * f2, edge / 0.8

    def ramp(x):
        # integral of the step response 1 - (w2 exp(-w1 x) - w1 exp(-w2 x)) / (w2 - w1)
        x = np.maximum(x, 0.0)
        return x - (w2 / w1 * (1 - np.exp(-w1 * x)) - w1 / w2 * (1 - np.exp(-w2 * x))) / (w2 - w1)

    x = t - delay
    return (ramp(x) - ramp(x - rise) - ramp(x - ui) + ramp(x - ui - rise)) / rise


def delayed_two_poles(freqs, delay=1.04e-9, f1=2.5e9, f2=7e9):
    return np.exp(-2j * np.pi * freqs * delay) / ((1 + 1j * freqs / f1) * (1 + 1j * freqs / f2))


def test_pulse_of_a_delayed_two_pole_response_on_a_log_sweep():
    """40 points a decade, as the block runs sweep: the 1 ns delay turns the phase 110 degrees between points."""
    freqs = np.logspace(7, np.log10(40e9), int(40 * np.log10(40e9 / 1e7)) + 1)
    t, pulse = pulse_from_ac(freqs, delayed_two_poles(freqs), UI, 30e-12)
    exact = two_pole_pulse(t, UI, 30e-12, 1.04e-9, 2.5e9, 7e9)
    peak = exact.max()
    assert pulse.max() == pytest.approx(peak, rel=0.005)
    assert t[np.argmax(pulse)] == pytest.approx(t[np.argmax(exact)], abs=0.5e-12)
    assert np.max(np.abs(pulse - exact)) < 0.005 * peak
    # nothing ahead of the delay
    assert np.max(np.abs(pulse[t < 0.9e-9])) < 0.002 * peak


def test_pulse_tells_twice_the_gain_and_a_later_delay():
    freqs = np.logspace(7, np.log10(40e9), 147)
    t, pulse = pulse_from_ac(freqs, delayed_two_poles(freqs), UI, 30e-12)
    _, double = pulse_from_ac(freqs, 2 * delayed_two_poles(freqs), UI, 30e-12)
    _, late = pulse_from_ac(freqs, delayed_two_poles(freqs, delay=1.24e-9), UI, 30e-12)
    assert double.max() == pytest.approx(2 * pulse.max(), rel=0.005)
    assert t[np.argmax(late)] - t[np.argmax(pulse)] == pytest.approx(200e-12, abs=0.5e-12)
    assert late.max() == pytest.approx(pulse.max(), rel=0.005)


def test_bulk_delay_of_a_delayed_response():
    freqs = np.logspace(7, np.log10(40e9), 147)
    # two poles add about 1 / (2 pi f1) + 1 / (2 pi f2) of group delay at low frequency
    assert bulk_delay(freqs, delayed_two_poles(freqs)) == pytest.approx(1.04e-9, abs=60e-12)
    assert bulk_delay(freqs, np.exp(-2j * np.pi * freqs * 0.3e-9)) == pytest.approx(0.3e-9, abs=0.1e-12)


def test_pulse_from_a_sweep_that_does_not_resolve_it_fails():
    freqs = np.logspace(7, np.log10(40e9), 147)
    # a 30 ps echo at half height turns the remaining phase fast wherever the log sweep is sparse
    echo = delayed_two_poles(freqs) * (1 + 0.5 * np.exp(-2j * np.pi * freqs * 1.5e-9))
    with pytest.raises(ValueError):
        pulse_from_ac(freqs, echo, UI, 30e-12)


def test_pulse_from_a_garbled_response_fails():
    freqs = np.logspace(7, np.log10(40e9), 147)
    response = delayed_two_poles(freqs)
    response[60] = np.nan
    with pytest.raises(ValueError):
        pulse_from_ac(freqs, response, UI, 30e-12)
    with pytest.raises(ValueError):
        pulse_from_ac(freqs[:5], delayed_two_poles(freqs[:5]), UI, 30e-12)
    with pytest.raises(ValueError):
        pulse_from_ac(freqs[::-1], delayed_two_poles(freqs[::-1]), UI, 30e-12)


def test_eye_centre_of_a_symmetric_pulse():
    t = np.arange(0, 2e-9, 0.25e-12)
    pulse = np.exp(-((t - 0.6e-9) / 40e-12) ** 2)
    centre, eye = eye_centre(t, pulse, UI)
    assert centre == pytest.approx(0.6e-9, abs=0.3e-12)
    assert eye == pytest.approx(1.0 - 2 * np.exp(-((100 / 40) ** 2)) - 2 * np.exp(-((200 / 40) ** 2)), abs=1e-3)


def test_lock_offset_of_a_symmetric_pulse():
    """A pulse centred at tc gives a = b where the I crossing lies T/4 after tc (the architecture's relation)."""
    t = np.arange(0, 2e-9, 0.25e-12)
    tc = 0.5e-9
    pulse = np.exp(-((t - tc) / 35e-12) ** 2)
    omega = np.pi / UI
    # Q lags I by a quarter of the LO period (50 ps); I = sin rises at t = 0 (mod 200 ps)
    taus, *_ = lock_offset(t, pulse, lambda x: np.sin(omega * x), lambda x: np.sin(omega * (x - 50e-12)), UI, 0.0)
    assert len(taus) == 2
    assert taus[1] - taus[0] == pytest.approx(UI, abs=0.1e-12)
    for tau in taus:
        # I crosses a quarter UI after the pulse centre, Q a quarter UI before it
        assert wrap(tau + tc + 25e-12, UI) == pytest.approx(0.0, abs=0.2e-12)
        assert wrap(tau + tc - 75e-12, UI) == pytest.approx(0.0, abs=0.2e-12)
    moved, *_ = lock_offset(t, pulse, lambda x: np.sin(omega * x), lambda x: np.sin(omega * (x - 50e-12)), UI, 7e-12)
    assert wrap(moved[0] - taus[0] + 7e-12, UI) == pytest.approx(0.0, abs=0.2e-12)


def test_wrap():
    assert wrap(130e-12, UI) == pytest.approx(30e-12)
    assert wrap(-60e-12, UI) == pytest.approx(40e-12)
    assert wrap(49e-12, UI) == pytest.approx(49e-12)


def _raw(tmp_path, names, rows, complex_=False, cut=0):
    header = "Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: " + ("complex" if complex_ else "real") + "\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    header += "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n"
    values = np.array(rows, dtype=complex if complex_ else float)
    body = np.stack([values.real, values.imag], axis=-1).astype("<f8").tobytes() if complex_ else values.astype("<f8").tobytes()
    path = tmp_path / "x.raw"
    path.write_bytes(header.encode() + body[: len(body) - cut])
    return path


def test_read_raw_real_and_complex(tmp_path):
    data = read_raw(_raw(tmp_path, ["time", "v(a)"], [[0, 1.5], [1e-12, -2.0]]))
    assert list(data["v(a)"]) == [1.5, -2.0]
    data = read_raw(_raw(tmp_path, ["frequency", "v(a)"], [[1e9, 1 + 2j], [2e9, 3 - 1j]], complex_=True))
    assert data["v(a)"][1] == 3 - 1j


def test_read_raw_refuses_a_cut_file(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(_raw(tmp_path, ["time", "v(a)"], [[0, 1.5], [1e-12, -2.0]], cut=8))
    path = tmp_path / "y.raw"
    path.write_text("Title: nothing\n")
    with pytest.raises(SimulationError):
        read_raw(path)


def test_integral_of_a_ramp_and_a_sine():
    t = np.linspace(0, 2.0, 2001)
    assert integral(t, 3 * t) == pytest.approx(6.0)
    assert integral(t, np.sin(np.pi * t)) == pytest.approx(0.0, abs=1e-9)
    assert integral(t[::-1], 3 * t[::-1]) == pytest.approx(-6.0)


def _product(phase, delay, lo_delay=0.0, gain=1.0):
    """DC of sin(w (t - delay) + phase) times a square LO delayed by lo_delay, over whole periods."""
    f = 5e9
    t = np.linspace(0, 10 / f, 200001)[:-1]
    lo = np.sign(np.sin(2 * np.pi * f * (t - lo_delay)))
    return gain * np.mean(np.sin(2 * np.pi * f * (t - delay) + phase) * lo)


def test_conversion_delay_sign_and_size():
    ideal = (_product(0, 0), _product(np.pi / 2, 0))
    for delay in (13e-12, -7e-12, 31e-12):
        measured = (_product(0, delay), _product(np.pi / 2, delay))
        assert conversion_delay(measured, ideal, 5e9) == pytest.approx(delay, abs=0.05e-12)
    # an inverted output is one UI away, the same mod half an LO period
    inverted = (_product(0, 13e-12, gain=-3), _product(np.pi / 2, 13e-12, gain=-3))
    assert conversion_delay(inverted, ideal, 5e9) == pytest.approx(13e-12, abs=0.05e-12)
    # a late LO looks like an early RF
    late_lo = (_product(0, 0, lo_delay=9e-12), _product(np.pi / 2, 0, lo_delay=9e-12))
    assert conversion_delay(late_lo, ideal, 5e9) == pytest.approx(-9e-12, abs=0.05e-12)


def _drifting_edges(count=60, period=200e-12, slope=0.02e-12, first=1e-9):
    """Rising CK edges whose period grows by slope each period."""
    periods = period + slope * np.arange(count)
    return first + np.concatenate([[0.0], np.cumsum(periods[:-1])])


def test_edge_time_follows_the_edges_and_extends_both_ends():
    edges = _drifting_edges()
    assert edge_time(edges, 7) == pytest.approx(edges[7])
    assert edge_time(edges, 7.5) == pytest.approx((edges[7] + edges[8]) / 2)
    assert edge_time(edges, -2) == pytest.approx(edges[0] - 2 * (edges[10] - edges[0]) / 10)
    assert edge_time(edges, 61) == pytest.approx(edges[-1] + 2 * (edges[-1] - edges[-11]) / 10)
    with pytest.raises(ValueError):
        edge_time(edges[:5], 1)
    with pytest.raises(ValueError):
        edge_time(edges[::-1], 1)


def test_launches_follow_a_drifting_ck():
    edges = _drifting_edges()
    lead = 113e-12
    launches = launch_times(edges, lead, 40, 1.1e-9)
    assert launches[0] >= 1.1e-9 and launches[0] - 100e-12 < 1.1e-9
    # each bit leaves lead before an edge or before the midpoint of two
    sampled = launches + lead
    on_edges = sampled[0::2] if np.min(np.abs(edges - sampled[0])) < 1e-18 else sampled[1::2]
    first = int(np.argmin(np.abs(edges - on_edges[0])))
    assert on_edges == pytest.approx(edges[first:first + 20], abs=1e-18)
    midpoints = sampled[1::2] if on_edges[0] == sampled[0] else sampled[0::2]
    assert np.all(np.abs(np.subtract.outer(midpoints, (edges[1:] + edges[:-1]) / 2)).min(axis=1) < 1e-18)
    # the spacing grows with the CK's period, where a straight line would keep it
    gaps = np.diff(launches)
    assert gaps[-1] - gaps[0] == pytest.approx(0.01e-12 * 19, abs=0.011e-12)
    # before the first edge the first ten periods go on
    early = launch_times(edges, lead, 4, 0.3e-9)
    assert np.diff(early) == pytest.approx(np.full(3, (edges[10] - edges[0]) / 20), abs=1e-18)
    with pytest.raises(ValueError):
        launch_times(edges, lead, 40, 1e-6)


def test_ck_drift_counts_the_largest_move_either_way():
    reference = _drifting_edges()
    moved = reference.copy()
    moved[20] += 0.7e-12
    moved[30] -= 1.3e-12
    assert ck_drift(reference, moved, reference[2], reference[50]) == pytest.approx(1.3e-12, abs=1e-16)
    assert ck_drift(reference, moved, reference[2], reference[25]) == pytest.approx(0.7e-12, abs=1e-16)
    # the larger move first
    swapped = reference.copy()
    swapped[20] -= 1.3e-12
    swapped[30] += 0.7e-12
    assert ck_drift(reference, swapped, reference[2], reference[50]) == pytest.approx(1.3e-12, abs=1e-16)
    with pytest.raises(ValueError):
        ck_drift(reference[:20], moved, reference[2], reference[50])
    with pytest.raises(ValueError):
        ck_drift(reference, moved, 1.0, 2.0)


def _nrz(bits, ui, ramp, delay, step=0.05e-12):
    """NRZ of +-1 with linear edges of width ramp centred on the bit boundaries, delayed by delay."""
    t = np.arange(0.0, (len(bits) + 2) * ui, step)
    levels = 2.0 * np.asarray(bits) - 1
    boundaries = delay + np.arange(1, len(bits)) * ui
    signal = np.full(t.size, levels[0])
    for k, at in enumerate(boundaries):
        signal += (levels[k + 1] - levels[k]) * np.clip((t - at) / ramp + 0.5, 0, 1)
    return t, signal


def test_eye_margins_of_a_known_nrz():
    bits = prbs7(60)
    ramp, delay = 20e-12, 30e-12
    t, signal = _nrz(bits, UI, ramp, delay)
    # instants 12 ps after each bit's centre: the eye closes where an edge crosses zero, at the bit boundaries
    n = np.arange(5, 55)
    instants = delay + (n + 0.5) * UI + 12e-12
    early, late = eye_margins(t, signal, instants, bits[n], UI)
    assert early == pytest.approx(UI / 2 + 12e-12, abs=0.1e-12)
    assert late == pytest.approx(UI / 2 - 12e-12, abs=0.1e-12)
    # the other way round, and a signal of half the size closes at the same instants
    early, late = eye_margins(t, 0.5 * signal, instants - 24e-12, bits[n], UI)
    assert (early, late) == (pytest.approx(UI / 2 - 12e-12, abs=0.1e-12), pytest.approx(UI / 2 + 12e-12, abs=0.1e-12))
    # an inverted signal is closed at once
    assert eye_margins(t, -signal, instants, bits[n], UI) == (0.0, 0.0)
    with pytest.raises(ValueError):
        eye_margins(t, signal, instants, bits[n][:-1], UI)
    with pytest.raises(ValueError):
        eye_margins(t, signal, instants[:3] - 500e-12, bits[n][:3], UI)


def test_baseband_rms_of_known_tones():
    t = np.linspace(0, 1e-6, 100001)[:-1]
    a = 0.3 + 0.040 * np.sin(2 * np.pi * 5e6 * t)
    b = -0.1 + 0.030 * np.cos(2 * np.pi * 5e6 * t)
    # var of a sine of amplitude A is A^2 / 2
    assert baseband_rms(a, b) == pytest.approx(np.sqrt((0.040 ** 2 / 2 + 0.030 ** 2 / 2) / 2), rel=1e-4)
    assert baseband_rms(b, a) == pytest.approx(baseband_rms(a, b))
    assert baseband_rms(2 * a, 2 * b) == pytest.approx(2 * baseband_rms(a, b))
    with pytest.raises(ValueError):
        baseband_rms(a, b[:-1])
    with pytest.raises(ValueError):
        baseband_rms(a, np.full_like(b, np.nan))
