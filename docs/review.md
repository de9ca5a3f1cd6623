# Review table

Each finding of the design review of the plan (R1 to R11) and the test or run in this
project that answers it. "Not yet" names the part of the work it waits for. Figures are
from the schematic at the typical corner unless a corner is named; the runs are the
block benches in benches/ (`signoff sim signoff/alfiq.toml BENCH --corner CORNER`) and
the lane (`make lane`).

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | demux14 captured one sampler stream on its transitions | sampler's fifth (retime) latch makes q1 change on CK rise; first div2 on CK fall (rx_top wiring); bench `demux` prints the clock-to-data margin on both sides of each 1:2 stage and checks the bits | tt: stage 1 120 / 78 ps, stage 2 148 / 173 ps, 0 errors in 136 bits; other corners not yet run |
| R2 | mixer outputs near 2 V went into 1.2 V comparators | bbamp shifts a, b to 0.6 V; vrefgen is a replica of that shift; bench `mixbb` prints comparator-input common modes, decisions at +-VREF and the largest lv device voltage | tt: 0.60 V, 0 errors, 1.25 V on lv; ss_cold: 0.50 V with 2 comparator errors at 3 mV (open, see the notes) |
| R3 | three levels and followers inside stacks do not fit 2.375 V | at most two switching levels; clocks of the two-level latches AC-coupled inside the latch (see F1); every CML bench prints its least and largest VCE | tt met except a few devices carrying no current; ss_cold misses of 0.6 V: sampler 0.555 V, pi 0.517 V, vco 0.597 V (open, listed as pending); lane at ss_cold not yet |
| R4 | VCO span too narrow for the rppd corners | 16 bands, 12-bit DAC; bench `vco` prints f_low, f_high, overlap and per-band ranges | met at all four corners on the schematic (3.59-7.12 GHz at tt); the drawn VCO not yet |
| R5 | band search could clock the logic at 8.4 GHz | dividers run at 6.7 and 8.4 GHz in bench `demux` (`div_fmax_ok`) | tt scratch run divides at both; the logic's upward band search not yet (logic) |
| R6 | interpolator and mixer delays moved the sampling point | LO through identical pi cells at code 0; bench `pi` prints the delay per code and the clkbuf skew; `mixbb` prints the conversion delay; the lane measures them again at its corner and prints the PD balance and the implied phase error at the applied phase | lane figures in the README; code-0 CK lags LO I by 11 ps because CK's load is heavier (carried by the lane's own sweep) |
| R7 | open-loop lane had no phase reference; unlike eyes compared | two-pass lane: pass 1 from a fixed asymmetric start measures CK, pass 2 sends PRBS7 at that rate and lock phase and prints `ck_drift_ps` | lane figures in the README; model and AMI eyes not yet (model) |
| R8 | clk250 and clk_word left demux15 with untimed skew | only clk250 leaves demux15; outputs launch on the clk250 fall; bench `demux15` prints clock-to-output | tco 42-110 ps tt, 70-161 ps ss_hot, 25-79 ps ff_cold, 67-158 ps ss_cold; the flow's SDC not yet |
| R9 | one baseband pole left 10-13 mV of 5 GHz ripple | two poles at about 200 MHz (mixer load MIM, bbamp rppd + cmim) and a third near 600 MHz; bench `mixbb` prints the ripple | 0.48 mV tt, 0.38 mV ss_cold (under 1 mV); other corners not yet |
| R10 | single-instance pairs: offsets of 11 mV and 1.5-4 VREF | sampler, bbamp and mixer RF and quad pairs are four instance lines each; 5-bit trim per comparator (range +52 to -49 mV, about 2.4 mV a step) | offset bench and trim search not yet (pending `offset`) |
| R11 | frequency search and lock took 17-26 us | FD pull-in, search stop at +-3000 ppm, CK/4 counting | not yet (logic and model) |

## Findings of this build

| id | case | fix | test or run |
|---|---|---|---|
| F1 | A divider's output must drive both an upper (data) input of the other latch and a lower (clock) input of the next stage. With one CML level and no follower inside a stack, no common mode serves both at ss_cold. | Clock inputs of slatch and dlatch are AC-coupled inside the latch (cap_cmim into the clock-pair bases, biased at about 0.65 vcc), so every CML signal between blocks is at the upper level. | bench `demux` (dividers and demux14 at tt), bench `sampler` |
| F2 | Tail collectors kick the shared bias lines, and the bias cell's helper follower only sources current, so the lines pump up (tail current +25 %). | A 1 kOhm + 216 fF filter on each latch's tail base. | bench `sampler` at ss_cold |
| F3 | A DAC range of 10 bits at 60 ppm (6.1 %) does not cover 1.3 band steps plus the drift with temperature at fixed codes (the second review's case 2). | 12-bit DAC (port change below), 16 to 19 % range a band at tt. | bench `vco`; the drift table in the notes |
| F4 | demux14's q0-q3 close on the CK/4 fall, q4-q7 on its rise; sampling all on one edge catches q0-q3 as they change. | demux15 samples d0-d3 on the ck fall and retimes them. | bench `demux15`, 0 errors at all four corners |
| F5 | The whole receiver's operating point does not converge (gmin stepping, source stepping and ngspice's transient fallback fail), though every group of blocks converges alone. The npn13G2 self-heating (NaN in the VBIC temperature limiter from wild iterates), the bistable latches and demux15's dynamic nodes make the homotopies fail. | The lane computes the operating point of each group in rx_top's hierarchy, then holds every node of the receiver at the composed state through .ic (noopiter, gminfactor=3, KLU) and releases it at t = 0. | lane: the groups converge at tt (about 3 CPU minutes); the whole receiver's held operating point converged once in a scratch run (about 6 CPU minutes) and runs past its bound in the lane (open, pending lane-start) |
| F6 | The CK/4 cml2cmos compares nl and nr each with a fixed inverter threshold, while their balance point moves with the input's common mode; on its real drive in the receiver (0.18 V around vcc - 0.15 V) it never toggles. | Not yet: a candidate with two comparators (nl against nr, nr against nl) into the set-reset latch works in a scratch bench at tt and ss_cold, but bench demux15 counts errors at ss_hot and ss_cold with it. | scratch whole-receiver run at tt (12 ns); scratch converter bench from a 552 ohm CML source; bench `demux15` (open, pending c2c-drive) |
| F7 | The rl bench's operating point failed at tt (dynamic gmin stepping at its default factor of 10). | `gminfactor=3` in the bench. | bench `rl` at every corner in CI: 15.5 / 14.6 / 15.9 / 14.9 dB at tt / ss_hot / ff_cold / ss_cold |

## Port changes

| block | architecture's ports | ports now | reason |
|---|---|---|---|
| idac | d0..d9 itune ib vcc vdd gnd | d0..d11 itune ib vcc vdd gnd | F3: 10 or 11 bits at no more than 60 ppm can't cover a band step and the temperature drift on both sides |
| rx_top | not given | vcc vdd gnd, padp padn iref pd rstn b0..b2 sq s0..s3 d0..d11 c0..c3 v0..v2, five trim bits per comparator (tah, tal, tbh, tbl, td, ts), q0..q39 clk250, the six comparator outputs | the logic's view of the slice; supplies first because ngspice dropped the vdd port when it came 111th of 112 (its name is also a parameter of signoff's header) and the 1.2 V domain floated |
