"""The block measurements' own arithmetic and the model's parameter file, on known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from blocks import fit_two_poles, write_params  # noqa: E402


def two_poles(freqs, p1, p2, gain=9.0):
    return gain / ((1 + 1j * freqs / p1) * (1 + 1j * freqs / p2))


def test_two_poles_recovered():
    freqs = np.logspace(6, np.log10(4e9), 80)
    p1, p2 = fit_two_poles(freqs, two_poles(freqs, 180e6, 420e6))
    assert p1 == pytest.approx(180e6, rel=0.03)
    assert p2 == pytest.approx(420e6, rel=0.03)


def test_two_poles_in_either_order():
    freqs = np.logspace(6, np.log10(4e9), 80)
    assert fit_two_poles(freqs, two_poles(freqs, 420e6, 180e6)) == fit_two_poles(freqs, two_poles(freqs, 180e6, 420e6))


def test_poles_twice_as_far_are_told_apart():
    freqs = np.logspace(6, np.log10(4e9), 80)
    p1, p2 = fit_two_poles(freqs, two_poles(freqs, 150e6, 400e6))
    q1, q2 = fit_two_poles(freqs, two_poles(freqs, 300e6, 800e6))
    assert q1 == pytest.approx(2 * p1, rel=0.05) and q2 == pytest.approx(2 * p2, rel=0.05)


def test_garbled_response_fails():
    freqs = np.logspace(6, 9, 40)
    with pytest.raises(ValueError):
        fit_two_poles(freqs, np.full(40, np.nan))
    with pytest.raises(ValueError):
        fit_two_poles(freqs[:5], two_poles(freqs[:5], 2e8, 2e8))


def test_parameter_file_keys(tmp_path):
    params = {"corner": "tt", "ui": 1e-10, "pulse_step": 3.125e-12,
              "pulses": {boost: np.linspace(0, 0.1 * (boost + 1), 5) for boost in range(8)},
              "mixer_gain": 6.5, "mixer_delay": 13.8e-12, "mixer_poles": (3.4e8, 3.5e8), "mixer_offset": (0.0, 0.0),
              "lo_q_delay": 48e-12, "vref": [4e-3 * (k + 1) for k in range(8)], "trim_step": 3.5e-3,
              "cmp_offset": [0.0] * 6, "cmp_clk_to_q": 1.3e-9, "vco": {(7, 2048): 4.95e9, (7, 0): 4.7e9}, "pi": {0: 0.4e-12, 15: 152e-12},
              "aperture": (-14e-12, -6.4e-12), "sampler_offset": 0.0}
    path = tmp_path / "params.txt"
    write_params(params, path, "test")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    keys = [line[0] for line in lines]
    for key in ("corner", "ui", "pulse_step", "mixer_gain", "mixer_delay", "mixer_poles", "mixer_offset",
                "lo_q_delay", "vref", "trim_step", "cmp_offset", "cmp_clk_to_q", "aperture", "sampler_offset",
                "demux_latency"):
        assert keys.count(key) == 1, key
    assert [line[0] for line in lines if line[0].startswith("pulse_b")] == [f"pulse_b{k}" for k in range(8)]
    vco = [line for line in lines if line[0] == "vco"]
    assert sorted((int(b), int(d)) for _, b, d, _ in vco) == [(7, 0), (7, 2048)]
    assert float(next(line for line in lines if line[0] == "pulse_b7")[-1]) == pytest.approx(0.8)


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
