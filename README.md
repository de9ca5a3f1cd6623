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

The bias current is 50 uA, sourced into iref from vcc.

## Results

Every figure names the run that made it and says what it comes from: the schematic
(transistors, with estimated wire loads), the link model (C++, on parameters measured from
the schematic blocks at the same corner), or the logic's RTL. Nothing comes from an extracted
layout yet. CI is `bash .ci/run` on a clean clone (0bd9182, 2026-12-21, empty HOME); block
benches run with `signoff sim signoff/alfiq.toml BENCH --corner CORNER`.

| figure | tt | ss_hot | ff_cold | ss_cold | run | from |
|---|---|---|---|---|---|---|
| PRBS7 bit errors in bits compared (rows prbs_tt, bits_tt, prbs, bits) | 0 in 160 | 0 in 160 | 0 in 160 | 0 in 160 | lane on the model's codes, CI | schematic |
| codes the logic found on the model: band, dac, boost, pi | 7, 2314, 3, 8 | 13, 2036, 2, 8 | 1, 2265, 3, 8 | 11, 2420, 2, 8 | lane (model's training at the corner), CI | model on schematic blocks |
| inner eye at the sampler input, at the sampling instants (row eye_height at ss_hot) | 123 mV | 89 mV | 104 mV | 100 mV | lane, CI | schematic |
| timing margins of the inner eye, early / late (project rows margin_early, margin_late) | 37.6 / 42.2 ps | 37.0 / 37.0 ps | 33.9 / 38.4 ps | 36.3 / 35.7 ps | lane, CI | schematic |
| the model's open-loop eye on the same bits and CK, its pulse at the trained boost corrected on a front-end transient, and its error (row model_eye) | 126 mV, 2.1 % | 98 mV, 10.7 % | 108 mV, 3.4 % | 106 mV, 6.2 % | lane, CI | model |
| a_rms on the settled baseband, transistors / model over the same window, and the error (project row a_rms_err) | 122.5 / 122.2 mV, 0.3 % | 80.8 / 72.8 mV, 9.9 % | 116.5 / 114.2 mV, 2.0 % | 104.0 / 98.6 mV, 5.2 % | lane, CI | schematic, model |
| transistor PD balance and phase error at the model's lock phase (project rows pd_balance, pd_phase_err) | -0.41, +0.83 ps | +0.21, -0.90 ps | +0.42, -1.25 ps | +0.10, -0.44 ps | lane, CI | schematic |
| energy per bit, both supplies, bias included (row energy at tt) | 10.66 pJ/bit | 9.92 pJ/bit | 11.29 pJ/bit | 9.33 pJ/bit | lane, CI | schematic |
| CK drift between pass 1 and pass 2 (R7) | 4.2 ps | 2.4 ps | 7.9 ps | 7.2 ps | lane, CI | schematic |
| lane CPU s: block runs, start, pass 1, pass 2, total; CPU s a simulated bit in pass 2 (pass 2 of 28.1 to 28.4 ns) | 347, 46, 265, 775, 1463; 2.7 | 482, 78, 265, 753, 1618; 2.7 | 417, 46, 344, 1011, 1875; 3.6 | 348, 48, 331, 1029, 1790; 3.6 | lane, CI | - |
| cold lock, worst of five seeds at +300 and -300 ppm, CTLE at lowest boost (row cold_lock) | 12.18 us | 10.57 us | 8.49 us | 11.39 us | bench model, CI | model |
| cold lock on the ladder with 18 dB at 5 GHz (row cold_lock_18db) | 12.18 us | | | | bench model, CI | model |
| VREF over a_rms at boost 0, the model's own a and b (row vref_ratio, 0.25 to 0.4) | 0.267 | 0.359 | 0.267 | 0.339 | bench model, CI | model |
| re-lock from idle, worst of nine phases over 180 degrees (row relock) | 1.216 us | 1.216 us | 1.216 us | 1.216 us | bench model, CI | model |
| FD pull-in: largest error from which the FD alone brings the loop in | 6000 ppm | 6000 ppm | 6000 ppm | 6000 ppm | bench model, CI | model |
| lock held while the VCO drifts 0.1 K/us over 78 K from the corner's own lock | held | held | held | held | bench model, CI | model |
| logic bench around the model: failures in its cases (hand-made and measured tt and ff_cold files) | 0 | | | | bench logic, CI (no corner) | RTL, model |
| return loss, DC to 5 GHz (row return_loss) | 15.5 dB | 14.6 dB | 15.9 dB | 14.9 dB | rl, CI | schematic |
| VCO range over bands and DAC; least band overlap (vco_low, vco_high, vco_overlap on the schematic VCO) | 3.59-7.12 GHz; 587 MHz | 3.03-5.71 GHz; 445 MHz | 4.30-8.99 GHz; 772 MHz | 3.00-6.24 GHz; 490 MHz | vco, CI | schematic |
| VCO I/Q error | 0.23 deg | 0.38 deg | 0.24 deg | 0.20 deg | vco, CI | schematic |
| largest VCE at full channel swing (row vce_max at ff_cold) | | | 1.718 V (bias helpers) | 1.666 V | vce, CI | schematic |
| least VCE at full swing: switching, tail (rows at ss_cold) | | | 0.600 V, 0.724 V | 0.623 V, 0.497 V | vce, CI | schematic |
| baseband at boost 0 on transistors, PRBS7 through the channel: a_rms, VREF over a_rms | | | 65.2 mV, 0.26 | 59.1 mV, 0.28 | vce, CI | schematic |
| LO ripple at the comparators (row bb_ripple); comparators' window against the capturing clk250 rise, setup / hold (R31) | 0.61 mV; 3154 / 607 ps | 0.57 mV; 2801 / 777 ps | 0.88 mV; 3447 / 420 ps | 0.36 mV; 2620 / 1025 ps | mixbb, CI | schematic |
| bias settling from a 0.5 ns supply ramp (row bias_settle) | 99 ns | 110 ns | 88 ns | 102 ns | bias, CI | schematic |
| demux14 margins: stage 1 setup / hold, stage 2 setup / hold; CK/4 duty | 123 / 76 / 147 / 175 ps, 49.8 % | 124 / 72 / 153 / 173 ps, 47.8 % | 119 / 80 / 139 / 179 ps, 50.7 % | 123 / 74 / 149 / 174 ps, 46.2 % | demux, CI | schematic |
| demux15 input margins setup / hold; CK/4 duty (rows demux15_*) | 398 / 134 ps, 49.5 % | 457 / 47 ps, 47.5 % | 345 / 200 ps, 50.4 % | 448 / 64 ps, 46.1 % | demux15, CI | schematic |
| CPU of CI (all four corners and the builds) | 12,996 CPU s, 2,073 s of wall time | | | | `bash .ci/run` on a clean clone of 0bd9182, 8 cores | - |

A band kept from a lock at one end of the temperature range does not reach the data rate at the
other end at the slow corner (a lock made at -40 C fails as the die warms to 105 C), so the start
command must be given again after such a change. Band 11, which the logic finds at ss_cold on
the model (codes row above), tops out at 4.98 GHz at ss_hot on the schematic VCO (bench vco,
`signoff sim` at f84636a).

The mixers', bbamps' and vrefgen's tails run on a line proportional to absolute temperature (cell ptat), so
that the baseband's gain holds hot (row vref_ratio, met at every corner on the model); the logic's boost sweep
on the model now settles on boost 3 at tt (2 before), where the inner eye is 123 mV. The lane's far end idles
balanced and launches each bit the model's whole delay before its CK edge, and the model's comparison runs read
the lane's own window (notes, Lane): rows a_rms_err and pd_phase_err hold at every corner; pd_balance holds at
ss_cold only (pending).

The lane compares 160 bits a corner: it shows that the slice carries PRBS7 on transistors at
every corner on the codes and lock phase that the logic found on the model; it proves no low
error rate. The model's runs state the noise and jitter they assume (100 fs rms VCO period
jitter, 1 mV rms comparator and sampler noise, fixed seeds); lock times from the model are
estimates under those assumptions. doc/eye_tt.png and doc/training_tt.png are from `make
lane` on an earlier commit (4623313, the lane script's own codes, boost 6) and from `make lock`
on measured tt parameters of an earlier CI run. The rows of the specification that are not
met yet, and every part not built yet, are listed in signoff/pending.

### CPU budget

CI must fit two cores within 120 minutes; the specification's whole sign-off is held at
10,800 CPU s, and today's content at 8,000. CPU s of the last CI run (0bd9182, on 8 cores, the machine
otherwise idle), by item:

| item | CPU s | source |
|---|---|---|
| lane at four corners, each with its own block runs | 6,746 (1,463 / 1,618 / 1,875 / 1,790; block runs 347 / 482 / 417 / 348) | lane's own count, CI |
| bench model at four corners: its own block runs, and the model runs | about 1,820 (block runs 1,528 and 21 for the 18 dB pulses; model runs 274) | bench model's count, CI |
| bench vce at ff_cold and ss_cold | about 835 (414 / 421) | wall time of each ngspice run, CI (one thread, the machine otherwise idle) |
| bench demux15 at four corners | about 1,310 (295 / 288 / 345 / 379) | the same |
| bench vco at four corners | about 830 (203 / 214 / 204 / 207) | the same |
| bench mixbb at four corners | about 690 (127 / 163 / 191 / 207) | the same |
| bench demux at four corners | about 500 (118 / 109 / 139 / 138) | the same |
| benches divider, rl, bias | about 210 | the same |
| bench logic; builds and unit tests | the rest, under 100 by difference (the wall times above run a little over their CPU) | by difference |
| whole CI | 12,996 | .ci/run |

On 2 cores that is about 108 minutes (12,996 / 2) at this count, inside the 120-minute limit with little to
spare, and about 5,000 CPU s over today's 8,000. Since the CI at 80fd21e (14,415, a machine loaded 8 to 13
runs deep) no CPU lever was added: the difference is mostly the machine's load.
Two later CIs of afea683 on clean clones, 8 cores each, counted 12,036 and 6,861 CPU s (1,769 and
1,222 s of wall time; the lane 781 / 874 / 1,104 / 1,016 a corner in the second) on the same content: the
count moves by nearly a factor two between hosts, so the budget is judged on the larger.
Attempts and their figures are in the notes; not met: pending ci-2core.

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
