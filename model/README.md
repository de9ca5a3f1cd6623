# Link model

The link model is a bit-by-bit simulator of the slice at 32 time steps a UI (3.125 ps at
10 Gb/s). Each block is one C++ class with its equation beside it, and the Verilated
`alfiq_logic` runs inside the loop unchanged. It is clocked by the model's clk250 and by a
125 MHz clk_ref, and its codes reach the blocks on the next time step. The model is a
time-stepped loop with closed-form blocks, not a circuit simulator. Every figure it prints
comes from the model and says so in its run's first lines.

## Blocks

| block | class | equation |
|---|---|---|
| far end | `FarEnd` | PRBS7 (x^7 + x^6 + 1, first bit the register's top bit), bit k launched at t_k = k T, T = UI / (1 + ppm 1e-6), s_k = +-1 |
| channel, term, CTLE | `FrontEnd` | y(t) = sum_k s_k h_boost(t - t_k), h linear between its samples; y = 0 in squelch; A_boost = sqrt(2 integral h_boost^2 dt / T), the tone of the power random bits give y; on the link's steps (the pulse's own sample step) each bit's pulse goes once into the samples ahead when it is launched (overlap-add) |
| mixers and bbamp | `Mixer` | a = G(A) LPF2[y(t - tau(A)) LO_I] + o_a, b alike with LO_Q; LPF2 = two real poles p1, p2; LO_I = sin(phi), LO_Q = sin(phi - 2 pi q); G and tau linear in A between the measured amplitudes, held beyond them; A = A_boost |
| comparators | `Comparators` | ah: a > V(vref) - s (t_ah - 16) + o_ah + n; al on -a, bh and bl on b alike; d: a - b > -s (t_d - 16) + o_d + n; s: a + b > -s (t_s - 16) + o_s + n; on a and b at the clk250 rise, q from the rise + t_cq to the next rise + t_cq |
| VCO | `Vco` | f(band, dac) from the measured points (below); phi += 2 pi f (1 + drift) dt + 2 pi f sigma_T sqrt(f dt) n |
| interpolator | `Interpolator` | CK phase = phi - 2 pi d(pi), d in LO periods measured at every code (unwrapped in code order), so it holds at the model's own VCO frequency |
| divider | `Divider` | clk250 toggles on every tenth CK rise (CK/4, then /5); held high while rx_rstn is low |
| sampler | `Sampler` | on CK rise y(t + t_ap,rise) > o + n; on CK fall y(t + t_ap,fall) > o + n |
| demultiplexer | `Demux` | the word launched on the clk250 fall at CK rise m holds the bits of CK periods m - L - 20 to m - L - 1; q[5i + j] = serial bit 8j + i |
| loop | `Link` | the time step, the clock edges in time order, the logic's evaluation |

The mixer carries its gain and conversion delay against the RF amplitude: the describing function
on data, which we chose over a memoryless compression fitted to tones. They are measured in the run
that measures the clock phases, on the LO the interpolators give the mixers: y, which the sampler and
both mixers share, carries PRBS7 through the CTLE pulse of boosts 0, 3 and 7, a third of the run
each, and the measured u = a + jb is fitted by K u0, u0 being the model's own baseband of the same y;
G = |K| and tau follows from K's angle. A is the boost's equal-power tone amplitude, and the model
takes G and tau at A_boost of the boost in use. Tones at the LO's rate as large as the CTLE output put
all their power at DC and saturate bbamp (at tt a 0.1 V tone gave a gain of 6.5, a small one 16), and
trapezoid LO sources at the mixer's pins gave 16.5 on data where the receiver's own LO gives 12.8
(design notes, Link model).

The pulses are the AC responses with the channel's delay taken out before interpolation, then
moved and scaled by the front end's delay and gain on PRBS7 at the specified swing with the
sampler's CK running (one transient at boost 0, the same for every boost): the AC sweep linearises
the sampler about the operating point its AC-coupled clock inputs give at DC, and the CTLE output
of the transient came about 10 ps later and 2 to 3 % lower (design notes, Link model).

The VCO table is linear in the DAC code between a band's measured points. A band measured at
one code takes the relative curve of the nearest band measured at two codes or more, and
between measured bands ln f is linear in the band. The mixer poles are stepped exactly for an
input held over the step. The comparators decide on a and b at the clk250 rise, and their
outputs change a clock-to-q delay later and hold until the same delay after the next rise,
as the comparator's SR latch holds them through its reset; the logic captures them at the
next rise (a decision not settled by then stops the run). demux15 launches the word at the
clk250 fall. clk250 stops while pd is high (the VCO is off), and the VCO restarts from the
phase it stopped at.

### Block runs

benches/blocks.py measures the blocks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(bench model, and the lane before its passes), `SWEEP_RUNS` ngspice runs side by side (4; the
environment variable of that name sets it), independent measurements at once. Each figure is taken
at the swing the block sees in the receiver.

| measurement | runs | what it gives |
|---|---|---|
| VCO | band 0 and 8 at mid code; the bands either side of 5 GHz by ln f; both DAC ends of the one the logic keeps; 2 ns each at a 5 ps step limit, read from 1 ns, KLU | `vco` |
| front end | AC per boost (channel, term, CTLE, sampler and mixers as loads); one transient at boost 0 with PRBS7 at the specified swing and the sampler's CK running (KLU) | `pulse_b0` .. `pulse_b7` |
| clock phases and mixer | one run at the kept band and the DAC code for 5 GHz, with the receiver's clock loads: codes 0 to 15 in Gray order, 0.7 ns each; y carries data through the pulses of boosts 0, 3 and 7 (the gain fitted over the whole run, the delay over each boost's window) | `pi_phase`, `lo_q_phase`, `mixer_tone` |
| baseband at rest | operating point of both mixers, bbamps and the combiner, LO held one way, RF pair balanced | `mixer_offset` |
| baseband poles | AC, RF to a, LO one way, fitted from 40 MHz | `mixer_poles` |
| VREF | an operating point a code, in one deck (a control loop over the codes) with vrefgen's own bias line | `vref` |
| comparator | a ramp across +-60 mV at trims 16 and 20, 60 decisions at 250 MHz, step under 50 ps | `cmp_offset`, `trim_step` |
| apertures | bisection, 5 runs, each a rise and a fall test from rest, CK from mid level, with the sampler's and divider's bias lines | `aperture` |

CPU of the block runs at tt, one thread a run, on a loaded machine (a run's CPU moved by up to 20 %
between repeats); the first two columns from runs /work/runs/model/before_tt and final_tt, the last from
/work/runs/cpumodel/final_tt (design notes, Link model, for ss_hot and what was tried):

| measurement | first: runs, CPU s | then: runs, CPU s | now: runs, CPU s |
|---|---|---|---|
| VCO | 10 x 3 ns, 225 | 5 x 2 ns, 74 (7 at ss_hot, where the first guess of the target's bands was one short) | 5 x 2 ns with KLU, 59 |
| front end, AC | 8, 60 | 8, 49 | 8, 30 |
| front end at the specified swing | - | 1 x 5.4 ns, 50 | the same with KLU, 32 |
| mixer (tones) and baseband poles | 3 x 8 ns + 1 AC, 66 | in the clock-phase run; 1 AC, 1 | the same, 2 |
| clock phases | 4 codes, 4 x 2.5 ns, 152 | 16 codes and the mixer, 1 x 12.8 ns, 167 | the same, 183 |
| VREF | 8, 13 | 8, 10 | 1 deck, 2 |
| comparator | 2 x 240 ns at a 20 ps step, 67 | 2 x 240 ns under 50 ps, 22 | the same, 30 |
| apertures | 10 x 2.6 ns, 106 | 5 x 2.3 ns, 34 | the same with two bias lines, 17 |
| all | 690 | 406 (582 at ss_hot, run /work/runs/model/final_ss_hot) | 353 (487 at ss_hot, run /work/runs/cpumodel/final_ss_hot) |

## Noise and jitter

| source | value | seed |
|---|---|---|
| VCO white period jitter | 100 fs rms (a ring at -90 dBc/Hz at 1 MHz from 5 GHz) | `--seed` x 7 + 2 |
| comparator input noise, each decision | 1 mV rms | `--seed` x 7 + 1 |
| sampler input noise, each decision | 1 mV rms | `--seed` x 7 + 3 |
| far-end jitter, channel noise | none | |

The eye run is noiseless. `--jitter-fs` and `--noise-mv` change the first three.

## Parameters

One key a line, SI units except the clock phases (in LO periods), `#` comments; `vco`, `pi_phase`
and `mixer_tone` repeat. A missing key, a garbled value
or a wrong count of values stops the run with exit code 2. `tests/cases/params_tt.txt` is a
hand-made typical file for tests (its pulses are a stand-in, written by
`tests/cases/make_params_tt.py`). The measured file comes from the block benches at the
corner.

| key | values | measured by |
|---|---|---|
| `corner` | name | |
| `ui`, `pulse_step` | s | |
| `pulse_b0` .. `pulse_b7` | differential CTLE output, V, for a one-UI pulse of +0.4 V at the far end, every `pulse_step` from its launch | channel, term and CTLE per boost (AC, delay out before interpolation), moved and scaled by the front end's delay and gain on PRBS7 at the specified swing |
| `mixer_tone` | A, G, tau: the RF amplitude (V, the equal-power tone of a boost's CTLE output), the gain (V at the comparator input per V of y x LO) and the conversion delay (s) there; one line an amplitude, one or more | mixer and bbamp on the interpolators' LO, on data through the CTLE pulses of boosts 0, 3 and 7; the block runs write one gain for all amplitudes (a 3 ns window does not resolve it; design notes, Link model) |
| `mixer_poles` | p1 p2, Hz | mixer and bbamp, RF to a with the LO switched one way, above the RF coupling's 16 MHz corner |
| `mixer_offset` | o_a o_b, V at the comparator inputs | mixer and bbamp at rest (systematic part only; mismatch is the offset bench's) |
| `lo_q_phase` | LO Q's rise after LO I's, LO periods (within one) | clkbuf and the LO interpolators, with the receiver's clock loads |
| `vref` | 8 values, V | vrefgen |
| `trim_step` | V a trim code | comparator |
| `cmp_offset` | ah al bh bl d s, V | comparator (0 without mismatch) |
| `cmp_clk_to_q` | s from the clk250 rise to q, the slowest decision of the threshold runs | comparator |
| `vco` | band, dac, Hz; one line a point, at least one band at two codes | VCO and idac |
| `pi_phase` | code, LO periods from LO I's rise to CK's rise (within one); every code 0 to 15 | interpolator, one run at the band the logic keeps, with the receiver's clock loads |
| `aperture` | rise fall, s after CK's crossing | sampler |
| `sampler_offset` | V | sampler |
| `demux_latency` | CK periods from the sampler's decision to demux15's launch | demux14, demux15 |

## Runs

`model/alfiq_model RUN --params FILE [--name value ...]`, built by `make model`
(C++17, -O2, the standard library and Verilator's runtime). Every run prints its parameter
file and the noise it assumes on its first lines, then figures as `name = number`. A lock
that is never reached is printed as its time-out with a line saying so. Exit code 2 means the
run could not complete (a missing parameter, an unreadable file, a bad option).

| run | what it does | figures | CPU (tt, one core) |
|---|---|---|---|
| `cold` | reset, start, cold lock at +ppm and -ppm (`--ppm 300`) at seeds 1 to `--seeds 5`, CTLE at boost 0 as the logic leaves it; locked must rise and stay high over `--hold-us 2`; `--trace FILE` writes the +ppm run of seed 1 | `cold_lock_us` (worst of all), `cold_lock_p300_us` and `cold_lock_m300_us` (worst of the seeds), each run's `cold_lock_p300_s1_us` and `cold_lock_phase_<step>_p300_s1_us` for calibration, band, dac, fd and phase, `search_f_max_ghz` (highest VCO frequency up to the end of the DAC search), `cold_a_rms_mv`, `cold_vref_mv`, `cold_vref_ratio` (a and b at boost 0 from the FD's start until locked, mean over the runs) | 15 s |
| `pullin` | the FD's pull-in: a cold start at 0 ppm, then at the FD step's start the VCO moved to run the trial's offset off the data; a trial passes when locked rises before the logic's own time-outs with CK within 100 ppm of the data over the next 0.5 us; offsets of `--pullin-step 1000` up to `--pullin-max 6000` ppm on each side, each side stopping at its first failure; the trials' cold start is one run (same seed, 0 ppm), and each trial goes on in a child process forked at the FD step | each trial's `fd_pullin_<p,m>N_us` (FD start to lock), `_error_ppm`, `_pass`; `fd_pullin_ppm`, the largest offset passed on both sides | 4 s |
| `relock` | cold lock and training at +300 ppm, then `--phases 9` times: idle 1 us, wake with CK moved 0 to 180 degrees of a CK period from the phase held before idle; the logic takes idle in run only, so a lock lost before the idle command ends the run with the step it was in | `relock_us` (worst), `relock_<degrees>deg_us` | 7 s |
| `drift` | lock and training at 0 ppm, then the VCO drifts at `--ppm-per-kelvin -596` times `--kelvin-per-us 0.1` over `--kelvin 78` (27 to 105 C) | `drift_lock_held`, `drift_held_kelvin`, `drift_dac_low`, `drift_dac_high`, `drift_band`, `drift_ppm_per_us` | 60 to 70 s |
| `train` | lock, boost and interpolator sweep and run at 0 ppm, then 2 us measured | `code_band`, `code_dac` (mean), `code_boost`, `code_pi`, `code_vref`, `lock_phase_ps`, `lock_delay_ps`, `f_ck_hz`, `baseband_angle_deg`, `a_rms_mv`, `vref_mv`, `vref_ratio` (VREF over a_rms at the trained codes), `pd_kept_share`, `fd_kept_share` (decisions with \|a\| or \|b\|, and both, over VREF), `word_bit_errors` in `word_bits_checked` | 6 s |
| `train-drift` | `train` and `drift` from one cold start and training (the same seed at 0 ppm): the training runs once, `train`'s measurement goes on in a child process forked there, then the drift | those of `train` and `drift` | 65 s |
| `eye` | open-loop, noiseless: bits at `--ck-period` / 2, CK rises at `--lock-phase` + j P and falls half a period later, instants at the apertures, `--boost`; `--bits FILE` (0 and 1) or PRBS7 of `--bit-count 254`; the baseband on the same bits with LO I rising `--pi-code`'s interpolator phase before CK (phi = 2 pi (t - lock phase) / P + 2 pi d(code)), read from ten time constants of the slower baseband pole after the first instant all of whose bits lie in the sequence | `model_eye_mv`, `eye_instants`, `model_a_rms_mv` = sqrt((var(a) + var(b)) / 2) (the lane's and the baseband bench's definition), `model_baseband_angle_deg` (angle of u from the mean of u^2 with the means out, mod 180) | under 0.1 s |

The drift of -596 ppm/K is the vco bench's band 15 at fixed codes between 27 and 105 C
(-4.65 %); from 27 to -40 C it moved +3.49 % (`--kelvin -67 --kelvin-per-us -0.1
--ppm-per-kelvin -521`). The slew of 0.1 K/us is far faster than a die heats. At 0.2 K/us the
logic declared lock lost with the DAC in mid range (the loop's tracking), so the default slew
keeps the run a test of the DAC range.

a_rms is sqrt((var(a) + var(b)) / 2) of the comparator inputs at the comparators' decisions,
the definition the transistor lane uses on its a and b.

CPU times are from bench model at tt (its run folder's `model_cpu_<run>_s`, on a machine
loaded with other simulations, so upper figures); a run that never locks takes up to its
time-out, about 6 s a run for `cold`. At tt the bench also runs `cold` on a copy of the
parameter file whose pulses come through the ladder made with 18 dB at 5 GHz
(`params_channel_18db.txt` in its run folder; figures `cold_lock_18db_...`, about 15 s). The bench runs
`cold`, `pullin`, `relock` and `train-drift`.

### Lock phase

Bit k of the far end is launched at t_k = k T (its pulse starts there). A CK rise samples the
bit whose pulse has its middle (the middle of the span over half its peak) nearest the
sampling instant, the rise plus the rise aperture. `lock_delay_ps` is the mean time from that
bit's launch to the CK rise, and `lock_phase_ps` is the same modulo 2 UI: the lane launches
bit k at t_rise - lock_phase_ps - 2 UI m for a whole m of its choice. The CK fall after that
rise samples bit k + 1.

## Tests and benches

| command | what it runs |
|---|---|
| `make model-test` | the blocks and the measurements on signals with known answers, with a small stand-in PD loop in the test alone (tests/model/model_test.cpp) |
| `make logic-bench` | the logic's self-checking bench (tb/logic_bench.cpp) on the model, from `build/params_tt.txt` when it is there |
| `bash tb/logic.sh` | sign-off bench `logic`: builds the model and the bench with Verilator, runs every case on `tests/cases/params_tt.txt` and the lock cases on `tests/cases/params_measured_tt.txt` and `params_measured_ff_cold.txt`, then `make reset-test`; prints `failures` (all), `failures_stand_in`, `failures_<corner>_measured`, `cases`, `reset_unknowns` |
| `make lock` | `cold` and `relock` at tt, and doc/training_tt.png of the +300 ppm cold lock |

The logic bench's cases are cold lock at +300 and -300 ppm (locked within 20 us, no failure
status, u held at 45 degrees, CK at the data rate, the sweep ending in run, trims and DAC off
their ends, the logic's PRBS count and the word output error-free over 3 us), re-lock from
idle at 0, 90 and 180 degrees (within 2 us, no calibration, search or sweep, codes kept:
band, boost, interpolator, DAC, the VREF code and the six trims, in idle and after), a
comparator offset of 60 mV past the trim's reach (calibration failed with ah alone, within
its time-out, stopped with pd high), a reference at 187.5 MHz out of every band's reach
(search failed, highest band 15, stopped), and register writes out of range (refused,
unchanged, refused bit set and cleared), all on the hand-made file; the cold lock and
re-lock cases run again on each measured file (`tests/cases/params_measured_<corner>.txt`,
copies of bench model's parameter files made by `tests/cases/make_params_measured.py RUN_FOLDER`,
which names the run folder, its bench, corner and commit in the copy's header). A check that
fails is counted in `failures`, which row logic_bench takes; `failures_stand_in` is the
hand-made file's part alone.
