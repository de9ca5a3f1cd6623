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
| ones count for the trim search: length, six results | clk_ref to clk250 and back | toggle request and acknowledge |
| PRBS window: length, error count | clk_ref to clk_word and back | toggle request and acknowledge |
| running error count | clk_word to clk_ref | toggle request and acknowledge, repeated; carries the clear |
| dac output | clk_ref or clk_word | output select by a clk_ref register; it drives the current DAC only, no register |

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

The integrator is loaded with the search's DAC code when frequency lock starts after a
search, and kept otherwise (idle, loss of lock).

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
goes through bias straight to phase lock and then to run. Idle keeps every code that cold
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
| bias | 0 | 1 | 1 from a start, kept from a wake | run VREF |
| calibration | 0 | 1 | 1 | 0, 2 and 3 by pass |
| band to run | 0 | 1 | 0 | run VREF |
| idle | 1 | 1 | 0 | run VREF |

### Calibration

Three passes, each a 5-bit binary search from code 16, all comparators of a pass at once:
the threshold comparators at VREF code 0 (t0) and at VREF code 2 (t2), then the sign
comparators at VREF code 3. Each step counts the ones of each comparator over 2^length
decisions and clears the trial bit when more than half were ones. The threshold
comparators end at t0 - (t2 - t0) / 2, rounded half up. A search that ends at 0 or 31, or
a final code outside 0 to 31, fails that comparator.

### Band and DAC search

Counts are of clk250 rising edges over a window of W clk_ref cycles; the target is 2W.
The walk starts at band 0 with DAC 2048 and the walk window. A band whose count reaches
15/16 of the target is measured again with the band window, and so are the bands above
it, until the first band whose count reaches the target. The walk never goes above that
band. Of that band and the one below, we keep the one whose count at DAC 2048 is closer to
the target, so that the DAC result is the most centred; the other is tried once if the
DAC search misses. The DAC search is binary from 2048 in steps of 1024 down to 1; the
window is the DAC window / 8, / 4 and / 2 for steps of 1024, 512 and 256, and the whole DAC
window below. It stops at the first count within the tolerance of the target at the whole
window. With the defaults, 1 edge in 336 is 2976 ppm, so a tolerance of 0 stops within
+-3000 ppm.

### Sweep

Every boost from 0 up and every interpolator code from 0 up is scored by the PRBS
checker's errors over the sweep window (after 4 words of pipeline). We keep the boost with
the longest run of consecutive error-free interpolator codes (ties to the lower boost) and
the code at the run's start plus half its length; with no error-free code, the first pair
with fewest errors. The checker predicts each bit from the received bits 6 and 7 before
it, so one wrong bit counts up to three times. The running error count is cleared when run
starts.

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
| 16 | trims_a | read | trim codes applied: ah 4:0, al 12:8, bh 20:16, bl 28:24 | 0x10101010 | |
| 17 | trims_b | read | d 4:0, s 12:8 | 0x00001010 | |
| 18 | codes | read | boost 2:0, band 7:4, pi 11:8, vref 14:12 applied | 0x00003800 | |

## Windows and durations

The defaults follow the cold-lock budget of 20 us at +-300 ppm. Durations were measured in
Icarus with the logic around tb/units/slice_stub.sv (a behavioural stand-in: VCO of 16
bands 3.3 % apart with 17 ppm a DAC code, a constant-amplitude baseband phasor, uniform
noise of 2 mV at the comparators), not on the model.

| window | default | time | reason |
|---|---|---|---|
| bias settle | 64 cycles | 0.51 us | bias budget of the re-lock |
| code settle | 4 cycles, VREF change 32 | 32 ns, 256 ns | trim DAC and vrefgen settling |
| calibration length | 32 decisions | about 0.16 us at band 0 | smallest allowed |
| walk window | 16 cycles | 128 ns | 32 edges: a band step is about 1 edge, enough to tell far from near |
| band window | 64 cycles | 512 ns | 128 edges: a band step is about 4 edges |
| DAC window | 168 cycles | 1.34 us | 1 edge is 2976 ppm |
| frequency window, threshold | 64 cycles, 1 step | 512 ns | 1 net step in 512 ns is about 100 ppm at 5 GHz |
| lock window, count, PD threshold, quadrant threshold | 32 cycles, 2, 16, 16 | 256 ns | 64 decisions a window; re-lock within 2 us |
| sweep window | 32 words | 256 ns | 2560 bits, about 20 PRBS7 periods |

| step (stand-in, +300 / -300 ppm) | duration, us | architecture budget, us |
|---|---|---|
| bias | 0.59 | |
| calibration | 4.82 | 1 |
| band walk | 3.35 | 8 with the DAC |
| DAC search | 2.75 | |
| frequency lock | 2.68 / 2.16 | 5 |
| phase lock | 0.61 / 1.40 | 2 |
| cold lock (start to locked) | 14.82 / 14.83 | 20 |
| sweep (window of 8 words) | 26.7 | |
| re-lock from idle (wake to locked) | 1.21 / 1.21 | 2 |

The cold-lock, sweep and re-lock rows were run again with the comparators captured on the
next clk250 rise (the stand-in's q 1.3 ns after the rise) and the phase step's fallback; the
other rows are from before the lock window lost its FD term.

Calibration takes 15 counts of 32 decisions at about 200 MHz (band 0), so it cannot meet
the architecture's 1 us; the other steps leave the total about 5 us inside the row.

## Checks

| command | what it runs |
|---|---|
| `make rtl-synth` | Yosys with its built-in slang reader, `synth -top alfiq_logic; check -assert` |
| `make rtl-lint` | `verilator --lint-only -Wall`, no waivers |
| `make reset-test` | tb/reset: reset held with clk_ref and clk250 running, then released; prints `reset_unknowns = N`, the number of output bits ever x or z after reset has propagated; fails only when the bench cannot run |
| `make logic-units` | the reset bench held to 0, the decoder truth table at both polarities and its capture on the rise after the decision, the loop filter's load, slopes, step response, dither mean and saturation, and nine system cases on the stand-in: calibration against known offsets, a calibration that cannot succeed, the band and DAC search, a reference out of every band's reach, refused register writes, cold lock at +300 and -300 ppm with sweep, idle and re-lock (lock phase and rate checked), a VCO that never starts (bias time-out), phase lock entered far from the data's rate (back to frequency lock, then locked; three fallbacks then the time-out) |
