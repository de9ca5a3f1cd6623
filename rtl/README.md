# ALFIQ logic

The logic takes demux15's 40 bits and the six comparator decisions at clk250 and returns
the 80-bit word on clk_word, which it makes itself as clk250 / 2. It closes the clock
recovery loop through the PD/FD decoder and a second-order loop filter, and it wakes the
slice up with a sequencer on clk_ref (125 MHz) that calibrates the comparators, finds the
VCO's band and DAC code, locks frequency and phase, and sweeps the CTLE boost and the
sampling interpolator against the PRBS7 checker. The top module is `alfiq_logic`; its ports
are those of rx_top's control and data pins plus clk_ref, rst_n, the word and a register
port.

## Clocks and crossings

Three clocks run inside. clk_ref carries the registers, the sequencer and every search
window. clk250 captures rx_data and the comparators on its rise. clk_word toggles on the
fall of clk250, so that each of its edges sits half a clk250 cycle from the rise that
launches what it reads.

### Comparator capture

The comparators decide on a and b at a clk250 rise and reset while clk250 is low; their SR
latches hold q through the reset, from a clock-to-q delay after the rise until the same
delay after the next rise. The logic captures q on the next clk250 rise, one cycle after
the rise that starts the decision.

- Timing rule: the comparators' clock-to-q, less the clock skew from their clk250 pin to the
  capture flops, lies between the flops' hold time and one clk250 period (3.5 ns at the
  timed 5.7 GHz) less their setup time. The flow takes the cmp_* input delays from the
  comparators' clock-to-q at the slow and fast corners.
- On the schematic comparator alone (circuits/cmp.sp, trim code 16, 0.5 to 20 mV of input,
  scratch runs) q settles 0.65 to 0.81 ns after the rise at ff_cold, 1.16 to 1.40 ns at tt,
  1.88 to 2.44 ns at ss_cold and 2.25 to 2.40 ns at ss_hot. At the slow corners that is past
  the clk250 fall, so a capture on the fall would take the previous decision there, or a
  changing one. On the next rise the setup margin is at least 1.0 ns at 3.5 ns, and the hold
  margin is the least clock-to-q, 0.65 ns.
- The model presents q from the clock-to-q measured by the model bench at the corner
  (`cmp_clk_to_q`, the slowest decision of its comparator runs), and the logic's unit
  stand-in from 1.3 ns, so neither relies on the order of events at an edge. The word, the loop
filter and the PRBS checker run on clk_word. For the flow, clk_word is a generated clock
(clk250 divided by 2 at its falling edge) at register `clock_word` of instance
`word_clock`.

Every crossing between clk_ref and the clk250 side is one of the following.

| crossing | direction | method |
|---|---|---|
| rst_n release | to clk_ref and to clk250 | reset synchroniser: asynchronous assertion, two-flop release |
| soft reset | clk_ref registers to the rest of clk_ref | reset synchroniser |
| rx_rstn (demux15 reset) | clk_ref to clk250 | held with rst_n in the clk250 reset synchroniser |
| clk250 edge count | clk250 to clk_ref | 14-bit Gray counter, two-flop synchroniser |
| PD sum, FD net steps, quadrant balance | clk250 to clk_ref | 12-bit up/down Gray counters (one step a clk250 cycle at most) |
| loop settings: mode, integrator load, DAC code, gains | clk_ref to clk_word | toggle request and acknowledge; values held while busy |
| trim search pass: comparators, length, code settle; six codes | clk_ref to clk250 and back | toggle request and acknowledge; values held while busy |
| PRBS window: length, error count | clk_ref to clk_word and back | toggle request and acknowledge |
| running error count | clk_word to clk_ref | toggle request and acknowledge, repeated; carries the clear |
| dac output | clk_ref or clk_word | output select by a clk_ref register; it drives the current DAC only, no register |
| trim outputs | clk_ref or clk250 | output select by a clk_ref register, set while a calibration pass runs; they drive the comparators' trims only, no register |

The latency from the clk250 rise at which the comparators sample a and b to the dac output
is 2.25 word clocks for the later decision of a pair and 2.75 word clocks for the earlier
one (capture on the next rise, decoding on the rise after, then the loop filter's two
registers on clk_word).

## Decoder and loop filter

The decoder makes one decision a clk250 cycle, so two reach the loop filter each word
clock. The PD decision is +1 when sgn(a - b) equals sgn(a + b) (that is |a| > |b|) and is
kept unless all four threshold comparators are low. The FD keeps a decision when a and b
are both known (exactly one comparator of each pair high), takes the quadrant of u squared
(real part sgn(a - b) sgn(a + b), imaginary part sgn(a) sgn(b), so the octant of u) and
counts a step of one quadrant counter-clockwise as +1 and clockwise as -1. The data's
random sign turns u by half a turn and leaves u squared alone: steps of u itself follow
the data, not the frequency error (on the model, net steps of u even had the wrong sign
at +-1000 to +-4000 ppm).

The parameter `POLARITY` of `alfiq_logic` sets which sign speeds the VCO. With
`POLARITY = 1` a counter-clockwise step of u raises the DAC code and a PD decision of +1
lowers it; with `POLARITY = 0` (the default) both are reversed. The default is right when
u turns clockwise while the VCO is slow, as it does when LO Q lags LO I by a quarter
period. A wrong polarity still gives a stable lock of the PD, but at u = -pi/4 and with
the FD pushing the frequency away, so it must be checked on the model.

The integrator has 20 bits, and dac is its top 12 bits plus the proportional term, with
the LSB dithered by a first-order sigma-delta of the lower 8 bits. Gains are shifts.

| mode | integrator step a word clock | proportional term |
|---|---|---|
| hold | none | 0 |
| frequency | (FD sum of the pair) << frequency gain, in 1/256 DAC codes | 0 |
| phase | (PD sum of the pair) << integral gain, in 1/256 DAC codes | (PD sum) << proportional gain, in DAC codes |
| pull-in | none | (PD sum) << proportional gain, in DAC codes |

The integrator is loaded with the search's DAC code when frequency lock starts after a
search, and kept otherwise (idle, loss of lock). Pull-in runs from a wake until phase lock
starts (Sequencer, Re-lock).

## Sequencer

| code | step | time-out field | what ends it | failure |
|---|---|---|---|---|
| 0 | off | none | start command | |
| 1 | bias | timeouts_a[7:0] | bias settle wait, then at least 4 clk250 edges in 8 clk_ref cycles | time-out (clk250 not running) |
| 2 | calibration | timeouts_a[15:8] | the three trim searches | calibration failed with its comparators, or time-out |
| 3 | band | timeouts_a[23:16] | band walk | search failed (band 15 below the target), or time-out |
| 4 | dac | timeouts_a[31:24] | binary DAC search within the tolerance | search failed (no code in the band or its neighbour), or time-out |
| 5 | frequency | timeouts_b[7:0] | one frequency window with net FD steps within the threshold | time-out |
| 6 | phase | timeouts_b[15:8] | lock count consecutive lock windows; locked rises; eight failed lock windows in a row go back to frequency lock, at most three times an acquisition | time-out |
| 7 | sweep | timeouts_b[23:16] | 8 boost codes by 16 interpolator codes scored | time-out |
| 8 | run | none | idle command; four failed lock windows in a row go back to frequency lock with the codes kept | |
| 9 | idle | none | wake command | |
| 10 | failed | none | start command | |

Time-outs count in units of 128 clk_ref cycles (1.024 us) from the entry of the step. The
start command is taken in off and failed, idle only in run, wake only in idle. A wake
goes through bias straight to phase lock and then to run, with the loop filter in pull-in
through the bias step (Re-lock, below). Idle keeps every code that cold
lock found: band, integrator, boost, interpolator, the VREF code and the six trims (the
calibration's registers hold their codes while it does not run, and the VREF code is the
run VREF register's), and re-lock checks none of them again: no calibration, band or DAC
search, or sweep; its bias step checks only that clk250 runs. A frequency window passes when the net FD steps are within the
frequency threshold. A lock window (phase lock and run) passes when the PD sum is within
the phase threshold and the kept FD decisions in quadrants 1 and 3 outnumber those in 2
and 4 by the quadrant threshold (at lock u sits at pi/4 mod pi; a slipping phase also
averages the PD to zero). The lock window leaves the net FD steps out: at lock the FD
still counts the baseband's own turning, which is not zero when the CTLE output's spectrum
falls across the LO frequency (on the model with the measured tt blocks, a mean of -1.05
steps a window and 36 % of windows past 1 step), and a slip slow enough to keep the net
steps within 1 unbalances the PD in one of two windows in a row.

Phase lock goes back to frequency lock, with the integrator kept, after eight failed lock
windows in a row (2 us, the architecture's phase budget), at most three times from a start,
a wake or a loss of lock in run; after the third the phase step runs to its time-out. With
few decisions outside the dead zone a frequency window can pass by chance far from the data's
rate (on the model with the measured ff_cold blocks, VREF at 0.85 a_rms: 1600 to 2900 ppm
off), where the PD alone never pulls in and every lock window fails while the time-out runs.
Every step's time-out counts from its own entry, so the limit on the fallbacks is what
bounds the acquisition.

| step | pd | rx_rstn | squelch | VREF code |
|---|---|---|---|---|
| off, failed | 1 | 0 | 1 | run VREF |
| bias | 0 | 1 | 1 from a start, kept from a wake | 0 from a start (the first pass's), run VREF from a wake |
| calibration | 0 | 1 | 1 | 0, 2 and 3 by pass |
| band to run | 0 | 1 | 0 | run VREF |
| idle | 1 | 1 | 0 | run VREF |

### Re-lock

A wake sets the loop filter to pull-in as it leaves idle, the proportional path alone with
the integrator held. Phase lock then sets phase mode and starts its lock windows.

- The kept integrator holds the frequency, but the phase starts where idle left it, up to 90
  degrees of CK (50 ps) from the nearest lock point. With every decision one way the
  proportional term holds the DAC 8 codes off the integrator's code, 310 to 360 ppm at the
  measured 39 to 45 ppm a code, so 90 degrees take 140 to 160 ns (370 ns at the stand-in's
  17 ppm a code), inside the bias wait of 512 ns.
- Held, the integrator cannot wind up during the pull-in, nor follow decisions taken before
  the bias has settled. The proportional term moves the DAC by 8 codes at most and keeps
  no memory.
- Re-lock then takes the bias step (bias settle and clock check, 74 cycles), the settings
  crossing (about 8 cycles) and two lock windows of 33 cycles, 1.216 us on the model at
  every starting phase.
- With the integrator running during the pull-in, each net PD decision of it would move
  the integrator by 1/16 code (integral gain 4), and the loop would pay that back by
  leaning the PD the other way for about one lock window (Kp over Ki is 64 decisions). The
  first lock window would hold the pull-in and the next one or two the payback, either of
  them past the phase threshold (notes, Logic).

### Calibration

Three passes, each a 5-bit binary search from code 16, all comparators of a pass at once:
the threshold comparators at VREF code 0 (t0) and at VREF code 2 (t2), then the sign
comparators at VREF code 3 while the threshold comparators hold t2. Each step counts the
ones of each comparator over 2^length decisions and clears the trial bit when more than
half were ones. The threshold comparators end at t0 - (t2 - t0) / 2, rounded half up. A
search that ends at 0 or 31, or a final code outside 0 to 31, fails that comparator.

- A pass runs on clk250 (trim_search), one request and acknowledge a pass. Its five steps
  follow one another with no crossing between them, and the pass's comparators take their
  trims from it while it runs (the trims' output select).
- A step waits twice the code settle in clk250 cycles after its trim codes change, then
  counts. At band 0, where calibration runs, clk250 is under 250 MHz at every corner
  (3.6 GHz at tt, 4.3 GHz at ff_cold), so the wait is at least the code settle's time.
- A count ends as soon as its answer is certain for every comparator of the pass: more than
  half once half plus one are ones, at most half once half are zeros. The answer is the one
  the whole count gives on the same decisions, in 16 or 17 decisions where the trial code is
  far from the offset and up to 2^length near it.
- A new VREF code settles for eight times the code settle on clk_ref, counted from its
  change. Bias from a start applies the first pass's code 0 already, so only the second
  and third passes wait for it.

A count of 32 decisions resolves a comparator's threshold to about 0.22 of its input
noise (the majority of N decisions turns over within 1.25 sigma / sqrt(N)): 0.22 mV at the
model's 1 mV, 6 % of a 3.5 mV trim step. The answer depends on that resolution only near
the toggle point, so a shorter count would give the same rule a noisier answer there; we
keep the count and end it early instead.

### Band and DAC search

Counts are of clk250 rising edges over a window of up to W clk_ref cycles; the target is
2 edges a cycle. A count over t cycles of a clock at r edges a cycle is floor(r t) or one
more, so a count over 2t is certainly fast and one under 2t certainly slow. Every window
stops as soon as its count decides what its step needs, and runs whole only when it does
not.

- Walk. From band 0 with DAC 2048, each band is counted over at most the walk window. It
  is far below (next band up) as soon as 8 (count + 1) < 15 t, near as soon as 8 count >=
  15 t + 8 (its rate certainly under or over 15/16 of the target), and at the window's end
  near when its count reaches 15/16 of the target.
- Near. The first near band and the bands above it are counted over the band window, until
  the first band at or over the target. The walk never goes above that band. Of that band
  and the one below, we keep the one whose count at DAC 2048 is closer to the target, so
  that the DAC result is the most centred; the other is tried once if the DAC search
  misses. The band at or over the target stops early once it is certainly over by more than
  the band below was under, or certainly over when there is no band below.
- DAC. A binary search from 1024 (the band at or over the target, fast at 2048), 3072 (the
  band below, slow at 2048) or 2048 (a band that counted the target exactly), in steps of
  1024 down, each window at most the DAC window. Each decision is certain, so the rate
  stays between the codes tried on either side. A window that runs whole undecided is
  within the tolerance of the target, and the search ends there; otherwise it ends after
  the decision at step 64, on the middle of the 64 codes left: within 32 codes of the rate,
  1920 ppm at the architecture's largest DAC step of 60 ppm. A search that has not seen a
  code on each side of the rate by then (the rate may lie past the band's end) tries the
  other band, or fails when that was the other band.

With the defaults, 1 edge in 336 is 2976 ppm, so a whole DAC window with a tolerance of 0
ends within +-3000 ppm; the DAC search takes at most five windows a band.

### Sweep

Every boost from 0 up and every interpolator code from 0 up is scored by the PRBS
checker's errors over the sweep window (after 4 words of pipeline). We keep the boost with
the longest run of consecutive error-free interpolator codes (ties to the lower boost) and
the code at the run's start plus half its length; with no error-free code, the first pair
with fewest errors. The checker predicts each bit from the received bits 6 and 7 before
it, so one wrong bit counts up to three times. The running error count is cleared when run
starts after the sweep. A wake or a return from a loss of lock does not clear it, so clear it
with control bit 4 once locked.

## Registers

A cycle with reg_en high reads reg_addr into reg_rdata at the next cycle, and writes
reg_wdata as well when reg_we is high. A write is refused, leaving the register unchanged,
when the address is unused or read-only, when a bit outside the register's fields is set,
or when a field is outside its legal codes; it sets the sticky refused bit (status bit
18), which a write of 0x00040000 to status or a soft reset clears. Soft reset returns the
sequencer, the codes and the clk250 side to reset and keeps the registers.

| address | name | access | fields (bits) | reset | legal |
|---|---|---|---|---|---|
| 0 | control | write | start 0, idle 1, wake 2, soft reset 3, clear error count 4 | reads 0 | at most one bit |
| 1 | status | read; write 0x00040000 clears bit 18 | locked 0, calibration failed 1, failed comparators ah al bh bl d s 7:2, search failed 8, timed out 9, step that timed out 13:10, current step 17:14, refused write 18 | 0 | only 0x00040000 |
| 2 | override_enable | read, write | boost 0, band 1, dac 2, pi 3, vref 4, trims ah 5, al 6, bh 7, bl 8, d 9, s 10 | 0 | |
| 3 | override_codes | read, write | boost 2:0, band 7:4, pi 11:8, vref 14:12 | 0x00003800 | |
| 4 | override_dac | read, write | dac 11:0 | 2048 | |
| 5 | override_trims_a | read, write | ah 4:0, al 12:8, bh 20:16, bl 28:24 | 0x10101010 | |
| 6 | override_trims_b | read, write | d 4:0, s 12:8 | 0x00001010 | |
| 7 | timeouts_a | read, write | bias 7:0, calibration 15:8, band 23:16, dac 31:24 | 0x10101004 | each 1 to 255 |
| 8 | timeouts_b | read, write | frequency 7:0, phase 15:8, sweep 23:16 | 0x00800810 | each 1 to 255 |
| 9 | settle | read, write | bias settle 9:0 (cycles), code settle 19:16 (cycles; a VREF change waits 8 times as long), calibration length 27:24 (log2 of decisions) | 0x05040040 | bias settle >= 1, code settle >= 1, length 5 to 10 |
| 10 | search | read, write | walk window 7:0, band window 15:8, DAC window 25:16 (cycles), tolerance 29:28 (edges) | 0x00A84010 | walk >= 8, band >= 16, DAC >= 64 |
| 11 | lock | read, write | frequency window 7:0 (cycles), frequency threshold 11:8 (steps), lock count 15:12, lock window 23:16 (cycles), phase threshold 31:24 (decisions) | 0x10202140 | frequency window >= 8, lock count >= 1, lock window >= 8 |
| 12 | loop | read, write | proportional gain 3:0, integral gain 11:8, frequency gain 19:16, run VREF 26:24 | 0x030A0402 | proportional <= 8, integral <= 12, frequency <= 14 |
| 13 | sweep | read, write | sweep window 7:0 (words), quadrant threshold 15:8 (decisions) | 0x00001020 | window >= 1 |
| 14 | error_count | read | running PRBS error count, saturating | 0 | |
| 15 | search_result | read | band 3:0, highest band reached 7:4, DAC code 27:16 | 0x08000000 | |
| 16 | trims_a | read | trim codes applied outside a calibration pass: ah 4:0, al 12:8, bh 20:16, bl 28:24 | 0x10101010 | |
| 17 | trims_b | read | d 4:0, s 12:8 | 0x00001010 | |
| 18 | codes | read | boost 2:0, band 7:4, pi 11:8, vref 14:12 applied | 0x00003800 | |

## Windows and durations

The defaults follow the cold-lock budget of 20 us at +-300 ppm. Durations were measured in
Icarus with the logic around tb/units/slice_stub.sv (a behavioural stand-in: VCO of 16
bands 3.3 % apart with 17 ppm a DAC code, a constant-amplitude baseband phasor, uniform
noise of 2 mV at the comparators), and on the link model where the second table says so.

| window | default | time | reason |
|---|---|---|---|
| bias settle | 64 cycles | 0.51 us | bias budget of the re-lock |
| code settle | 4 cycles, VREF change 32 | 32 ns, 256 ns | trim DAC and vrefgen settling; a trim waits 8 clk250 cycles |
| calibration length | 32 decisions | 16 to 32 decisions a step, 0.08 to 0.18 us at band 0 | smallest allowed; each count ends once decided |
| walk window | 16 cycles | at most 128 ns | 32 edges: a band step is about 1 edge, enough to tell far from near; far bands decide in 3 to 15 cycles |
| band window | 64 cycles | 512 ns | 128 edges: a band step is about 4 edges |
| DAC window | 168 cycles | at most 1.34 us | 1 edge is 2976 ppm |
| frequency window, threshold | 64 cycles, 1 step | 512 ns | 1 net step in 512 ns is about 100 ppm at 5 GHz |
| lock window, count, PD threshold, quadrant threshold | 32 cycles, 2, 16, 16 | 256 ns | 64 decisions a window; re-lock within 2 us |
| sweep window | 32 words | 256 ns | 2560 bits, about 20 PRBS7 periods |

| step (stand-in, +300 / -300 ppm) | duration, us | architecture budget, us |
|---|---|---|
| bias | 0.59 | |
| calibration | 3.17 | 1 |
| band walk | 2.66 | 8 with the DAC |
| DAC search | 1.78 | |
| frequency lock | 1.12 / 1.64 | 5 |
| phase lock | 1.14 / 0.88 | 2 |
| cold lock (start to locked) | 10.48 / 10.73 | 20 |
| sweep (window of 8 words) | 26.7 | |
| re-lock from idle (wake to locked) | 1.21 / 1.21 | 2 |
| re-lock with u turned 112.5 degrees in idle | 1.21 / 1.21 | 2 |

The stand-in's steps are printed by `make logic-units` (system cases 5 and 6, `steps_us`).
On the link model (`model/alfiq_model cold`, ten runs: five seeds at +300 and -300 ppm) the
steps took the following on copies of the measured parameter files with the mixer gain
times 2.5, which stand in for the baseband raised to the plan's level (model figures, with
the model's 100 fs of VCO period jitter and 1 mV of comparator noise).

| step (model, least to most of ten runs) | tt | ff_cold | tt, 18 dB ladder |
|---|---|---|---|
| calibration | 2.91 to 2.93 | 2.54 to 2.61 | 2.91 to 2.93 |
| band walk | 2.50 to 2.51 | 1.42 to 1.57 | 2.50 to 2.51 |
| DAC search | 1.81 | 1.38 to 1.42 | 1.81 |
| band and DAC together | 4.30 to 4.32 | 2.80 to 2.94 | 4.30 to 4.32 |
| cold lock, worst of ten | 13.41 | 10.88 | 13.66 |

Re-lock on the link model (`model/alfiq_model relock`, the worst of nine starting phases
over 180 degrees, seeds 1 to 16) took 1.216 us at every phase and seed on the measured
parameter files of tt and ff_cold and on their copies with 2.5 times the mixer gain (model
figures, with the same noise and jitter). At seed 11 on the measured tt file and seed 14 on
the measured ff_cold file the run never reaches its first lock and training at +300 ppm, so
it has no re-lock there.

Calibration is 15 steps in turn (5 bits at each of VREF codes 0, 2 and 3: VREF is one
voltage for every comparator), each at least 16 decisions and a trim settle of 8 clk250
cycles, and two VREF settles of 256 ns between the passes. These alone take about 2.7 us
at band 0 at tt (clk250 at 181 MHz), against the 2.9 us measured. The architecture's 1 us
would need shorter counts, which change the answer near the toggle point (Calibration,
above), or fewer VREF codes.

## Checks

| command | what it runs |
|---|---|
| `make rtl-synth` | Yosys with its built-in slang reader, `synth -top alfiq_logic; check -assert` |
| `make rtl-lint` | `verilator --lint-only -Wall`, no waivers |
| `make reset-test` | tb/reset: reset held with clk_ref and clk250 running, then released; prints `reset_unknowns = N`, the number of output bits ever x or z after reset has propagated; fails only when the bench cannot run |
| `make logic-units` | the reset bench held to 0, the decoder truth table at both polarities and its capture on the rise after the decision, the loop filter's load, slopes, step response, dither mean, pull-in (integrator held) and saturation, the trim search (each early count's answer against the whole count's, with decisions before the count and at the toggle point that would turn it, and the cycles a pass takes), the frequency search against a VCO of known bands and DAC slopes of 16 to 60 ppm (band, accuracy, time within 8 us, every DAC move toward the rate, the neighbour band tried when the centred one can't reach, a gap between bands), and nine system cases on the stand-in: calibration against known offsets, a calibration that cannot succeed, the band and DAC search, a reference out of every band's reach, refused register writes, cold lock at +300 and -300 ppm with sweep, idle and re-lock in place and with u turned 112.5 degrees in idle, no slower than in place (lock phase and rate checked), a VCO that never starts (bias time-out), phase lock entered far from the data's rate, with the data 2000 ppm below the reference (back to frequency lock, then locked; three fallbacks then the time-out) |
