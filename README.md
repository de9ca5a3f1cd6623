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

Every figure names the run that made it and says what it comes from: the schematic
(transistors, with estimated wire loads), the link model (C++, on parameters measured from
the schematic blocks at the same corner), or the logic's RTL. Nothing comes from an extracted
layout yet. CI is `bash .ci/run` on a clean clone (ada208c, 2026-12-20); block benches are
run with `signoff sim signoff/alfiq.toml BENCH --corner CORNER`.

| figure | tt | ss_hot | ff_cold | ss_cold | run | from |
|---|---|---|---|---|---|---|
| PRBS7 bit errors in bits compared (rows prbs_tt, bits_tt, prbs, bits) | 0 in 160 | 0 in 160 | no codes | 0 in 160 | lane on the model's codes, CI | schematic |
| codes the logic found on the model: band, dac, boost, pi | 7, 2245, 2, 9 | 13, 1977, 3, 10 | no codes | 11, 2307, 2, 7 | lane (model's training at the corner), CI | model on schematic blocks |
| inner eye at the sampler input, at the sampling instants (row eye_height at ss_hot) | 80 mV | 107 mV | no codes | 105 mV | lane, CI | schematic |
| the model's open-loop eye on the same bits and CK, and its error (row model_eye) | 66 mV, 17 % | 84 mV, 22 % | no codes | 76 mV, 28 % | lane, CI | model |
| energy per bit, both supplies, bias included (row energy at tt) | 10.03 pJ/bit | 9.12 pJ/bit | no codes | 9.23 pJ/bit | lane, CI | schematic |
| CK drift over pass 2 (R7), PD balance at the applied phase (R6) | 6.8 ps, -0.74 | 18.7 ps, -0.97 | no codes | 9.8 ps, -0.61 | lane, CI | schematic |
| CPU s per simulated bit in pass 2 (a benchmark, not a timed test), lane CPU s | 4.5 s, 2638 s | 3.7 s, 2720 s | no codes | 4.9 s, 2904 s | lane, CI | schematic |
| cold lock, worst of +300 and -300 ppm, CTLE at lowest boost (row cold_lock) | 15.0 us | 15.8 us | 60 us (time-out: -300 ppm never reaches phase lock; +300 ppm 15.3 us) | 17.5 us | bench model, CI | model |
| re-lock from idle, worst of nine phases over 180 degrees (row relock) | 1.74 us | 1.74 us | 1.48 us | 1.48 us | bench model, CI | model |
| highest VCO frequency in the band search (R5) | 5.16 GHz | 5.01 GHz | 5.19 GHz | 5.16 GHz | bench model, CI | model |
| lock held while the VCO drifts 0.1 K/us over 78 K (second review, case 2) | held | held | no training | held | bench model, CI | model |
| logic bench around the model: failures, cases; reset test unknown bits | 0 failures in 6 cases; 0 unknown bits | | | | bench logic, CI (no corner) | RTL, model |
| return loss, DC to 5 GHz (row return_loss) | 15.5 dB | 14.6 dB | 15.9 dB | 14.9 dB | rl, CI | schematic |
| VCO range over bands and DAC (vco_low, vco_high on the schematic VCO) | 3.59-7.12 GHz | 3.03-5.71 GHz | 4.30-8.99 GHz | 3.00-6.24 GHz | vco, CI | schematic |
| VCO I/Q error | 0.23 deg | 0.38 deg | 0.24 deg | 0.20 deg | vco, CI | schematic |
| largest VCE at full channel swing (row vce_max at ff_cold) | | | 1.73 V (bias helpers) | 1.68 V | vce, CI | schematic |
| least VCE at full swing: switching, tail (rows at ss_cold) | | | 0.37 V, 0.74 V | 0.31 V, 0.47 V | vce, CI | schematic |
| bias settling from a 0.5 ns supply ramp (row bias_settle) | 109 ns | 128 ns | 93 ns | 102 ns | bias, CI | schematic |
| demux14 margins: stage 1 setup / hold, stage 2 setup / hold; CK/4 duty | 117 / 79 / 142 / 175 ps, 49.8 % | 119 / 76 / 148 / 173 ps, 47.8 % | 117 / 82 / 137 / 179 ps, 50.7 % | 119 / 76 / 146 / 174 ps, 46.2 % | demux, CI | schematic |
| demux15 input margins setup / hold; CK/4 duty; 0 errors | no figure: the bench stops at 5.77 ns on a bias reference HBT (timestep too small) | | | 448 / 64 ps, 46.1 %, 0 errors | demux15, CI | schematic |
| CI wall time | about 66 minutes on 8 cores (signoff run 3,781 s), with other simulations on the machine, so an upper figure; that run ended SIGNOFF FAIL only because signoff/pending then lacked prbs, bits and cold_lock at ff_cold and the demux15 rows, added since; on 2 cores an estimated 140 minutes (about 17,000 CPU s), over the 120-minute limit (pending ci-2core) | | | | `bash .ci/run` on a clean clone of ada208c, empty HOME | - |

The lane compares 160 bits a corner: it shows that the slice carries PRBS7 on transistors at
tt, ss_hot and ss_cold on the codes and lock phase that the logic found on the model (at
ff_cold the logic finds none yet); it proves no low error rate. The model's runs state the noise and jitter they assume (100 fs rms VCO period
jitter, 1 mV rms comparator and sampler noise, fixed seeds); lock times from the model are
estimates under those assumptions. doc/eye_tt.png and doc/training_tt.png are from `make
lane` on an earlier commit (4623313, the lane script's own codes, boost 6) and from `make lock`
on the measured tt parameters of the CI run above. The rows of the specification that are not
met yet, and every part not built yet, are listed in signoff/pending.

## Use

| command | what it does |
|---|---|
| `make test` | what CI runs: rebuilds the generated files and the model and checks them, runs the unit tests, the model's and the logic's own tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make lane` | the typical transistor lane through sign-off (block runs, the logic on the model, the whole receiver), its figures and doc/eye_tt.png |
| `make params`, `make lock` | the model's parameters measured at tt (about 10 minutes); cold lock and re-lock on the model at tt, and doc/training_tt.png |
| `make logic-bench`, `make logic-units`, `make reset-test` | the logic's self-checking bench around the model; its unit benches in Icarus; the reset test |
| `make rtl-synth`, `make rtl-lint` | Yosys synthesis (read_slang) and Verilator lint of the logic |
| `make offset` | the mismatch runs of rows sampler_offset and pd_offset (16 samples at tt, hours of CPU: outside CI) |
| `make lane-behavioural` | the lane on behavioural stand-ins (never in CI); `TRANSISTOR="ctle vco"` swaps blocks in |
| `make tables`, `make channel` | regenerate the gm/ID and fT tables and the channel ladders (14 dB, and 18 dB for the loss margin) |

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
numpy, matplotlib and pytest, Verilator 5, Icarus Verilog, Yosys, a C++17 compiler, and
`signoff`, the project's sign-off command. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; sampler, div2, demux14 and rx_top only instantiate leaves |
| benches/ | block benches (plain ngspice decks), the block measurements for the model (blocks.py), benches model and lane, the offset bench and the behavioural stand-ins |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; its register map and sequence in rtl/README.md |
| model/ | the C++ link model with the Verilated logic inside; its equations and assumptions in model/README.md |
| tb/ | the logic's bench around the model, its Icarus reset test and unit benches |
| channel/ | the channel's generator and the generated ladder |
| tables/ | gm/ID and fT tables of the kit's devices, with their generator |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design notes, the review table (every finding), plots |
| tests/ | unit tests of the project's own measurements and of the channel |
