"""The block measurements' own arithmetic and the model's parameter file, on known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from blocks import (DAC_MID, DAC_TOP, baseband_fit, bracket, data_wave, delay_gain_fit, fit_two_poles,  # noqa: E402
                    lock_point, mixer_delay_at, phase_after, pulse_amplitude, pulse_correction, shifted_pulse,
                    two_poles, write_params)
from spice import SimulationError  # noqa: E402


def pole_pair(freqs, p1, p2, gain=9.0):
    return gain / ((1 + 1j * freqs / p1) * (1 + 1j * freqs / p2))


def test_two_poles_recovered():
    freqs = np.logspace(6, np.log10(4e9), 80)
    p1, p2 = fit_two_poles(freqs, pole_pair(freqs, 180e6, 420e6))
    assert p1 == pytest.approx(180e6, rel=0.03)
    assert p2 == pytest.approx(420e6, rel=0.03)


def test_two_poles_in_either_order():
    freqs = np.logspace(6, np.log10(4e9), 80)
    assert fit_two_poles(freqs, pole_pair(freqs, 420e6, 180e6)) == fit_two_poles(freqs, pole_pair(freqs, 180e6, 420e6))


def test_poles_twice_as_far_are_told_apart():
    freqs = np.logspace(6, np.log10(4e9), 80)
    p1, p2 = fit_two_poles(freqs, pole_pair(freqs, 150e6, 400e6))
    q1, q2 = fit_two_poles(freqs, pole_pair(freqs, 300e6, 800e6))
    assert q1 == pytest.approx(2 * p1, rel=0.05) and q2 == pytest.approx(2 * p2, rel=0.05)


def test_garbled_response_fails():
    freqs = np.logspace(6, 9, 40)
    with pytest.raises(ValueError):
        fit_two_poles(freqs, np.full(40, np.nan))
    with pytest.raises(ValueError):
        fit_two_poles(freqs[:5], pole_pair(freqs[:5], 2e8, 2e8))


def params_example():
    return {"corner": "tt", "ui": 1e-10, "pulse_step": 3.125e-12,
            "pulses": {boost: np.linspace(0, 0.1 * (boost + 1), 5) for boost in range(8)},
            "mixer_tones": [(0.3, 4.1, 9.9e-12), (0.1, 6.5, 21.8e-12), (0.0, 8.4, 23.0e-12), (0.2, 5.2, 18.4e-12)],
            "mixer_poles": (3.4e8, 3.5e8), "mixer_offset": (0.0, 0.0), "lo_q_phase": 0.2481, "lo_period": 193.8e-12,
            "vref": [4e-3 * (k + 1) for k in range(8)], "trim_step": 3.5e-3, "cmp_offset": [0.0] * 6, "cmp_clk_to_q": 1.3e-9,
            "vco": {(7, 2048): 4.95e9, (7, 0): 4.7e9}, "pi_phase": {0: 0.0031, 15: -0.2317},
            "aperture": (-14e-12, -6.4e-12), "sampler_offset": 0.0}


def test_parameter_file_keys(tmp_path):
    path = tmp_path / "params.txt"
    write_params(params_example(), path, "test")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    keys = [line[0] for line in lines]
    for key in ("corner", "ui", "pulse_step", "mixer_poles", "mixer_offset", "lo_q_phase", "vref", "trim_step",
                "cmp_offset", "cmp_clk_to_q", "aperture", "sampler_offset", "demux_latency"):
        assert keys.count(key) == 1, key
    for key in ("mixer_gain", "mixer_delay", "lo_q_delay", "pi"):
        assert key not in keys
    assert [line[0] for line in lines if line[0].startswith("pulse_b")] == [f"pulse_b{k}" for k in range(8)]
    vco = [line for line in lines if line[0] == "vco"]
    assert sorted((int(b), int(d)) for _, b, d, _ in vco) == [(7, 0), (7, 2048)]
    assert float(next(line for line in lines if line[0] == "pulse_b7")[-1]) == pytest.approx(0.8)
    # tones in rising amplitude whatever their order
    tones = [[float(v) for v in line[1:]] for line in lines if line[0] == "mixer_tone"]
    assert [t[0] for t in tones] == [0.0, 0.1, 0.2, 0.3]
    assert tones[3] == pytest.approx([0.3, 4.1, 9.9e-12])
    # phases in LO periods, not seconds
    pi = {int(line[1]): float(line[2]) for line in lines if line[0] == "pi_phase"}
    assert pi == pytest.approx({0: 0.0031, 15: -0.2317})
    assert float(next(line for line in lines if line[0] == "lo_q_phase")[1]) == pytest.approx(0.2481)


def test_mixer_delay_between_tones_in_either_order():
    tones = params_example()["mixer_tones"]
    assert mixer_delay_at(tones, 0.15) == pytest.approx(20.1e-12)
    assert mixer_delay_at(tones[::-1], 0.15) == pytest.approx(20.1e-12)
    assert mixer_delay_at(tones, 0.05) == pytest.approx(21.8e-12)
    assert mixer_delay_at(tones, 0.5) == pytest.approx(9.9e-12)


def test_pulse_amplitude_of_a_square_pulse():
    """A 0.1 V pulse one UI long: random bits give a 0.1 V square wave, power 0.01, the tone of 0.1414 V."""
    pulse = np.zeros(96)
    pulse[32:64] = 0.1
    assert pulse_amplitude(pulse, 100e-12 / 32, 100e-12) == pytest.approx(0.1 * np.sqrt(2))
    assert pulse_amplitude(2 * pulse, 100e-12 / 32, 100e-12) == pytest.approx(0.2 * np.sqrt(2))


def test_two_poles_step_response():
    """Two 200 MHz poles: the step response 1 - (1 + x) exp(-x), x = 2 pi p t, reaches 1 - 3 exp(-2) at x = 2."""
    dt = 1e-12
    y = two_poles(np.ones(20000), dt, (200e6, 200e6))
    k = int(np.argmax(y >= 1 - 3 * np.exp(-2)))
    assert k * dt == pytest.approx(2 / (2 * np.pi * 200e6), rel=0.01)
    fast = two_poles(np.ones(20000), dt, (400e6, 400e6))
    assert int(np.argmax(fast >= 1 - 3 * np.exp(-2))) == pytest.approx(k / 2, rel=0.01)


def test_baseband_fit_of_a_rotated_baseband():
    """u = K u0 with K = 6.5 exp(j 2 pi f 12 ps) at 5 GHz: the gain 6.5 and 12 ps, and its sign."""
    rng = np.random.default_rng(3)
    u0 = rng.normal(size=4000) + 1j * rng.normal(size=4000)
    turn = 2 * np.pi * 5e9                   # the angle u turns a second of delay
    u_late = u0 * np.exp(1j * turn * 5e-12)
    for delay in (12e-12, -7e-12):
        u = 6.5 * np.exp(1j * turn * delay) * u0
        gain, fitted = baseband_fit(u, u0, u_late, 5e-12)
        assert gain == pytest.approx(6.5) and fitted == pytest.approx(delay)
    assert baseband_fit(2 * u0, u0, u_late, 5e-12)[0] == pytest.approx(2.0)
    with pytest.raises(SimulationError):
        baseband_fit(np.zeros(10, dtype=complex), np.zeros(10, dtype=complex), np.zeros(10, dtype=complex), 5e-12)


def test_data_wave_of_a_square_pulse():
    step, ui = 100e-12 / 32, 100e-12
    pulse = np.r_[np.zeros(32), np.full(32, 0.1), np.zeros(32)]
    t = (np.arange(5) + 1.5) * ui
    # bit k's pulse spans 1 to 2 UI after its launch: bits 1, 0, 1, 1, 0 read at 1.5 UI after each launch
    assert data_wave(t, [1, 0, 1, 1, 0], ui, pulse, step) == pytest.approx([0.1, -0.1, 0.1, 0.1, -0.1])


def test_shifted_pulse_moves_and_scales():
    step = 1e-12
    pulse = np.exp(-((np.arange(400) - 150) / 20.0) ** 2)
    moved = shifted_pulse(pulse, step, 12e-12, 0.9)
    assert np.argmax(moved) == 162 and moved.max() == pytest.approx(0.9, rel=1e-3)
    assert np.argmax(shifted_pulse(pulse, step, -12e-12, 1.0)) == 138


def test_delay_gain_fit_finds_a_late_low_offset_copy():
    t = np.arange(3000)
    linear = np.convolve(np.random.default_rng(5).normal(size=3000), np.ones(40) / 40, mode="same")
    measured = 0.97 * np.interp(t - 10.5, t, linear) - 0.012
    fit = delay_gain_fit(measured, linear, 1e-12)
    assert fit["delay"] == pytest.approx(10.5e-12, abs=0.2e-12)
    assert fit["gain"] == pytest.approx(0.97, abs=0.005)
    assert fit["offset"] == pytest.approx(-0.012, abs=0.002)
    early = delay_gain_fit(0.5 * np.interp(t + 4.0, t, linear), linear, 1e-12)
    assert early["delay"] == pytest.approx(-4e-12, abs=0.2e-12) and early["gain"] == pytest.approx(0.5, abs=0.005)
    with pytest.raises(SimulationError):
        delay_gain_fit(np.interp(t - 45.0, t, linear), linear, 1e-12)


def test_phase_after_in_periods_and_signs():
    period = 193.8e-12
    reference = np.arange(40) * period
    late = reference + 0.1 * period
    early = reference - 0.2 * period
    assert phase_after(reference, late, 1e-9, 5e-9) == pytest.approx(0.1)
    assert phase_after(reference, early, 1e-9, 5e-9) == pytest.approx(-0.2)
    # across the period's end: edges just before and just after a reference edge average near zero
    mixed = reference + np.where(np.arange(40) % 2, 0.01, -0.01) * period
    assert phase_after(reference, mixed, 1e-9, 5e-9) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(SimulationError):
        phase_after(reference, late, 20e-9, 21e-9)


def test_bracket_places_the_target_between_bands():
    # ln f linear: 4 GHz at band 0, 5.5 GHz at band 8: 5 GHz lies at band 5.6
    assert bracket({0: 4e9, 8: 5.5e9}) == (5, 6)
    assert bracket({8: 5.5e9, 0: 4e9}) == (5, 6)
    # everything above the target: the bottom two bands
    assert bracket({0: 5.2e9, 8: 7e9}) == (0, 1)
    with pytest.raises(SimulationError):
        bracket({0: 5e9, 8: 4e9})


def test_lock_point_on_the_kept_band():
    vco = {(0, DAC_MID): 4.0e9, (6, DAC_MID): 4.8e9, (7, DAC_MID): 5.1e9, (7, 0): 4.6e9, (7, DAC_TOP): 5.6e9}
    band, dac = lock_point(vco)
    assert band == 7
    assert dac == pytest.approx(DAC_MID * (5.0 - 4.6) / (5.1 - 4.6), abs=1)
    with pytest.raises(SimulationError):
        lock_point({(0, DAC_MID): 4e9, (7, DAC_MID): 5e9})


def test_step_edge_of_a_ramp_with_a_glitch():
    from blocks import step_edge
    inputs = np.linspace(-0.06, 0.06, 61)
    decided = inputs > 0.027
    decided[2] = True                       # one early wrong decision
    assert step_edge(inputs, decided) == pytest.approx(0.027, abs=0.002)
    assert step_edge(inputs, inputs > -0.027) == pytest.approx(-0.027, abs=0.002)


def test_step_edge_without_a_step_fails():
    from blocks import step_edge
    from spice import SimulationError
    with pytest.raises(SimulationError):
        step_edge(np.linspace(-0.06, 0.06, 61), np.zeros(61, dtype=bool))


def clocked_output(delays, period=4e-9, step=5e-12):
    """A 1.2 V clock rising at 2 ns + k period, and q toggling the given delays after rises 1, 2, ..."""
    t = np.arange(0, (len(delays) + 2) * period + 2e-9, step)
    clock = np.where(((t - 2e-9) % period) < period / 2, 1.2, 0.0) * (t >= 2e-9)
    q = np.zeros_like(t)
    level = 0.0
    edges = [2e-9 + (k + 1) * period + d for k, d in enumerate(delays)]
    for edge in edges:
        level = 1.2 - level
        q[t >= edge] = level
    return t, clock, q


def test_clock_to_q_takes_the_slowest_edge_either_way():
    from blocks import clock_to_q
    # the largest in either order and on either q edge; one edge past the fall (2.4 ns of a 4 ns period)
    for delays in ([0.8e-9, 2.4e-9, 1.3e-9], [1.3e-9, 0.8e-9, 2.4e-9]):
        t, clock, q = clocked_output(delays)
        assert clock_to_q(t, clock, q, 0.6) == pytest.approx(2.4e-9, abs=10e-12)
    t, clock, q = clocked_output([0.7e-9, 0.7e-9])
    assert clock_to_q(t, clock, q, 0.6) == pytest.approx(0.7e-9, abs=10e-12)


def test_clock_to_q_without_an_edge_fails():
    from blocks import clock_to_q
    from spice import SimulationError
    t, clock, q = clocked_output([])
    with pytest.raises(SimulationError):
        clock_to_q(t, clock, q, 0.6)
    with pytest.raises(SimulationError):
        clock_to_q(t, np.zeros_like(t), q, 0.6)


def test_supplies_hold_the_lines_named():
    from blocks import Blocks
    deck = Blocks("h", "n", "f", 2.5, 1.2, "tt")
    assert deck.supplies("ctle", "smp").count("bias_line") == 2
    assert "xbias_smp ib_smp pg" in deck.supplies("ctle", "smp")
    assert deck.supplies().count("bias_line") == 16
    with pytest.raises(ValueError):
        deck.supplies("ctel")


def test_a_deck_with_a_tail_on_no_line_fails(tmp_path):
    from blocks import Blocks
    deck = Blocks("h", "n", tmp_path, 2.5, 1.2, "tt")
    body = deck.supplies("ctle") + "\nxmix rfp rfn lop lon bbp bbn ib_mixi vcc 0 mixer"
    with pytest.raises(SimulationError, match="ib_mixi"):
        deck.sim("unfed", body, ["v(bbp)"])


def test_klu_falls_back_on_a_failed_operating_point(tmp_path, monkeypatch):
    import blocks
    calls = []

    def fake_run(folder, name, body, header, netlist, vectors, minutes):
        calls.append((name, ".options klu" in body))
        if ".options klu" in body:
            raise SimulationError(f"{name}: ngspice failed (Error: The operating point could not be simulated)")
        return {"v(x)": np.zeros(2)}, "", 1.5

    monkeypatch.setattr(blocks, "run", fake_run)
    deck = blocks.Blocks("h", "n", tmp_path, 2.5, 1.2, "tt")
    deck.sim("vco", "r1 a 0 1", ["v(x)"], klu=True)
    assert calls == [("vco", True), ("vco_sparse", False)]
    assert deck.cpu == {"vco_sparse": 1.5}


def test_klu_does_not_hide_other_failures(tmp_path, monkeypatch):
    import blocks

    def fake_run(folder, name, body, header, netlist, vectors, minutes):
        raise SimulationError(f"{name}: ngspice failed (no such vector v(x))")

    monkeypatch.setattr(blocks, "run", fake_run)
    deck = blocks.Blocks("h", "n", tmp_path, 2.5, 1.2, "tt")
    with pytest.raises(SimulationError, match="no such vector"):
        deck.sim("vco", "r1 a 0 1", ["v(x)"], klu=True)


def test_pulse_correction_recovers_the_pulse_under_a_transient():
    """A transient of 50 PRBS7 bits made with a narrower, higher pulse and an offset: the AC-like pulse is corrected
    to it around its peak, and its tail beyond the window stays as given."""
    from spice import prbs7
    ui, step = 100e-12, 100e-12 / 32
    t = np.arange(960) * step
    tail = 0.01 * np.exp(-np.clip(t - 1.1e-9, 0, None) / 1e-9) * (t > 1.1e-9)
    true = 0.1 * np.exp(-0.5 * ((t - 1.1e-9) / 40e-12) ** 2) + tail
    given = 0.09 * np.exp(-0.5 * ((t - 1.105e-9) / 48e-12) ** 2) + tail
    bits = prbs7(50)
    history = len(given) // 32 + 2
    signs = np.r_[-np.ones(history), 2.0 * bits - 1.0]
    launches = 0.2e-9 + (np.arange(len(signs)) - history) * ui
    times = np.arange(2.5e-9, 5.3e-9, 1e-12)
    measured = -0.02 + sum(s * np.interp(times - tk, t, true, left=0.0, right=0.0) for s, tk in zip(signs, launches))
    corrected, left = pulse_correction(times, measured, launches, signs, given, step, ui, (3, 5))
    assert left < 1e-3
    assert np.max(np.abs(corrected - true)) < 0.01 * true.max()
    assert np.max(np.abs(given - true)) > 0.1 * true.max()
    beyond = t > 1.1e-9 + 6 * ui
    assert np.array_equal(corrected[beyond], given[beyond])
