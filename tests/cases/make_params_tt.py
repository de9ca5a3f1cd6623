"""Writes params_tt.txt: typical figures of the transistor blocks, and a hand-made pulse."""
from pathlib import Path

import numpy as np

UI = 100e-12
STEP = UI / 32
FLIGHT = 1.0e-9          # channel and CTLE delay to the pulse's start
LENGTH = 20 * UI

HEADER = """\
# Typical (tt) parameters of the link model, typed in from schematic block runs at tt.
# The pulse_b lines are a hand-made stand-in for tests (a 45 to 20 ps pole and a 12 ps pole, 120 to
# 150 mV peak, about 53 mV a_rms at boost 0 as in the lane), written by tests/cases/make_params_tt.py;
# the product runs on the measured file.
corner tt
ui 1e-10
pulse_step 3.125e-12
"""

BLOCKS = """\
# RF tone amplitude V, gain, conversion delay s; held flat here (the measured file has them against amplitude)
mixer_tone 0.1 8.8 13.84e-12
mixer_tone 0.3 8.8 13.84e-12
mixer_poles 200e6 200e6
mixer_offset 0 0
# LO Q after LO I, LO periods
lo_q_phase 0.25
vref 4.725e-3 9.45e-3 14.175e-3 18.9e-3 23.625e-3 28.35e-3 33.075e-3 37.8e-3
trim_step 2.4e-3
cmp_offset 0 0 0 0 0 0
# q after the clk250 rise, slowest decision of a cmp run at tt (1.16 to 1.40 ns)
cmp_clk_to_q 1.4e-9
# band dac Hz; the band 7 ends are estimates until the measured file replaces them
vco 0 2048 3.9583e9
vco 7 0 4.79e9
vco 7 2048 4.9568e9
vco 7 2334 5.0106e9
vco 7 4095 5.20e9
vco 8 2048 5.1382e9
vco 9 2048 5.322e9
vco 11 2048 5.7272e9
vco 15 2048 6.6949e9
# code, CK rise after LO I rise, LO periods (0.5, -9.4, -31.2 and -43.3 ps of 200 ps)
pi_phase 0 0.0025
pi_phase 5 -0.047
pi_phase 10 -0.156
pi_phase 15 -0.2165
aperture -14.03e-12 -6.36e-12
sampler_offset 0
# CK periods from the sampler's decision to demux15's launch (estimate)
demux_latency 6
"""


def pulse(boost):
    """A dominant pole and a short one, sharper and taller with boost: 120 mV peak at code 0, 150 mV at 7."""
    slow = 45e-12 - boost * 25e-12 / 7
    fast = 12e-12
    t = np.arange(int(round(LENGTH / STEP))) * STEP - FLIGHT

    def step(x):
        x = np.maximum(x, 0.0)
        return 1.0 - (slow * np.exp(-x / slow) - fast * np.exp(-x / fast)) / (slow - fast)

    shape = step(t) - step(t - UI)
    peak = 120e-3 + boost * 30e-3 / 7
    return shape * peak / shape.max()


def main():
    lines = [HEADER]
    for boost in range(8):
        values = " ".join(f"{v:.5g}" for v in pulse(boost))
        lines.append(f"pulse_b{boost} {values}\n")
    lines.append(BLOCKS)
    Path(__file__).with_name("params_tt.txt").write_text("".join(lines))


if __name__ == "__main__":
    main()
