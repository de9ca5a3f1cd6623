# ALFIQ

ALFIQ is a 10 Gb/s NRZ receiver slice in IHP SG13G2 for accelerator chips linked over a
board trace or a short cable. It takes the signal from the pads to an 80-bit word at
125 MHz. The data path is HBT current-mode logic at 2.5 V; bias, control and logic are
CMOS at 1.2 V, from -40 to 105 C. Its clock is recovered from the cyclostationarity of
the received signal before any equaliser decides: the CTLE output is mixed with I and Q
at 5 GHz, low-passed, and six latched comparators give the signs from which a phase
detector with a dead zone and a frequency detector steer a quadrature ring VCO.

## Block diagram

```
far end (PRBS7, 800 mVppd, 30 ps edges, 50 ohm a side)
  -> channel (own coupled RLGC ladder, 14 dB at 5 GHz)
  -> term (pads, ESD, 2 x 50 ohm to vtt)
  -> ctle (2 HBT stages, boost[2:0], squelch) --------------------------+
  -> sampler (rise and fall flip-flops, retime latch)                   |
  -> demux14 (1:2 on CK/2, 1:2 on CK/4) -> cml2cmos x9                   |
  -> demux15 (CMOS 1:5, /5) -> 40 bits + clk250 -> logic (not built)     |
                                                                         |
  vco (2-stage CML ring, 16 bands) <- idac (12 bits)                     |
  -> clkbuf -> pi (LO I, code 0) -> mixer I -> bbamp -> a  <-------------+
            -> pi (LO Q, code 0) -> mixer Q -> bbamp -> b  <-------------+
            -> pi (CK, code k) -> sampler, div2 (on CK fall) -> div2
  a, b -> combiner (a - b, a + b), vrefgen (+-VREF) -> cmp x6 at clk250
  bias (tail lines, vtt, power-down), lsh (1.2 V to 2.5 V control bits)
```

## Results

Every figure names the run that made it and says what it comes from. The block benches
are run with `signoff sim signoff/alfiq.toml BENCH --corner CORNER`; the lane with
`make lane`. Nothing here comes from a model or an extracted layout yet.

| figure | value | run | from |
|---|---|---|---|
| PRBS7 bit errors, bits checked (tt) | 0 errors in 200 bits (5 words of 40 at demux15, after an alignment search over 127 starts: next best 94 errors); PRBS7 from the far end at 800 mVppd through the channel and pads, at the rate and lock phase that the lane script computes (the logic does not run yet) | `make lane` (signoff sim lane, tt, 2026-12-20) and CI | schematic (transistors) |
| inner eye at the sampler input, at the sampling instants (tt) | 166 mV (doc/eye_tt.png; the instants sit about 25 ps before the widest opening) | `make lane`, tt | schematic |
| energy per bit, both supplies, bias included (tt) | 9.98 pJ/bit (100.0 mW over the compared words) | `make lane`, tt | schematic |
| PD balance at the applied phase (R6), CK drift over pass 2 (R7) | -0.75 (mean PD sign over 860 samples outside the dead zone: seven in eight on one side; the baseband vector sits 8 ps from the a = b line), 1.2 ps; no row judges either yet | `make lane`, tt | schematic |
| CPU seconds per simulated bit (a benchmark, not a timed test) | 3.5 s (pass 2: 295 bits, 29.5 ns, 5 ps step limit); the whole lane 2,087 CPU s, 1,865 s wall with four block-sweep runs side by side | `make lane`, tt | schematic |
| PRBS7 bit errors, bits checked, behavioural stand-ins (tt) | 0 errors in 200 bits | `make lane-behavioural` | behavioural stand-ins, not the IP |
| return loss, DC to 5 GHz: tt / ss_hot / ff_cold / ss_cold | 15.5 / 14.6 / 15.9 / 14.9 dB | rl, each corner, in CI | schematic |
| VCO range over bands and DAC: tt / ss_hot / ff_cold / ss_cold | 3.59-7.12 / 3.03-5.71 / 4.30-8.99 / 3.00-6.24 GHz | vco, each corner, in CI | schematic |
| VCO I/Q error: tt / ss_hot / ff_cold / ss_cold | 0.23 / 0.38 / 0.24 / 0.20 deg | vco, each corner, in CI | schematic |
| CI wall time | 1829 s (31 minutes) on 8 cores, green, SIGNOFF OPEN with prbs_tt, bits_tt and energy met (an earlier run of 70eba8e took 2012 s); the lane is the long pole (1,799 s wall, about 1,570 CPU s of it in one serial chain: groups, pass 1, pass 2). On 2 cores: estimated 45 to 60 minutes, not measured | `bash .ci/run` on a clean clone of 4623313, empty HOME, 2026-12-20 | - |

The lane compares 200 bits: it shows that the slice works at the typical corner on
transistors; it proves no low error rate. The rows of the specification that are not met yet, and every
part not built yet, are listed in signoff/pending.

## Use

| command | what it does |
|---|---|
| `make lane` | runs the typical transistor lane through sign-off, prints its figures and writes doc/eye_tt.png |
| `make test` | what CI runs: rebuilds the generated files and checks them unchanged, runs the unit tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make lane-behavioural` | the lane on behavioural stand-ins (never in CI); `TRANSISTOR="ctle vco"` swaps blocks in |
| `make tables`, `make channel` | regenerate the gm/ID and fT tables and the channel ladder |

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
numpy, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; sampler, div2, demux14 and rx_top only instantiate leaves |
| benches/ | block benches (plain ngspice decks), the lane (lane.py) and the behavioural stand-ins |
| channel/ | the channel's generator and the generated ladder |
| tables/ | gm/ID and fT tables of the kit's devices, with their generator |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design notes, the review table (every finding), plots |
| tests/ | unit tests of the project's own measurements and of the channel |
