Design review
=============

One table for every finding: R1 to R11 from the review of the plan, R12 to R19 from the
review of the first lane, F1 to F12 found while building, S1 and S2 from the second
review of the plan, which worked two cases through by reading and simulated nothing, R20 to
R33 from the review of the corners, P1 to P5 from the review of the revised plan
(corners) and D1 from a read of the user documents; R25, R27 to R29 and P2 wait for the
bias, sampler and offsets work.
Figures are from the schematic at the typical corner unless a corner is named. The runs
are the block benches (`signoff sim signoff/alfiq.toml BENCH --corner CORNER`), the
lane (`make lane`) and CI's `signoff run`.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - R1
     - demux14 captured one sampler stream on its transitions
     - binding rows (PRBS)
     - sampler's fifth (retime) latch makes q1 change on CK rise; first div2 on CK fall (rx_top
       wiring); bench `demux` prints the clock-to-data margin on both sides of each 1:2 stage
       and checks the bits
     - tt: stage 1 120 / 78 ps, stage 2 148 / 173 ps, 0 errors in 136 bits; other corners not
       yet run
   * - R2
     - mixer outputs near 2 V went into 1.2 V comparators
     - binding rows (lock)
     - bbamp shifts a, b to 0.6 V; vrefgen is a replica of that shift; bench `mixbb` prints
       comparator-input common modes, decisions at +-VREF and the largest lv device voltage
     - tt: 0.60 V, 0 errors, 1.25 V on lv; ss_cold: 0.50 V with 2 comparator errors at 3 mV
       (open, see the notes)
   * - R3
     - three levels and followers inside stacks do not fit 2.375 V
     - binding rows (PRBS, eye)
     - at most two switching levels; clocks of the two-level latches AC-coupled inside the
       latch (see F1); every CML bench prints its least and largest VCE
     - tt met except a few devices carrying no current; ss_cold misses of 0.6 V: pi 0.517 V,
       vco 0.597 V (open, listed as pending); the sampler at full channel swing 0.619 V, tails
       0.498 V (bench `vce`, see R14); lane at ss_cold not yet
   * - R4
     - VCO span too narrow for the rppd corners
     - binding rows (VCO range)
     - 16 bands, 12-bit DAC; bench `vco` prints f_low, f_high, overlap and per-band ranges
     - met at all four corners on the schematic (3.59-7.12 GHz at tt); the drawn VCO not yet
   * - R5
     - band search could clock the logic at 8.4 GHz
     - binding rows (slack)
     - dividers run at 6.7 and 8.4 GHz in bench `divider` (row divider_top_band); the logic's band
       search walks upward from band 0 and stops at the first band that reaches the target
     - bench model prints the highest VCO frequency of the search: 5.16 / 5.01 / 5.19 / 5.16
       GHz at tt / ss_hot / ff_cold / ss_cold (CI, model); the flow's slack at 3.5 ns not yet
   * - R6
     - interpolator and mixer delays moved the sampling point
     - binding rows (eye)
     - LO through identical pi cells at code 0; the block runs at the corner measure the
       mixer's conversion delay, the CK delay per interpolator code, the LO Q delay and the
       sampler's aperture for the model, which trains the interpolator code; the lane applies
       the model's lock phase and prints the transistor PD balance there
     - lane at each corner: lock_phase_vs_relation_ps (the model's lock phase against the
       relation computed on the transistor LO of pass 1: 5.6 ps at tt, 3.5 ps at ss_hot in
       scratch runs) and pd_balance; at ss_hot the interpolator's range ends near the target
       (pending pi-range-ss-hot)
   * - R7
     - open-loop lane had no phase or frequency reference; unlike eyes compared
     - binding rows (PRBS, model eye)
     - two-pass lane: pass 1 from the tied start measures CK, pass 2 sends PRBS7 at that rate
       and the model's lock phase; the model's eye is computed open loop, noiseless, at the
       same CK and on the same bits
     - lane prints ck_drift_ps (5.9 / 2.1 / 3.8 / 6.9 ps at tt / ss_hot / ff_cold / ss_cold, CI at
       80fd21e: pending ck-drift-ss-hot) and model_eye_err_pct (row model_eye, met at every corner
       in the same CI, F12)
   * - R8
     - clk250 and clk_word left demux15 with untimed skew
     - binding rows (slack)
     - only clk250 leaves demux15; outputs launch on the clk250 fall; bench `demux15` prints
       clock-to-output
     - tco 42-110 ps tt, 70-161 ps ss_hot, 25-79 ps ff_cold, 67-158 ps ss_cold; the flow's SDC
       not yet
   * - R9
     - one baseband pole left 10-13 mV of 5 GHz ripple
     - binding row (cold lock)
     - two poles at about 200 MHz (mixer load MIM, bbamp rppd + cmim) and a third near 600 MHz;
       bench `mixbb` prints the ripple
     - 0.48 mV tt, 0.38 mV ss_cold (under 1 mV); other corners not yet
   * - R10
     - single-instance pairs: offsets of 11 mV and 1.5-4 VREF
     - binding rows (offsets)
     - sampler, bbamp and mixer RF and quad pairs are four instance lines each; 5-bit trim per
       comparator, searched by the logic at wake-up (two VREF codes for the threshold
       comparators, so the trim's slope cancels)
     - bench offset (16 mismatch samples, the trim search in each): outside CI, `make offset`
       (over an hour of CPU a sample); rows sampler_offset and pd_offset pending; the logic
       bench's calibration case with an offset past the trim's reach passes
   * - R11
     - frequency search and lock took 17-26 us
     - binding row (cold lock)
     - band search upward over short windows, DAC search with windows lengthening as the step
       shrinks, stopping within +-3000 ppm; FD on u squared (F8)
     - bench model prints each phase: cold lock, worst of ten runs, 12.2 / 10.1 / 8.6 / 11.4 us
       at tt / ss_hot / ff_cold / ss_cold (calibration 2.5 to 3.4 us of it; CI at 4f2de77)
   * - R12
     - The whole receiver has no operating point; ngspice dropped rx_top's vdd port, so the 1.2
       V domain floated; group runs pointed at cml2cmos.
     - binding rows (PRBS, energy, every lane row)
     - Supply ports first in rx_top (no {vdd} node in the expanded listing). The operating
       point: see F5 (composed groups, every node tied, then released), so no ramped
       power-up is needed. A faster bias (100 uA gate-line diode, a start-up released by a
       mirror replica) settled in 7.7 to 13.5 ns but, with R13's collector drop, broke the
       block decks' operating points (F10) and was taken back out.
     - lane at all four corners: pass 1 reaches a running CK and dividers, supply currents
       printed (energy); bench `bias` prints bias_settle_ns: 93 to 128 ns, row bias_settle
       (10 ns) pending with three attempts
   * - R13
     - Bias helper followers at VCE 1.64 V (tt) and 1.71 V (ff_cold); mixer follower tail near
       1.6 V with signal.
     - reliability (BVCEO)
     - Mixer RF follower tail: 3 kohm in series with its collector (1.35 V at ff_cold, full
       swing). Helpers: a collector drop (a diode-connected npn13G2 under vcc) met the rule
       but broke the block decks' operating points at ff_cold in three attempts (F10); the
       cell is as before.
     - bench `vce` (full channel swing through the channel into the CTLE and its loads, boost
       0 and 7) with row vce_max at ff_cold: pending on the helpers (1.71 V)
   * - R14
     - At ss_cold the latches' clock pair and tail share about 1.13 V: VCE 0.559 V against 0.6
       V; pi 0.517 V, vco 0.597 V.
     - binding rows at ss_cold (PRBS)
     - At full channel swing the sampler's least VCE (0.501 V) was on the slaves' and the
       retime latch's data pairs, whose VCE is their VBE less the swing, and each clock crossing
       took 50 to 60 mV more (the tail node refilled through the loads). The slaves and the
       retime latch are now rlatch, one data device a side (70 mV more VBE); two thirds of the
       clock reach the latch bases (a shallower tail dip, and room for the masters' clock
       pairs); the clock bias divider is stiffer, at about 0.63 vcc (notes, Sampler and
       demultiplexer). pi and vco not reworked.
     - bench `vce`: the sampler 0.619 V switching and 0.498 V tails at ss_cold, 1.040 V
       largest at ff_cold; row vce_min_switch still pending on the mixer and baseband
       amplifier; benches `sampler`, `demux` and `pi` in the notes; pending r3-ss-cold for
       pi and vco
   * - R15
     - demux14, cml2cmos and demux15 never simulated with their real neighbours.
     - binding rows (PRBS)
     - Bench `demux` loads demux14 with the nine real cml2cmos into demux15's input gates;
       bench `demux15` is driven from real dlatches (CK/4 from div2's slave latch). The lane
       runs them together: it met the CK/4 converter's faults on its real drive (F6, F9).
     - benches `demux` and `demux15` at every corner in CI with rows demux_s1_setup/hold (50
       ps), demux_s2_setup/hold (100 ps), demux_ck_duty, demux15_setup/hold, demux15_ck_duty
       (45 to 55 %); demux15_hold 47 ps at ss_hot and 64 ps at ss_cold (pending)
   * - R16
     - The rl bench's operating point failed at tt, so return_loss failed in every CI run.
     - binding row (return loss)
     - gminfactor=3 in the bench (F7).
     - bench rl at every corner in CI: met
   * - R17
     - The lane costs about 6 CPU s a bit at a forced 2 ps step; four corners about 2 CPU
       hours.
     - CI time
     - The passes give a 10 ps output grid and leave the step under it to the truncation-error
       control, within a 5 ps limit (F5); pass 2 ends four words after the first (160 bits);
       block decks run four side by side at the same limit.
     - lane at four corners: CPU s a bit in the README (3.5 to 5.8); CI wall time and the
       2-core estimate in the README
   * - R18
     - Two document folders and a split review table; unrolled control blocks.
     - records
     - One doc/ folder and this one table.
     - read at the next review; bench mixbb's VREF steps are still unrolled
   * - R19
     - The CK duty shift at interpolator codes 0 and 15 is not explained by the sampler's CK
       load; rx_top and the mixbb bench wire the sign comparators differently.
     - binding rows (eye)
     - The shift is a start-up transient of bench pi: its clock sources started at one level,
       so the operating point charged every AC coupling of the CK loads, and their discharge
       offset CK over the measuring window (odd about mid code, as CK is I at code 0 and -Q at
       15). The sources now start at mid level. mixbb ties both sign comparators to thn, as
       rx_top does.
     - bench pi prints CK duty per code; bench mixbb at tt and ss_cold (VREF under clocking
       14.7 / 11.6 mV, 0 / 1 comparator errors)
   * - F1
     - A divider's output must drive both an upper (data) input of the other latch and a lower
       (clock) input of the next stage. With one CML level and no follower inside a stack, no
       common mode serves both at ss_cold.
     - binding rows (PRBS)
     - Clock inputs of slatch and dlatch are AC-coupled inside the latch (cap_cmim into the
       clock-pair bases, biased at about 0.65 vcc), so every CML signal between blocks is at
       the upper level.
     - bench `demux` (dividers and demux14 at tt), bench `sampler`
   * - F2
     - Tail collectors kick the shared bias lines, and the bias cell's helper follower only
       sources current, so the lines pump up (tail current +25 %).
     - binding rows (PRBS)
     - A 1 kOhm + 216 fF filter on each latch's tail base.
     - bench `sampler` at ss_cold
   * - F3
     - A DAC range of 10 bits at 60 ppm (6.1 %) does not cover 1.3 band steps plus the drift
       with temperature at fixed codes (the second review's case 2).
     - binding rows (lock, PRBS)
     - 12-bit DAC (port change below), 16 to 19 % range a band at tt.
     - bench `vco`; the drift table in the notes
   * - F4
     - demux14's q0-q3 close on the CK/4 fall, q4-q7 on its rise; sampling all on one edge
       catches q0-q3 as they change.
     - binding rows (PRBS)
     - demux15 samples d0-d3 on the ck fall and retimes them.
     - bench `demux15`, 0 errors at all four corners
   * - F5
     - The whole receiver's operating point does not converge (gmin stepping, source stepping
       and ngspice's transient fallback fail), though every group of blocks converges alone.
       The npn13G2 self-heating (NaN in the VBIC temperature limiter from wild iterates), the
       bistable latches and demux15's dynamic nodes make the homotopies fail. Holding every
       node through .ic costs ngspice a search of every node's column for each held node at
       every iteration (about 2 s an iteration for the receiver).
     - binding rows (PRBS, energy, every lane row)
     - The lane computes the operating point of each group in rx_top's hierarchy, then ties
       every node of the receiver to the composed state through a 1 ohm switch that opens over
       1 ps from 1 ps on (1 Tohm open). Both passes at a 5 ps step limit: at 10 ps, pass 2
       stopped twice on a NaN at the same instant.
     - lane: the groups converge at tt (about 3.5 CPU minutes), the tied operating point in
       about 110 iterations, pass 1 (7 ns) and pass 2 (29.5 ns) run to the end at tt
   * - F6
     - The CK/4 cml2cmos compared nl and nr each with a fixed inverter threshold, while their
       balance point moves with the input's common mode; on its real drive in the receiver
       (0.18 V a side around vcc - 0.15 V) it never toggled, and the lane's clk250 stayed
       still.
     - binding rows (PRBS)
     - Two comparators (nl against nr, nr against nl, 60 uA each, 6 kohm loads) drive the
       set-reset latch, so the common mode moves neither crossing.
     - lane at tt (ck4 toggles every CK/4 period, rows prbs_tt and bits_tt); bench `demux15`
       at the four corners, outside CI (notes); margin at the lane's other corners: pending
       c2c-margin
   * - F7
     - The rl bench's operating point failed at tt (dynamic gmin stepping at its default factor
       of 10).
     - binding row (return loss)
     - `gminfactor=3` in the bench.
     - bench `rl` at every corner in CI: 15.5 / 14.6 / 15.9 / 14.9 dB at tt / ss_hot / ff_cold
       / ss_cold
   * - F8
     - The frequency detector counted quadrant steps of u = a + jb. The data's random sign
       turns u by half a turn at random, so steps of u follow the data: on the model, net
       steps even had the wrong sign from 1000 to 4000 ppm, and cold lock never came.
     - binding rows (cold lock, re-lock)
     - The decoder counts quadrant steps of u squared (real part sgn(a - b) sgn(a + b),
       imaginary part sgn(a) sgn(b), the octants of u), which the data's sign leaves alone.
     - logic bench (cold lock at +-300 ppm, re-lock); decoder unit bench; model rows
       cold_lock and relock at every corner
   * - F9
     - At ss_hot the CK/4 cml2cmos never toggled on its real drive: its comparator outputs
       were slow ramps under a 0.78 V top, and the late-skewed reset inverter never flipped
       the latch; with the drive scaled to 0.8 it failed at every corner.
     - binding rows (PRBS at ss_hot)
     - Faster mirrors (1u/0.13u), smaller input pMOS (a higher top), reset nMOS 0.7u with 4 fF
       on its output for the duty.
     - lane at ss_hot (word clock runs); bench demux15 at four corners (duty 45.7 to 49.8 %)
   * - F10
     - The bias rework of R12 and R13 (a self-heated diode as the only DC path into the
       helpers' collector node, reference collector resistors, a start-up loop) left the
       block decks that the model and the lane run at every corner without an operating
       point (front-end decks first; with the diode's current bounded, every VCO deck at
       ff_cold).
     - CI (block runs of the model and the lane)
     - Taken back out after three attempts (notes, Input and bias); R12's settling and R13's
       helpers stay pending.
     - the model bench's block decks at four corners in CI
   * - F11
     - The lock window also asked the FD's net steps to stay within 1 a window. At true lock
       the measured CTLE output's spectrum makes u turn one way more than the other, so
       re-lock came late (up to 4.1 us) and lock was lost in run, on the measured parameters.
     - binding row (re-lock)
     - The lock window checks the PD sum and the quadrant balance; the frequency window keeps
       the FD.
     - model rows relock and cold_lock; the model's drift run holds lock over 78 K at tt
   * - F12
     - The model's eye is linear in the pulse response, while the transistor front end is
       not: at the transistor lane's own instants at tt the linear prediction gives 93 mV and
       the transistor 131 mV.
     - row model_eye
     - The model's eye lay above the transistors' (the CTLE output at the trained boost is
       narrower on data than the sum of its AC pulse; a fitted cubic expands at boosts 3 and 4,
       so no memoryless law carries between boosts): the lane corrects the trained boost's pulse
       by least squares on a PRBS7 transient of the front end at that boost, and the model's eye
       and baseband runs take it (notes, Link model).
     - row model_eye. CI at 80fd21e: 15.5 / 8.8 / 18.1 / 13.3 % at tt / ss_hot / ff_cold / ss_cold, met
   * - S1
     - The dead zone drops a sample when either \|a\| or \|b\| is under VREF. Woken from idle
       with the kept integrator within 2 ppm and u at 0 or 90 degrees (45 degrees from lock), b
       or a sits near zero, so nearly every sample is dropped, the FD sees no quadrant change,
       and the phase drifts only 3.6 degrees a microsecond: re-lock misses 2 us. About 11 % of
       starting phases lie within 5 degrees of such a spot, and a re-lock bench that starts
       from a few phases passes.
     - binding row (re-lock)
     - The PD drops a sample only when both \|a\| and \|b\| are under VREF; the FD keeps the
       stricter rule (decoder in rtl/).
     - Row relock taken as the worst over nine starting phases spanning 180 degrees, on the
       model: 1.216 us at every corner (CI at 4f2de77)
   * - S2
     - Bands 4 % apart and ten DAC bits at 60 ppm or less leave at most 1.1 % between a lock
       made mid-overlap at 27 C and the end of the DAC. Warming to 105 C slows the resistor-loaded
       ring by about as much as rppd rises, the DAC runs out and lock is lost; kept
       codes fail the same way after idle. Every row runs at one temperature.
     - binding rows (lock, PRBS)
     - The DAC has 12 bits: each band's range (16 to 19 % at tt) covers 1.3 band steps plus the
       measured drift at fixed codes from 27 C to 105 C and to -40 C (up to -4.7 % and +3.5 %)
       and 0.4 % of supply, with LSB at most 52 ppm. The logic prefers the most centred band.
     - Bench ``vco``; the model's drift run (0.1 K/us over 78 K while locked): held at tt
       (DAC 2219 to 3500); drifting towards -40 C on the hand-made file drops lock twice
       (pending drift-lock)
   * - R20
     - VREF sat at 0.8 to 0.85 of a_rms at boost 0 on the measured blocks, so few decisions
       passed the dead zone, the FD aliased, ff_cold never locked at -300 ppm and more channel
       loss stopped lock.
     - binding rows (cold lock, PRBS at ff_cold)
     - a_rms raised rather than VREF lowered (P1): the mixer and bbamp out of saturation with
       the gain made up after the shift (R26), thresholds 10 % lower, on rhigh so that VREF
       tracks the baseband's gain over temperature; the mixers', bbamps' and vrefgen's tails on a
       line proportional to absolute temperature (cell ptat), so that the baseband's gain holds
       hot (notes, Clock recovery baseband, attempt 3 for vref_ratio)
     - bench model prints cold_vref_ratio, vref_ratio, fd_pullin_ppm and the cold lock of five
       seeds at +300 and -300 ppm, each run; project rows vref_ratio (0.25 to 0.4, every
       corner) and cold_lock_18db (tt); bench vce prints a_rms and vref_ratio on transistors.
       CI at 0bd9182: cold lock 12.18 / 10.57 / 8.49 / 11.39 us at tt / ss_hot / ff_cold / ss_cold, 12.18 us on the 18 dB ladder (tt), FD pull-in 6000 ppm; vref_ratio 0.267 / 0.359 / 0.267 / 0.339, met at every corner (0.38 / 0.56 / 0.31 / 0.33 at 4f2de77)
   * - R21
     - The logic bench ran on one hand-made parameter file with 2.7 times the measured a_rms.
     - binding rows (lock)
     - The lock cases also run on measured files of tt and ff_cold, committed as generated
       test inputs (tests/cases, with their generator and the run that made them).
     - bench logic (CI): 0 failures in its cases on all three files
   * - R22
     - The model's pulses were 7 to 12 % low: linear interpolation of an AC sweep 296 MHz apart
       near 5 GHz, where the channel's delay turns the phase 110 degrees between points.
     - row model_eye
     - Bulk delay out before interpolation, magnitude and phase interpolated, a 16 ns FFT; the
       front end's delay and gain at the specified swing from a PRBS7 transient (notes, Link
       model). The lane's trained pulse is built the same way.
     - unit test on a delayed two-pole response (0.04 % against 8.5 % before); row model_eye.
       CI at 80fd21e: model_eye 15.5 / 8.8 / 18.1 / 13.3 % at tt / ss_hot / ff_cold / ss_cold, met (F12)
   * - R23
     - Interpolator and LO Q delays were wrapped at 200 ps and applied in seconds at the
       model's frequency.
     - binding rows (lock phase, eye)
     - Phases kept as fractions of the measured LO period and applied at the model's own
       frequency; all sixteen codes measured in one run at the lock band.
     - unit test with a 193.8 ps period; the model's parameter files carry pi_phase for every
       code
   * - R24
     - The mixer's conversion delay came from one small tone where the chain is linear; the
       transistor PD sat 8 to 16 ps from the model's lock phase.
     - binding rows (lock phase)
     - The model's mixer carries delay against RF amplitude from PRBS7 at the CTLE outputs of
       boosts 0, 3 and 7 on the interpolators' LO; the gain is taken over the whole run (a 3 ns
       window's gain followed PRBS7's lines beside the LO; notes, Link model). The lane launches
       each bit the model's whole delay before its own CK edge, and its far end idles balanced
       (idling low held y off balance through the mixers' RF coupling into the data and set
       means of 28 to 45 mV on a and b; notes, Lane and Clock recovery baseband).
     - project rows pd_balance (within +-0.2) and pd_phase_err (under one interpolator step) at
       every lane corner. CI at 0bd9182: pd_phase_err +0.83 / -0.90 / -1.25 / -0.44 ps at tt / ss_hot / ff_cold / ss_cold, met; pd_balance -0.41 / +0.21 / +0.42 / +0.10, missed at tt, ss_hot and ff_cold (pending, three attempts in the notes; on PRBS7 u lies close to one line, so the balance takes nearly one sign a few ps from 45 degrees)
   * - R25
     - Bias beta-helpers at VCE 1.73 V and references at 1.66 V at ff_cold; references at 1.68
       V at ss_cold, where no row looks.
     - row vce_max
     - Not yet: a collector drop met the rule but broke the block decks' operating points in
       three attempts (F10); the bias work takes it.
     - row vce_max at ff_cold (pending); a project row for ss_cold is not built yet
   * - R26
     - Mixer and bbamp saturated at the specified input (bbamp input pair 0.31 V, RF pair 0.43
       V, quad 0.46 V at ss_cold).
     - rows vce_min_switch, vce_min_tail
     - nMOS mixer tail, the RF pair's bias one VBE and a quarter of the rest of vcc, the quad's
       bases shifted 0.2 V under the LO by rsil; bbamp's inputs 0.1 V under the mixer's output
       (notes, Clock recovery baseband)
     - bench vce at ss_cold and ff_cold (CI); bench mixbb rows bb_ripple and cmp_hold at every
       corner. CI at 0bd9182 (the baseband's tails on the ptat cell): vce_min_switch 0.623 V and vce_min_tail 0.497 V at ss_cold (met); bb_ripple 0.36 to 0.88 mV (met). The larger hot current leaves the mixer quad at 0.600 V at ff_cold and, in bench mixbb at ss_hot, the RF and bbamp input pairs at 0.587 V and the mixer tail's VDS at 0.245 V, where no row reads (pending headroom-hot)
   * - R27
     - The data sampler remembers its last decision (24 mV wide with no mismatch at tt).
     - rows sampler_offset, eye
     - Not yet: neutralisation in slatch is the sampler work's.
     - row sampler_offset (pending)
   * - R28
     - The trim search's residual is one-sided, doubled on a - b and a + b by the combiner.
     - row pd_offset
     - Not yet: the nearest-code choice and d and s at unit gain are the offsets work's.
     - row pd_offset (pending)
   * - R29
     - Rows sampler_offset and pd_offset are judged by no CI run (1.5 CPU hours a sample).
     - rows sampler_offset, pd_offset
     - Not yet: the offset bench by parts is the offsets work's.
     - both rows in CI at 16 samples (pending)
   * - R30
     - CI's CPU did not fit two cores (19,070 CPU s).
     - CI limit
     - A start with fewer ties and no gmin stepping, latches composed near balance so the
       word clocks start early, a short pass 1 on the clock's blocks, pass 2 to the 34th CK/4
       rise with two settling words and a far end without breakpoints; benches demux and
       demux15 on the bias lines they use; vce's operating point by source stepping; cheaper
       block runs. Each of benches model and lane runs its own block runs (benches share no
       results: a shared cache was tried and taken out).
     - .ci/run prints its CPU seconds; the README's budget table. CI at 0bd9182: 12,996 CPU s, about 108 minutes on 2 cores at that count (14,415 at 80fd21e, 13,483 at 4f2de77 with shared block runs, 19,070 before), over the 8,000 asked (pending ci-2core)
   * - R31
     - The decoder captured the comparators on the clk250 fall, where they start to reset.
     - binding rows (lock)
     - The logic captures on the next clk250 rise (a timing rule in the logic's README); the
       model holds q from the measured clock-to-q after a rise to the same after the next.
     - bench mixbb prints the comparators' window against that rise at every corner
       (cmp_rise_setup_ps, cmp_rise_hold_ps; CI). Setup 2.7 to 3.5 ns and hold 0.41 to 1.02 ns over the four corners (CI at 4f2de77)
   * - R32
     - The lane's baseband and the model's differed (a_rms 37 / 18 / 58 mV at tt / ss_hot /
       ss_cold on the lane against about 20 mV on the model).
     - binding rows (lock)
     - The lane takes a_rms on the settled part of a and b as sqrt((var a + var b) / 2); the
       model's eye run at the lane's bits, CK period, phase and interpolator code prints its
       own over the lane's own window (a window of its own read a different part of PRBS7's
       slow baseband lines, notes, Lane).
     - project row a_rms_err (within 20 %) at every lane corner. CI at 0bd9182: 0.3 / 9.9 / 2.0 / 5.2 % at tt / ss_hot / ff_cold / ss_cold, met (at 80fd21e the row was met only through the two windows and the compressed start)
   * - R33
     - The far end was clocked from a line fitted to pass 1's CK while the VCO drifted.
     - binding rows (PRBS, eye)
     - Each bit launched from pass 1's own CK edges.
     - lane.ck_drift_ps then measures what differs between the passes; unit tests of the
       launch times. The far end is a B source's pwl of time: a pwl source's breakpoints cut
       pass 2's steps and the simulated VCO fell behind pass 1's. CI at 0bd9182: ck_drift 4.2 / 2.4 / 7.9 / 7.2 ps (8.9 / 5.2 / 13.8 / 9.0 at 4f2de77; pending ck-drift-ss-hot)
   * - P1
     - Lowering VREF to 0.3 of a_rms would leave pd_offset out of reach.
     - rows pd_offset, cold_lock
     - a_rms raised, VREF kept near 15 mV (R20); d and s at unit gain and a nearest-code trim
       belong to the offsets' work.
     - rows vref_ratio and cold_lock (CI); pd_offset waits for the offset bench in CI
       (pending)
   * - P2
     - The by-parts offset bench would compute the residual as a difference of large values.
     - row pd_offset
     - Not yet: with the offset bench by parts (R29).
     - pd_offset in CI and a recorded whole-chain cross-check (pending)
   * - P3
     - 9,000 CPU s cannot hold the whole specification at the lane's cost a step.
     - CI limit
     - As R30; the budget item by item in the README.
     - .ci/run's CPU seconds. 12,996 CPU s at 0bd9182 (pending ci-2core)
   * - P4
     - One PD zero at one boost cannot serve cold lock at boost 0 and the trained boost.
     - binding rows (lock phase)
     - The mixer's delay against RF amplitude (R24); the PD zero at the trained boost is the
       lane's check.
     - project rows pd_balance and pd_phase_err at every lane corner (as R24)
   * - P5
     - A VREF trained at wake-up does not fit re-lock in 2 us.
     - row relock
     - Idle keeps the VREF code and the trims with band, integrator and boost; re-lock checks
       nothing that was kept; a pull-in mode (proportional path only) during the wake's bias
       step.
     - logic bench checks that idle keeps them; row relock at every corner. CI at 4f2de77: re-lock 1.216 us at every corner and phase
   * - D1
     - User documents omitted the bias current and that a band kept from a cold lock fails hot
       at the slow corner, and said every run start clears the error count.
     - documents
     - Stated in the user documents.
     - none (documents)
