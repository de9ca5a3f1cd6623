# Design notes

Each design failure met while building the slice, with its cause and fix. Figures are
from the schematic unless stated.

## Input and bias

- Bias test tail with its collector at vcc drew 30 mA. VCE of 2.4 V is past BVCEO and the
  avalanche current pulled the line to 1.28 V. Bench tails now sit at a 1.2 V collector.
- Bias mirror ratio was 5.5 % off. The nMOS ratio came from width and the pMOS had
  channel-length error. The diode is now two of the mirror's own device and the pMOS are
  2 um long (-2.4 % left).
- The bias helper loop peaked at 560 MHz (line impedance 1.8 kOhm, Q about 6). A 590 ohm
  rppd in series with the line capacitor flattens it.
- Power-down left 2.9 % of tail current, because the helper follower was fed by pMOS
  leakage. A second clamp on each mirror node brings it to about 0.
- The bias cell drew 1.9 mA through 20 kOhm helper bleeds and a 250 uA vtt divider. Bleeds
  of 2.5 uA and a 50 uA rhigh divider bring it to 0.89 mA.
- Squelch by a pMOS across the stage-1 outputs did nothing (an hv pMOS of 20 um is 430
  ohm). Dump HBTs on the stage-1 emitters give 51 dB.
- The CTLE's boost peaked at 12 to 20 GHz, because the degeneration zeros leave the gain
  rising up to the load poles. Shaping MIMs of 96 and 38 fF on the stage outputs put the
  peak near 7 GHz. The first boost capacitors gave 20 dB at code 7; they are now 74, 150
  and 294 fF.

- Bias helpers at VCE 1.64 V (tt) and 1.71 V (ff_cold), collectors on vcc with emitters on
  the 0.86 to 0.94 V lines; references at 1.61 V (ff_cold); settling from a 0.5 ns supply
  ramp 93 to 128 ns (the 25 uA diode slews about 1.5 pF of pMOS gates from vcc, then
  approaches with C/gm of about 20 ns). A rework (R12, R13 in the review table) met the
  VCE rule and settled in 7.7 to 13.5 ns, and was taken back out, because the block decks
  that the model and the lane run at every corner lost their operating point with it:
  - Attempt 1: one diode-connected npn13G2 under vcc feeding all sixteen helper collectors
    (helper VCE 0.93 V at ff_cold), 4 kohm in each reference collector (1.43 V), a 100 uA
    gate-line diode and a start-up pull-down released by a mirror replica at half current.
    The front-end AC decks then failed gmin and source stepping and ran minutes of transient
    op (6 s before): the diode is the only DC path into its node and its self-heating runs
    away on Newton steps that meet no current limit (with self-heating off on that diode
    alone, the deck converges).
  - Attempt 2: 100 ohm in series with the diode and Nx=8 (half the self-heating). The
    front-end decks converged at four corners and eight boosts in 6 to 12 CPU s, but every
    VCO deck at ff_cold failed ("trouble with xbias.xqhd").
  - Attempt 3 (scratch cells, VCO deck at ff_cold): an hv nMOS in place of the diode fails
    on the reference HBT; so does that with the reference resistors shorted, and the rework
    with the start-up, the reference resistors or the faster gate line taken out one at a
    time. Only the cell as it was converges. A resistor drop alone can't serve either: its
    drop grows from 26 uA (bias bench) to about 160 uA (whole receiver), so no value keeps
    VCE under 1.6 V at light load and the helpers out of saturation at full load.
  The cell is as before; rows vce_max (ff_cold) and bias_settle stay pending with these
  attempts, and the rework is kept out of the product until it converges in every deck.
- Every deck carried the whole bias cell, sixteen tail lines, whatever it fed, and an unloaded
  line (its helper at the 2.5 uA bleed) costs about as much as a loaded one: bench vco took
  338 CPU s at tt with sixteen lines and 155 s with the three it feeds (f_mid 60 ppm,
  overlap 0.5 MHz and I/Q error 0.006 deg apart, the step sequence's own scatter). Fix: the
  cell is a core (reference, gate line pg, vtt, power-down) and a bias_line cell instantiated
  once a line, with the same devices, sizes, filters and comments. Decks hold the lines they
  feed; rx_top, the bias and vce benches and the model's block decks (benches/blocks.py)
  hold all sixteen. With all sixteen the bias bench (four corners) and the vce bench (ss_cold)
  print the same figures as before, the model's block runs go through at four corners and give
  the same parameters at ff_cold, and the whole receiver's start (the five groups of
  benches/start.py at tt) composes the same state within 2 nV on every node, tail lines and pg
  included (scratch runs).
- The rl bench's operating point then failed at tt (gmin and source stepping), with sixteen
  lines as with the four it feeds: the split reorders the matrix, and the latched sampler on
  the CTLE, its clocks held, has several near-balanced solutions. gminfactor 2 or 10, or 30
  gmin steps, did not help. Fix: a .nodeset latches the sampler's five latches (bench ctle,
  with the same loads, has it too). With sixteen lines the figures are as before at every
  corner (15.50 / 14.60 / 15.91 / 14.89 dB); with the four lines it feeds the guess still
  failed at ff_cold, so rl keeps sixteen (its whole run costs 7 to 40 CPU s).
- Power-down leaves 18 % of the tail current at ss_hot: the hv nMOS clamps with 1.14 V on
  their gates can't hold the mirror nodes against the pMOS mirrors hot. Not mended.
- Mixer RF follower tail at 1.62 V at ff_cold with full channel swing. Fix: 3 kohm in series
  with the tail collector (1.35 V).

## Clock

- With the latch tail larger than the input tail, the ring had a static latched state. The
  input tail is now 18 units against 16.
- The swing fell to 0.23 V once the input tail was the larger one; the load went from 245
  to 310 ohm.
- Ten and eleven DAC bits could not cover the band step and the drift (band 15 moves
  -4.65 % at 105 C and +3.49 % at -40 C at fixed codes). Twelve bits and a tuning gain of
  two thirds a stage give 16 to 19 % a band with LSB at most 52 ppm.
- A hard-switched interpolator jumped 10 ps at mid code. 100 ohm emitter degeneration
  helps with estimated loads (7.7 ps) but the real loads bring the step back to 11.8 ps.
  Still open: linearity against swing at 1.5 mA.
- CK at code 0 lags LO I by 11 ps, because the sampler and divider load CK more than a
  mixer loads LO. The lane's own sweep measures it at the corner.
- The sampler connects three slatch ckp ports and two ckn ports to the same CK net. Its
  load on CK is unbalanced, and the CK duty at codes 0 and 15 shifts. Still open.

## Sampler and demultiplexer

- Tail current drifted up to +25 % (swing 0.41 V, VCE 0.47 V at ss_cold). Clock edges
  kick the tail collectors into the shared ib line, and the bias cell's follower can only
  source current, so the line pumps up. A 1 kOhm + 216 fF filter on each latch's tail base
  cures it.
- The AC-coupled clock settled slowly (about 7 ns) from a start with both clock sides low.
  The bias-node decoupling is now 37.5 fF.
- A 12-latch demux14 can't hold both 1:2 paths with one CK/4 phase, because the two stage-1
  paths' valid windows sit 200 ps apart. One retime latch behind each CK/2-high latch gives
  14 latches (6.95 mA against 6.0).
- demux15 first launched clk250 on top of the next shift (about 180 errors). clk250 and the
  launch now come from gated clock edges half a period from any shift.
- demux14's q0-q3 close on the CK/4 fall; demux15 samples them on the fall and retimes.
- cml2cmos: hv nMOS into pMOS diode loads left the pair in triode; the inputs now drive
  the sources of common-gate hv pMOS. lv nMOS diode loads left the output mid-rail; 17 kOhm
  rppd loads fix it. A cross-coupled restorer never flipped; a NAND set-reset latch does.
  The set path one gate longer than reset gave 43.5 % duty; a slower reset inverter gives
  49 % at tt. Still open: 44.3 % at ss_cold (with the comparators of F6 in the review table).
- The demux15 bench's operating point failed at -40 C, where leakage no longer ties down the
  flip-flops' dynamic nodes. `rshunt=1e12` is set in the benches that hold demux15.

- cml2cmos on CK/4 never toggled at ss_hot in the lane (clk250 flat, no word): its
  comparator outputs sa and ra were slow ramps (a 30 fF mirror gate against 0.25 mS, a pole
  near 120 ps) that the next input crossing turned back before they reached their top, the
  top itself held to about 0.78 V (the tail node sits one VSG over nl and nr), and the reset
  inverter, skewed late with a 0.5 um nMOS, only began to switch near that top, so rn dipped
  to 0.2 V for 0.1 ns and the latch never flipped. The same deck with the drive scaled to 0.8
  failed at every corner. Fix: mirrors 1u/0.13u (pole near 20 ps), input pMOS 1.5u (a larger
  VSG lifts the top to 0.88 V at ss_hot), reset nMOS 0.7u and 4 fF on rn for the set path's
  extra gate. Bench demux15: 0 errors, CK/4 duty 48.8 / 46.3 / 49.8 / 45.7 % and delay
  631 / 818 / 500 / 789 ps at tt / ss_hot / ff_cold / ss_cold (was 47.7 / 45.4 / 49.2 /
  44.3 % and 736 / 932 / 592 / 898 ps). Tried first: re-centred inverters (duty 36 to 44 %),
  the comparator change alone (42.7 % at ss_cold), 6 fF on rn with the 0.5u inverter (65.5 %).

- Benches demux and demux15 now run their blocks with their real neighbours (R15 in the review
  table): demux14 loaded by the nine cml2cmos into demux15's input gates, and demux15 driven
  from dlatches (CK/4 from div2's slave). Bench demux at a 5 ps step limit in place of 1 ps
  moved its margins by under 1.1 ps (ff_cold) and halved its CPU; its headroom figures moved
  more (vce_min 0.563 to 0.538 V) and carry no row. Bench demux15 stops at 5.77 ns at tt,
  ss_hot and ff_cold with the bias cell as it is ("timestep too small" on a bias reference
  HBT, CI); it ran with the bias rework that was taken out (setup 398 / 447 / 345 ps, hold
  134 / 65 / 201 ps, duty 49.4 / 46.0 / 50.3 % at tt / ss_cold / ff_cold). Not mended.
- Bench demux15 stopped at 5.77 ns at tt ("timestep too small") and found no operating point
  at ss_hot and ff_cold (gmin and source stepping failed), each time naming the reference HBT
  of the bias cell's ctle line, which feeds nothing in this deck. That device only comes first
  in the deck: once the solution holds a NaN, ngspice names the first HBT that fails its
  convergence test. With the bias instance moved to the end of the same deck the tt run
  stopped at the same 5.77 ns naming xslave.xqdp (scratch run). The thirteen lines that feed
  nothing make the operating point harder: with only the three it feeds (div, dmx, c2c) the
  deck converges at every corner, and an operating point alone at ss_hot converges with the
  three and fails with all sixteen (scratch runs). It stays marginal at ff_cold, where only
  source stepping finds it (an operating point alone fails there with three lines, with
  sixteen, and with rshunt at 1 Gohm). The NaN at 5.77 ns came with the 10 ps largest step
  that `.tran 10p 36n` implies; at 5 ps the same deck ran on (scratch run to 7 ns), as the
  lane's passes do (Lane, below). Fix, in the bench: the three lines and a 5 ps largest step.
  Every row now has a figure (signoff sim): setup 398 / 457 / 346 / 448 ps, hold 134 / 47 /
  200 / 64 ps, CK/4 duty 49.5 / 47.5 / 50.4 / 46.0 % at tt / ss_hot / ff_cold / ss_cold, 0
  errors in 6 words at each. At ss_cold the 5 ps step moved setup by 0.6 ps and hold by 0.03
  ps. The input margins are now vector operations (the same figures on one run at tt). CPU 698
  / 793 / 853 / 712 s a corner, against 576 s at ss_cold at the 10 ps step.
- demux15_hold misses at ss_hot (47 ps) and ss_cold (64 ps) against 100 ps, and the worst
  lanes differ. At ss_hot those taken on the rise of ckin (d4 to d7) are worst: 99 to 105 ps
  against about 248 ps for d0 to d3 on ckinb over the first 16 ns (scratch run); ckin rises
  about 213 ps after ck4 (the CK buffer into 43 flip-flops) and lands late in their bit (setup
  about 660 ps). At ss_cold d0 to d3 on ckinb are worst, 64 to 69 ps against 112 to 114 ps for
  d4 to d7 (setup 490 and 448 ps). Attempts, each a scratch copy of demux15 in the bench: (1)
  the CK buffer's three inverters at twice the width: 60 ps at ss_cold, CK/4 duty 45.2 %,
  because the wider first inverter loads the converter's output more than it speeds the buffer
  (CK/4 to ckin 876 ps against 826 ps); at ss_hot no operating point. (2) two inverters (0.3u
  and 0.6u, 10 fF each) on d4 to d7 ahead of their first flip-flops, margins taken there: 64.4
  ps at ss_cold, set by d0 to d3. (3) the same on all eight lanes: at ss_cold hold 342 ps but
  setup 0 to 85 ps (the pair delays about 280 ps there, far more than the 100 ps wanted), 0
  errors; at ss_hot no operating point. Not mended. A delay of about 100 ps on every lane
  ahead of the first flip-flops (one pair of inverters without the added load, sized at
  ss_cold and ff_cold) would centre the sampling at both slow corners; the bench's margins
  must then be taken at those flip-flops' inputs. The bench's operating point is marginal at
  ss_hot and ff_cold (above), and two of these changes lost it at ss_hot.
- Bench demux re-simulated its whole deck at CK periods of 149 and 119 ps to check the
  dividers (a third of its CPU), and found every crossing with ngspice loops over the 2 ps
  grid (about 70 CPU s a corner). The top-band check is now bench divider: both dividers with
  what they drive (demux14, the CK/4 converter and its load) and the sampler on CK, whose load
  slows CK's edges, data held. It had no row, so CI ran it without judging it; it now has a
  project row (divider_top_band). The crossings are vector operations with one loop a clock
  edge (the same figures to ten digits on one run at tt), and the deck holds the four bias
  lines it feeds (margins within 0.01 ps, duty within 0.12 %). CPU a corner at tt / ss_hot /
  ff_cold / ss_cold: demux 442 / 534 / 533 / 452 s before, demux 167 / 266 / 271 / 250 s and
  divider 38 / 84 / 42 / 54 s now.
- Bench pi read CK's duty as 44 % at code 0 and 56 % at code 15: its clock sources started
  at one level, so the operating point charged every AC coupling of the CK loads (216 fF into
  5 kohm a latch), and their discharge offset CK over the measuring window, odd about mid
  code because CK is I at code 0 and -Q at code 15. Run to 12 ns, or with the sources
  starting at mid level, CK sits at 49.6 to 50.5 %. The sources now start at mid level.

- The sampler's least VCE at full channel swing was 0.501 V at ss_cold (bench vce), under the
  0.6 V of R3 in the design review. Split by device on copies of the vce deck (CTLE output 290
  and 527 mVppd at boosts 0 and 7, clock sources from mid level, see below): the slaves' and the
  retime latch's data pairs were least (0.554 V), then their hold pairs (0.593 V), the masters'
  clock pairs (0.577 V), and the tails (0.471 V, at each clock crossing). A slave's data pair is
  driven from a latch output at vcc, so its VCE is its own VBE less its swing, 0.893 - 0.285 =
  0.608 V at rest with four emitters, and the clock edges take 50 to 60 mV more. At each crossing
  the tail node dips about 0.1 V (the clock bases cross at mid level), and refilling its 71 fF
  (the 24-emitter tail's collector) afterwards draws about 0.5 mA for 15 ps through the pair
  that turns on, out of its load.
- What moves it (scratch decks at ss_cold): the CTLE's output common mode 49 mV lower lifts the
  masters' data pairs by 48 mV and lowers the masters' clock pairs by 49 mV, and leaves the
  slaves, hold pairs and tails where they were, so it is no lever for the least device; the
  CTLE's swing from 290 to 527 mVppd (boost 0 to 7) takes about 20 mV off the masters' data
  pairs (0.697 to 0.677 V) and nothing off the slaves, which see a latch's swing; latch
  loads 10 % higher take 20 to 30 mV off the data and hold pairs; the clock bias 30 mV higher
  lifts the tails and lowers the clock pairs by 30 mV. Tails of twice and three times the
  emitter density (36 and 24 fF) gave 15 and 28 mV, but their current against the bias cell's
  unit falls 10 and 17 % from -40 to 105 C, so they were not used. One data device a side in
  the slaves gave 40 mV; the clock cut from 0.28 to 0.19 V a side at the bases gave 22 mV on
  the slaves and 87 mV on the masters' clock pairs, and took 13 mV off the tails (15 kohm bias
  resistors). Lower swing is not used: it is the swing into demux14.
- Fix: the slaves and the retime latch are a leaf of their own, rlatch, with one data device a
  side (a full-swing latch output drives it, so its offset does not matter); two thirds of the
  clock reach the latch bases (30 fF coupling, 4.3 fF across the bases, 15 kohm to the bias),
  and the bias divider draws 17 uA (stiffer against the base current) at about 0.63 vcc. Bench
  vce: the sampler's least VCE 0.619 V and tails 0.498 V at ss_cold (0.501 and 0.470 V before),
  largest 1.040 V at ff_cold. Versions tried on the way, all with rlatch and the divider:
  - the clock at the bases cut to 0.62 of the source (48 fF coupling, 6 fF across, 15 kohm,
    the divider's lower resistor 16 um) read 0.601 V and 0.485 V, a thin margin;
  - cut to 0.53 (40 fF and 8.6 fF, 15 kohm) read 0.615 V and 0.499 V, but loaded CK more:
    bench pi at tt put CK 5.6 ps later at code 0 (10.6 against 5.0 ps) with its least swing
    0.222 V, which leaves about 0.12 V at the bases;
  - two thirds with 20 kohm bias resistors read 0.614 V and 0.495 V, but bench demux's
    operating point failed at tt (gmin and source stepping, then the transient operating
    point, with NaN from the self-heating limiter). With 15 kohm it converges as before the
    change (true gmin stepping after dynamic gmin stepping fails, as the deck did already).
  The version kept moves CK 2.7 ps later at code 0 (7.7 ps) and raises CK's least swing over
  the codes to 0.249 V (0.225 V before), about 0.17 V at the bases; CK duty 49.86 to 50.11 %
  over the codes (49.58 to 50.54 % before), largest step 7.8 ps (8.3 ps), bench pi at tt. The
  swing into demux14 is kept (0.282 and 0.284 V on q0 and q1 at ss_cold, against 0.288 V).
- Bench vce starts its CK and LO sources at one level (a pulse from its low value), so the
  operating point charges every latch's clock coupling with the whole clock, and the offset
  decays with the coupling's time constant (about 1.1 ns before, 0.8 ns after) into the window
  that opens at 1.3 ns: the two clock phases then hold the tail at different levels, and the
  first crossings refill more. With the sources started at mid level, as benches demux and pi
  do, the sampler reads 0.554 V before the fix (bench 0.501 V) and 0.635 V after it (bench
  0.619 V). Its CK of 0.3 V a side is also more than the interpolator gave before the fix
  (0.23 to 0.27 V over the codes, 0.25 to 0.31 V after, bench pi at tt). Not changed here: the
  bench is the vce row's.
- Bench sampler and bench demux at every corner, before and after the fix:

  | figure | tt | ss_hot | ff_cold | ss_cold |
  |---|---|---|---|---|
  | aperture rise / fall, before | -7.5 / -8.3 ps | -8.9 / -9.0 ps | -6.9 / -7.1 ps | -10.0 / -10.8 ps |
  | aperture rise / fall, after | -4.0 / -4.7 ps | -4.0 / -4.7 ps | -4.0 / -4.6 ps | -4.7 / -5.4 ps |
  | least zero read between ones, before / after | 14.5 / 6.6 mV | 19.1 / 8.2 mV | 10.9 / 5.9 mV | 15.2 / 7.0 mV |
  | demux14 stage 1 setup / hold, after | 123.1 / 76.0 ps | 124.4 / 72.5 ps | 119.2 / 80.2 ps | 122.6 / 74.2 ps |
  | demux14 stage 2 setup / hold, after | 146.6 / 175.4 ps | 152.9 / 173.0 ps | 139.5 / 178.9 ps | 149.1 / 174.3 ps |
  | CK/4 duty, after | 49.8 % | 47.8 % | 50.7 % | 46.1 % |

  Bench demux before the fix: 119.1 / 76.2 / 145.5 / 174.2 ps at ss_cold, and at the other
  corners as in the README; 0 bit errors before and after. The sampling instant moved 4 to 6 ps
  later against CK's crossing (the block measurements for the model take it at the corner),
  and the least zero read between ones halved. With the interpolator's least CK swing (0.22 V a
  side) at ss_hot, bench sampler's deck gives -4.1 / -4.1 ps and 8.2 mV (before: -7.4 / -8.2 ps
  and 17.2 mV). The sampler's own bench drives it between vcc and 0.3 V below, so its data high
  level sits about 65 mV above the CTLE's highest output (vcc - 0.067 V at boost 7, ss_cold),
  and its least VCE (the masters' data pairs, 0.576 V at ss_cold after the fix) reads lower
  than in the receiver.

- Benches demux15 and demux took 620 to 850 and 170 to 270 CPU s a corner (R30 and P3 in the
  design review). Where it went (tt, ngspice's own counts): demux15 ran 8,500 time points over
  36 ns at a median step of 5 ps, the largest step, about 3 Newton iterations a point, 80 % of
  the transient in device evaluation, and about 22 s in the operating point; demux 4,970 points
  over 17.2 ns, 3.5 iterations a point, 71 % in device evaluation, and about 2 s reading its
  figures.
- Bench demux found no operating point at tt with the cells as they are (gmin and source
  stepping, then the transient operating point, "timestep too small"), so its five rows had no
  figure there. KLU finds it at tt but not at ff_cold; KLU with gmin steps of a factor of 2
  finds it at every corner.
- Where demux15's input margins come from (every rise of ckin and ckinb from 6 to 34 ns, one
  scratch run a corner with the vectors written out): at every corner setup is least at a rise
  of d5 or d7 between 26.5 and 28.5 ns and hold at one of d3 near 20 to 21.4 ns (at tt the one
  at 33.5 ns, 0.6 ps under that at 19.9 ns), all in the PRBS7 part. The alternating part (6 to
  18 ns) gives 37 to 48 ps more setup and 39 to 52 ps more hold and sets no figure. A run ending
  at 29 ns moves hold at tt by 0.6 ps; ending at 23 ns moves setup by up to 1.1 ps (ss_hot and
  ss_cold). So fewer words do not give the same figures: the words are the bit check, and the
  margins are read at every clock rise.
- The first 12 to 15 ns are a settle from the bench's start: CK/2 and the slave's data come
  from sources that start at one level, so the operating point charges the latches' clock
  couplings with the whole swing. CK/4's duty at the slave runs from 46.2 % (2 ns) to 49.9 %
  (11.6 ns) and 50.0 % (18 ns) at tt, and d0's setup drifts by 24 ps from 6.5 to 14 ns at ss_hot.
  Started from mid level (as benches demux and pi), the deck found no operating point with KLU
  at tt (singular matrix on demux15's output flip-flops). Not pursued.
- Changes: both decks solve with KLU (a fifth less CPU a time step in demux15, a seventh
  in demux) and save only what their figures read (6 % in demux); demux15 ends at 34.5 ns (36 ns)
  and takes a 10 ps largest step. The 10 ps step ran at every corner with the three bias lines
  the deck feeds (the NaN at 5.77 ns was met with sixteen). Against 5 ps it moves setup by 0.05
  to 0.62 ps, hold by 0.02 to 0.11 ps and the CK/4 duty by 0.03 % at most: within the 1 ps and
  0.1 % to which the project gives these rows, but more than the read itself (the deck's 10 ps
  grid against a 1 ps grid of the same run: 0.04 to 0.18 ps in setup, 0.02 to 0.09 ps in hold).
  KLU, the saved vectors and the shorter run alone leave every demux15 figure as it was (tt and
  ss_cold, 16 and 11 % less CPU). Bench demux at a 10 ps step moved stage 2 setup by 1.2 ps at
  tt, at 7 ps by 0.75 ps for 5 % less CPU, and stays at 5 ps. With KLU demux's CK/4 duty at
  ss_cold reads 46.20 % (46.09 % with Sparse): the duty is a mean over the cycles from 3 ns, and
  the start the operating point leaves moves it; the margins agree within 0.01 ps.
- Cost and figures, schematic, before and after (signoff sim; run folders under cpudmx:
  before_d15_*, before_dmx_*, new2_d15_*, new1_dmx_* and new3_dmx_ff_cold; marked * ngspice on
  the same deck, raw_* and bdmx_*):

  | bench, corner | CPU s before | CPU s after | setup / hold / CK/4 duty before | after |
  |---|---|---|---|---|
  | demux15 tt | 618 | 328 | 397.93 / 133.68 ps / 49.479 % | 397.58 / 133.79 ps / 49.450 % |
  | demux15 ss_hot | 560 * | 301 | 457.01 / 46.93 ps / 47.523 % | 456.96 / 46.86 ps / 47.525 % |
  | demux15 ff_cold | 759 * | 395 | 345.84 / 200.19 ps / 50.394 % | 345.22 / 200.29 ps / 50.366 % |
  | demux15 ss_cold | 646 | 378 | 448.09 / 64.36 ps / 46.046 % | 447.51 / 64.38 ps / 46.054 % |
  | demux tt | 37, no operating point | 124 | none | 123.08 / 76.04, 146.58 / 175.44 ps, 49.807 % |
  | demux ss_hot | 204 * | 133 | 124.35 / 72.50, 152.85 / 172.96 ps, 47.814 % | 124.35 / 72.50, 152.85 / 172.96 ps, 47.807 % |
  | demux ff_cold | 199 * | 155 | 119.15 / 80.18, 139.47 / 178.85 ps, 50.655 % | 119.15 / 80.18, 139.46 / 178.85 ps, 50.655 % |
  | demux ss_cold | 178 | 161 | 122.60 / 74.19, 149.09 / 174.31 ps, 46.087 % | 122.60 / 74.19, 149.09 / 174.31 ps, 46.200 % |

  Demux's figures are stage 1 setup / hold, stage 2 setup / hold. Every other printed figure
  moves as little (0 errors in 6 words and 136 bits at each corner). With Sparse and gmin steps
  of 2, demux took 138 CPU s at tt (scratch). The CPU figures come from a machine shared with
  other simulations and scatter by 10 % or more between runs of one deck. Neither bench reaches
  half at every corner: demux15 takes 52 to 59 % of its cost and demux 65 to 90 %. What is left
  is device evaluation at a step the figures need; a shorter demux15 stimulus moves the figures
  (above), and in demux's 140 bits of PRBS7 neither stream carries a bit of the sequence twice.
- Second pass on the CPU of benches demux15 and demux (issue 14, goal half): no lever halves
  either bench without moving its figures or stopping a run, and both decks stay as they are.
  Baseline, schematic, signoff sim at commit 3cd09e9 (source from git archive), one run at a time
  on a machine running eight ngspice processes on eight cores; run folders
  /work/runs/dmxcpu/sig/base_<bench>_<corner>:

  | bench | tt | ss_hot | ff_cold | ss_cold |
  |---|---|---|---|---|
  | demux15 CPU s | 379.7 | 329.8 | 453.4 | 436.6 |
  | setup / hold | 397.575 / 133.788 ps | 456.962 / 46.858 ps | 345.222 / 200.286 ps | 447.510 / 64.385 ps |
  | CK/4 duty / CK/4 to ckin | 49.450 % / 672.96 ps | 47.525 % / 862.46 ps | 50.366 % / 534.92 ps | 46.054 % / 826.12 ps |
  | tco min / max | 42.21 / 110.16 ps | 69.61 / 160.63 ps | 24.55 / 78.37 ps | 67.00 / 158.47 ps |
  | clk250 duty / period | 50.735 % / 4.0003 ns | 50.594 % / 3.9999 ns | 50.729 % / 3.9999 ns | 50.189 % / 4.0005 ns |
  | demux15 / cml2cmos (of it vdd) / latch mA | 1.1815 / 0.2476 (0.1987) / 5.589 | 1.0935 / 0.2034 (0.1559) / 5.369 | 1.2803 / 0.3067 (0.2568) / 5.749 | 1.0886 / 0.1932 (0.1452) / 5.474 |
  | demux CPU s | 139.8 | 138.9 | 178.0 | 179.9 |
  | stage 1 setup / hold | 123.079 / 76.040 ps | 124.351 / 72.497 ps | 119.154 / 80.176 ps | 122.597 / 74.190 ps |
  | stage 2 setup / hold | 146.576 / 175.439 ps | 152.848 / 172.962 ps | 139.462 / 178.850 ps | 149.093 / 174.311 ps |
  | retime setup / hold | 311.487 / 11.797 ps | 311.655 / 15.759 ps | 310.106 / 8.641 ps | 311.812 / 13.310 ps |
  | CK/4 duty / converter delay | 49.807 % / 520.57 ps | 47.807 % / 648.11 ps | 50.655 % / 422.95 ps | 46.200 % / 624.26 ps |
  | tco min / max | 8.236 / 9.588 ps | 10.979 / 12.372 ps | 5.490 / 6.842 ps | 10.058 / 12.429 ps |
  | vce min / max / tail min | 0.507 / 1.117 / 0.582 V | 0.452 / 1.139 / 0.490 V | 0.556 / 1.136 / 0.651 V | 0.557 / 1.071 / 0.427 V |
  | sampler / div2 / demux14 / cml2cmos mA | 5.894 / 1.020 / 7.521 / 0.2446 | 5.575 / 0.980 / 7.221 / 0.2000 | 6.144 / 1.052 / 7.733 / 0.3022 | 5.709 / 0.993 / 7.350 / 0.1897 |

  Every run: 0 bit errors (6 words in demux15, 136 bits in demux), lv_vmax at vdd, level
  shifters at the rails. The demux15 figures are those of the pass above to the last digit given.
- Where it goes (ngspice's counts, the same run.sp run by hand at tt, /work/runs/dmxcpu/exp/
  d15_base_tt, 341 CPU s): demux15 takes 4,693 time points, 3,450 of them at the 10 ps limit,
  17,911 Newton iterations in the transient (3.8 a point) and 1,269 for the operating point; the
  device load is 89 % of the analysis (about a thousand PSP transistors in demux15 and its
  converters), and reading the kit's model files about 8 s. Demux (/work/runs/dmxcpu/exp/
  dmx_base_tt, 124 CPU s) takes 4,966 points, 3,440 at its 5 ps limit and the rest after the
  corners of its sources' 25 ps edges (ngspice cuts the step to a tenth at each breakpoint),
  17,594 iterations (3.5 a point) and 834 for the operating point.
- Levers tried (scratch decks and runs under /work/runs/dmxcpu/exp, same machine and load class):
  - demux15 with a 20 ps largest step: ran at tt (262 against 341 CPU s; setup -0.24 ps, hold
    -0.26 ps, CK/4 duty -0.115 %, CK/4 to ckin +1.1 ps), ff_cold (337 against 453; setup +1.25
    ps) and ss_cold (317 against 437; setup +1.50 ps, hold -0.25 ps; these two against the
    signoff sim baseline above); stopped at ss_hot at 2.97 ns ("timestep too small",
    xbias_div.xqr). At 15 ps it stopped at tt at 2.57 ns (xslave.xqhp), at 30 ps at tt at 3.22
    ns, and at 20 ps with gear integration at tt (2.97 ns) and ss_hot (3.57 ns). Every stop
    falls in the first 7 ns, the start-up from sources that begin at one level, and the step at
    the stop is about 1e-23 s, which suggests that a point whose state already held a NaN was
    accepted (the HBT self-heating's "temperature limiting function received NaN" is printed in
    every run, passing ones too). Which limit runs is not monotonic in the limit, so no limit
    above 10 ps is safe with this start; 10 ps runs at all four corners.
  - The sources as B sources with the same piecewise-linear values, which set no breakpoints
    (demux's checked equal to the V sources' within 1e-16 V): demux15 stopped at tt at 6.77 ns
    (at 4.77 ns with a 20 ps limit, 3.97 ns with gear). Demux ran at its step limit (3,449
    points, 106 against 124 CPU s) but moved vce_max by -93 mV, vce_tail_min by +77 mV, vce_min
    by +23 mV and stage 2 setup by +0.92 ps (the headroom figures are extremes at the clock
    edges, and without breakpoints the steps across those edges are longer).
  - Newton tolerances, demux15 over its first 12 ns at tt against 5,838 transient iterations on
    1,603 points: abstol 1e-9 5,762, vntol 1e-5 5,763, reltol 2e-3 5,731 (its operating point 831
    iterations against 1,269). None moves the iterations a point by more than 2 %.
  - Demux with trtol 14: 4,964 points and 17,587 iterations, figures within 0.07 ps: its steps
    are set by the limit and the source corners, not the truncation error.
  - demux15's operating point alone at tt: 1,269 iterations and 27.2 CPU s as it is (the 8 s of
    reading the kit included); noopiter 1,266; gminfactor 2 1,173 (24.9 s); gminsteps 0 fails
    (source stepping and the transient operating point). At most 2 s of about 340, and a new
    start moves the step sequence, which the first item shows can stop the run.
  - The span and the words: as in the pass above, the figures are set between 19 and 34 ns and
    the margins are read at every clock rise from 6 ns, so a shorter run takes clock rises out
    of the rows.
  Next, if wanted: demux15's start (sources from one level, the settle that makes larger steps
  fail) is the lever left; starting them at mid level lost the operating point (above). The
  clocks start at 1.755 ns, so moving the whole stimulus 1.5 ns earlier would save about 4 %.
- Bench divider solves with KLU and gmin steps of a factor of 2, as bench demux does (it used
  Sparse): each frequency's operating point takes fewer iterations (4,102 against 5,391 in all
  for the second run at tt), and the crossing intervals against CK, printed in scratch copies of
  both decks (exp/div_diag_* and exp/div_klu_*), agree within 0.0017 CK periods (0.2 ps) at
  every corner; div_fmax_ok is 1 at each. CPU s, signoff sim, before (3cd09e9) and after
  (95bad42 plus this note, the deck as committed), the two runs of a corner side by side, run
  folders /work/runs/dmxcpu/sig/{base,after}_divider_<corner>:

  | divider | tt | ss_hot | ff_cold | ss_cold |
  |---|---|---|---|---|
  | CPU s before | 47.3 | 43.9 | 42.4 | 38.3 |
  | CPU s after | 31.0 | 27.4 | 35.4 | 34.6 |


## Clock recovery baseband

- The comparator trim stepped 6 mV, past +-80 mV over its codes; a fixed 30 fF MIM on each
  integration node brings it to about 2.4 mV.
- About 10 mV of hysteresis at a 500 MHz clock: regeneration did not finish and the SR
  latch loaded the latch unequally. Inverters between latch and SR latch, and wider latch
  devices, remove it at 250 MHz.
- VREF fell from 16.3 to 10.8 mV while the comparators clocked (kickback rectified in the
  switch tree). 2 pF hold capacitors, wider switches, and one sign comparator on thp and
  one on thn hold it at 16.27 mV.
- Mixer gain was 1.91 with 50 ohm emitter degeneration; 38 ohm gives 2.22.
- The baseband's level had been seen on the model only (about 20 mV of a_rms at tt). Bench
  vce now measures it on transistors: PRBS7 from the far end through the channel, term and
  CTLE at boost 0 with its real loads, both mixers with LOs at exactly 5 GHz, bbamps,
  combiner, vrefgen at code 3 and the six comparators clocking. On the blocks as they were
  (bench vce's deck, scratch runs) a_rms was 39.5 / 27.1 / 50.1 mV at tt / ss_hot / ss_cold,
  VREF in use 13.8 / 12.8 / 11.1 mV, so VREF sat at 0.35 / 0.47 / 0.22 of a_rms, outside 0.25
  to 0.4 at both ends.
- a_rms taken as the variance over one pattern period came out 15 % low. 127 bits hold
  63.5 LO periods, so at an exact 5 GHz LO the baseband of PRBS7 turns sign every period, and
  a mean over one period holds half a cycle of its slowest line (39.4 MHz). The bench takes
  the variance about the offset at rest, read before the data arrives.
- With its inputs at 0.5 V the comparator (trim 16) took 2.1 ns from the clk250 rise to
  decide about 1 mV at ss_cold, and at 0.6 V it did not decide at all; at 0.2 to 0.4 V it took
  1.2 to 1.4 ns. bbamp's divider put a and b at 0.50 to 0.60 V. They now sit at 0.31 to
  0.41 V over the corners.
- A constant-drop shift from a constant current moves with VCC, with VBE and with the
  rppd corner, so bbamp's output would have spread over about 0.5 V across the corners
  (estimate). bbamp's sinks draw (VCC - VGS) / 65 kOhm times six: the drop over 7.9 kOhm
  grows with VCC and the output stays within 0.1 V (0.31 to 0.41 V).
- At ss_cold with the channel's full swing at boost 7 the mixer's RF pair, an HBT tail and
  the quad could not all keep their VCE: the RF pair's least VCE falls at the LO crossing with
  its input at a peak, the quad's on the side whose RF current is cut off, and an HBT tail
  over the bias line's degeneration needs 0.54 V. Fix: an nMOS tail (saturated from about
  0.25 V), the RF pair's bias one VBE and a quarter of the rest of VCC above ground, and the
  quad's bases shifted about 0.2 V below the LO's common mode with 0.56 of its swing, by an
  rsil resistor (its +3100 ppm/K gives the quad more shift hot, where its VBE is lower, and
  the RF pair more room cold). Bench vce at ss_cold: RF pair 0.660 V, quad 0.614 V, mixer tail
  0.307 V of VDS (was 0.43, 0.46 and 0.55 V on an HBT tail).
- bbamp's input pair saturated where it limited at boost 7 (0.50 V at ss_hot, 0.53 V at tt in
  scratch runs): its collector falls to VCC - 2 x 0.22 V while its base rises with the mixer's
  output. Its inputs now sit 0.1 V under the mixer's output (4.2 kOhm with 2 pF across and a
  sink): 0.680 V at ss_cold.
- VREF fell from 16.3 to 13.8 / 11.1 mV (tt / ss_cold) while the comparators clocked: thn
  carries eight comparator inputs (four of them the sign comparators') and thp four, so the
  kickback's mean current moved thn more through the select switches. thn's switches are now
  twice as wide as thp's. Under clocking VREF dips by up to 7 mV while the comparators decide
  and recovers while they reset; as they take it, just before the clk250 rise, it sits about
  10 % above its value at rest.
- With rppd ladder units VREF was 13.1 / 12.9 mV at ss_cold / ss_hot against a_rms of 63 /
  34 mV (0.20 and 0.37): the baseband's gain rises cold (VT in both pairs' degeneration) and
  falls hot, while the sinks' current falls at the low supply. The units are now rhigh
  (-2300 ppm/K against rppd's +170 in the sinks' reference), so VREF rises cold and falls hot.
- With the replica's shift at a quarter of bbamp's current (to fit vrefgen's 0.1 mA), the
  comparators' kickback lifted the thresholds' common mode 46 mV above a and b's. It runs at
  half (0.15 mA).
- The mixers' LO shift (2.1 kOhm with its capacitors) settled in 2 ns from the operating
  point, and bench mixbb read the gain before it had (1.98 at 4 to 6 ns against 2.70 later).
  The capacitors are halved (about 1 ns) and the gain is read over 6 to 10 ns.
- Bench mixbb judged its decisions at inputs 50 ps after the clk250 rise while a 200 MHz
  beat moved them by up to 4 mV in that time, and at trim 16 a comparator sits up to about
  8 mV off its threshold at ss_hot: one decision 8 mV from threshold was counted wrong. A
  decision is now judged outside 10 mV and what its input moves in 100 ps.
- The LO ripple at the comparators was 0.98 mV at ff_cold, where the gain is highest. bbamp's
  load pole is now near 450 MHz (was 600).
- The comparators' outputs change 0.4 to 1.5 ns after the clk250 rise and hold through the
  reset half at every corner (bench mixbb: no change while clk250 is low), so against the
  fall the hold time is 2.4 to 3.1 ns. The setup time against the fall is not bounded: a
  decision that lands near its threshold regenerates slowly, and at ss_hot one 0.9 mV from
  it changed 1.75 ns after the rise (256 ps before the fall). Against the next rise the
  least setup is 2.26 ns and the least hold, the fastest clock-to-q, 0.41 ns (ff_cold). The
  logic captures them on the next rise (Logic), so that window is the one that counts; bench
  mixbb prints it as cmp_rise_setup_ps and cmp_rise_hold_ps, and no row holds the setup time
  against the fall.
- Bench vce's operating point failed at ss_hot with gmin stepping at a factor of 3 (sparse)
  and at ff_cold with KLU, both on a bias reference HBT; at a factor of 2 it converges at the
  four corners with KLU, which takes a third less CPU.
- On the merged blocks (the bias cell split into lines, the rlatch sampler, the baseband at the
  plan's level) bench vce found no operating point at ff_cold or ss_cold: with KLU, gmin and
  source stepping failed and the transient operating point ran into NaN from the HBTs'
  self-heating. Fix: guesses that latch the sampler's latches (as in benches rl and ctle), the
  held demux latches and the comparators' SR latches, and the sparse solver. Source stepping
  finds it at ff_cold and the transient operating point at ss_cold. With the guesses KLU
  still fails at both corners (scratch runs), so the transient runs on the sparse solver.
- CPU of benches vce and mixbb, each measured as `signoff sim` under /usr/bin/time on a machine
  shared with a sign-off run (so upper figures). "Before" is mixbb as it was, and vce as it was
  with only the guesses and the sparse solver (as it was it did not run): runs
  /work/runs/cpubb/base_mixbb_CORNER, ref_vce_CORNER; "after" is fin_vce_CORNER,
  fin_mixbb_CORNER (schematic).

  | bench | corner | before CPU s | after CPU s | after / before |
  |---|---|---|---|---|
  | vce | ff_cold | 894 | 696 | 0.78 |
  | vce | ss_cold | 1167 | 821 | 0.70 |
  | mixbb | tt | 306 | 147 | 0.48 |
  | mixbb | ss_hot | 349 | 201 | 0.58 |
  | mixbb | ff_cold | 339 | 202 | 0.60 |
  | mixbb | ss_cold | 382 | 220 | 0.58 |
  | both, at the corners CI runs them | | 3437 | 2287 | 0.67 |

- Bench vce now holds only the eight bias lines that feed a block of its deck (ctle, mixers,
  bbamps, vrefgen, sampler, demux latches). The eight left out (vco, dac, clkbuf, pi I and Q,
  pick, div, c2c) are the same cell with only the bleed on their helpers, and the deck still
  judges the helpers and references of the eight it holds: the largest helper VCE moved by
  0.14 mV (ff_cold) and 0.16 mV (ss_cold). CK and both LOs are
  the same trapezoids as before written as expressions: a pulse source's corners are
  breakpoints, and after each ngspice cuts the step to a tenth of the gap to the next, 0.5 ps
  every 25 ps. The run saves only the nodes its figures read.
- What sets bench vce's cost now (scratch run, ff_cold, 5 ns): 230 points a ns against the
  200 of its 5 ps step limit, 4.4 Newton iterations a point, about 15 ms an iteration; the
  operating point takes about 2,300 iterations at ff_cold and 3,500 at ss_cold. A 10 ps limit
  failed at 126 ps at ff_cold (timestep too small on a bias reference HBT in the bench run, on
  a helper in a scratch run), and so did 10 ps with gear integration (scratch). At 7 ps the
  same 5 ns took 915 points but 4,961 iterations (1,152 and 5,090 at 5 ps, 76 against 79 s):
  the Newton iterations, about 1,000 a simulated ns, set the cost, not the step limit, so
  the limit stays at 5 ps. The ngspice transient operating
  point alone (optran with no stepping before it) ran past 5 CPU minutes at both corners.
  Half of the CPU is not reached on vce.
- Bench mixbb holds the five lines it feeds (it judges no bias HBT), takes VREF per code from
  one DC sweep of the two lower code bits at each upper bit (eight operating points from
  scratch each took gmin stepping; the figures are the same to the last printed digit), and
  runs its transients at a 10 ps step limit (5 ps before).
- The rows' figures before and after:

  | row | corner | before | after |
  |---|---|---|---|
  | vce_max | ff_cold | 1.71791 V | 1.71777 V |
  | vce_min_switch | ss_cold | 0.614633 V | 0.615526 V |
  | vce_min_tail | ss_cold | 0.496304 V | 0.496201 V |
  | bb_ripple | tt / ss_hot / ff_cold / ss_cold | 0.4146 / 0.3241 / 0.7241 / 0.3891 mV | 0.4075 / 0.3222 / 0.7110 / 0.3857 mV |
  | cmp_hold | tt / ss_hot / ff_cold / ss_cold | 2630.0 / 3057.8 / 2405.2 / 2893.7 ps | 2630.5 / 3058.4 / 2405.9 / 2894.2 ps |

  A least or largest VCE is read on the transient's own points, up to 5 ps apart, where a
  switching device's VCE moves by several mV a ps at the LO crossing: we take 2 mV as its
  resolution (the quad's least VCE at ff_cold, not a row there, moved 1.6 mV). The ripple is
  the 5 GHz line of the comparator inputs linearized on a 5 ps grid: with points up to 10 ps
  apart a 5 GHz line reads about 1 % low (0.3 % at 5 ps), and the Newton tolerance on these
  0.4 V nodes (reltol 1e-3) is the ripple's own size, so we take 0.02 mV (the figures moved
  0.002 to 0.013 mV, each lower). cmp_hold is a crossing time between points on a CMOS edge,
  resolution about 1 ps (moved 0.5 to 0.7 ps).
- Other figures that moved: a_rms 57.27 to 57.43 mV (ff_cold) and 60.37 to 60.64 mV (ss_cold),
  vref_ratio 0.2938 to 0.2930 and 0.2771 to 0.2749, ctle_swing_vppd 0.418 to 0.426 V and 0.540
  to 0.545 V; the trapezoids' corners now fall between points rather than on them. In bench
  mixbb the comparators' decisions that land near their thresholds (inside the 10 mV band
  the bench does not judge) move with the step: at ff_cold one output change fewer (10 of 11),
  cmp_setup_ps 1322 to 1496 ps and i_cmp_ma 54.6 to 49.7 uA; at ss_hot cmp_rise_hold_ps 902 to
  1018 ps; cmp_errors stays 0 with the same decisions judged at every corner.
- CPU of benches vce and mixbb, second pass (issue 14). Each figure is `signoff sim` under
  /usr/bin/time (user+system) on this machine shared with other sign-off runs, schematic.
  Before: commit 3cd09e9, runs /work/runs/vcecpu/base_vce_CORNER.out and
  base_mixbb_CORNER.out (copies base_a, base_b); after: commit eae21d8, runs
  /work/runs/vcecpu/fin_vce_CORNER.out (logs in fin_logs/), scratch runs in
  /work/runs/vcecpu/exp/NAME_CORNER.

  | bench | corner | before CPU s | after CPU s | after / before |
  |---|---|---|---|---|
  | vce | ff_cold | 697 | 501 | 0.72 |
  | vce | ss_cold | 854 | 663 and 578 (two runs) | 0.78 and 0.68 |
  | mixbb | tt / ss_hot / ff_cold / ss_cold | 165 / 188 / 218 / 225 | unchanged | 1 |

  Half is not reached on either bench. What bench vce now does:
  - The far end's PRBS7 is a behavioural source through the same corner points
    (`pwl(time, ...)`), which sets no breakpoints: each of a PWL source's 343 corners within the
    run cut the step. Over the first 5 ns at ff_cold the transient took 1,017 points and 4,610 Newton
    iterations against 1,152 and 5,090 (72.5 against 89.6 s of transient analysis).
  - The operating point starts at source stepping (noopiter, gminsteps=0): gmin stepping never
    found it, and took about 92 of the operating point's 97 s at ff_cold (ngspice's timers),
    where source stepping alone takes 470 iterations and 5.5 s; at ss_cold source stepping fails
    and the transient op finds it (runs of the operating point alone: 44.5 against 135 CPU s,
    exp/o1 and o0).
  The after figures are the signoff runs' logs (fin_logs/vce_CORNER; the second ss_cold run,
  fin_vce_ss2.out in copy fin_d); scratch runs exp/f2_CORNER (the same deck with a raw
  written) gave every figure the same.
  The rows and every printed figure:

  | figure | ff_cold before | ff_cold after | ss_cold before | ss_cold after |
  |---|---|---|---|---|
  | vce_max_ctle1 | 1.47112 | 1.47109 | 1.44193 | 1.44189 |
  | vce_min_ctle1 | 1.06391 | 1.06393 | 1.01276 | 1.01282 |
  | vce_max_ctle1_tail | 1.20253 | 1.20251 | 0.960194 | 0.960176 |
  | vce_min_ctle1_tail | 0.98017 | 0.980187 | 0.725428 | 0.725447 |
  | vce_max_ctle_dump | 1.56122 | 1.5612 | 1.55218 | 1.55216 |
  | vce_min_ctle_dump | 1.33876 | 1.33877 | 1.31738 | 1.3174 |
  | vce_max_ctle2 | 1.06232 | 1.06286 | 1.10907 | 1.10958 |
  | vce_min_ctle2 | 0.74488 | 0.744357 | 0.736955 | 0.736602 |
  | vce_max_ctle2_tail | 1.53492 | 1.5349 | 1.22705 | 1.22704 |
  | vce_min_ctle2_tail | 1.38026 | 1.38027 | 1.06679 | 1.0668 |
  | vce_max_mix_follower | 1.11916 | 1.11982 | 1.17497 | 1.17502 |
  | vce_min_mix_follower | 0.925026 | 0.924422 | 0.929782 | 0.929423 |
  | vce_max_mix_follower_tail | 1.32525 | 1.32555 | 0.998241 | 0.998387 |
  | vce_min_mix_follower_tail | 1.15742 | 1.15712 | 0.796303 | 0.796257 |
  | vce_max_mix_rf | 1.15358 | 1.15379 | 0.947835 | 0.947854 |
  | vce_min_mix_rf | 0.910822 | 0.909977 | 0.662957 | 0.662072 |
  | vce_max_mix_tail_reference | 1.25955 | 1.25956 | 0.834158 | 0.83417 |
  | vce_min_mix_tail_reference | 1.2559 | 1.2559 | 0.828266 | 0.828253 |
  | vce_max_mix_quad | 1.06711 | 1.06394 | 1.08322 | 1.08314 |
  | vce_min_mix_quad | 0.613884 | 0.61358 | 0.615526 | 0.616187 |
  | vce_max_bb | 1.223 | 1.22301 | 1.25348 | 1.25342 |
  | vce_min_bb | 0.720855 | 0.721139 | 0.681578 | 0.681982 |
  | vce_max_bb_tail | 1.42041 | 1.42031 | 1.13004 | 1.12968 |
  | vce_min_bb_tail | 1.30055 | 1.30052 | 1.00606 | 1.00603 |
  | vce_max_bb_follower | 1.23308 | 1.23307 | 1.29979 | 1.29974 |
  | vce_min_bb_follower | 0.84526 | 0.845267 | 0.849204 | 0.849222 |
  | vce_max_vref_tail | 1.51689 | 1.51689 | 1.20952 | 1.20952 |
  | vce_min_vref_tail | 1.51614 | 1.51614 | 1.20912 | 1.20912 |
  | vce_max_vref_cascode | 0.832766 | 0.832766 | 0.843542 | 0.843542 |
  | vce_min_vref_cascode | 0.83271 | 0.83271 | 0.843515 | 0.843515 |
  | vce_max_vref_follower | 1.03695 | 1.03695 | 1.0724 | 1.0724 |
  | vce_min_vref_follower | 1.03625 | 1.03625 | 1.07202 | 1.07203 |
  | vce_max_smp_tail | 0.79526 | 0.795376 | 0.575585 | 0.575553 |
  | vce_min_smp_tail | 0.723632 | 0.723497 | 0.496201 | 0.497266 |
  | vce_max_bias_helper | 1.71777 | 1.71776 | 1.44173 | 1.44168 |
  | vce_min_bias_helper | 1.70551 | 1.7055 | 1.4317 | 1.43168 |
  | vce_max_bias_reference | 1.64374 | 1.64369 | 1.66604 | 1.66601 |
  | vce_min_bias_reference | 1.39048 | 1.39113 | 1.57639 | 1.57665 |
  | vce_max_smp | 1.04168 | 1.03771 | 1.08062 | 1.08161 |
  | vce_min_smp | 0.629001 | 0.627889 | 0.623731 | 0.622666 |
  | ctle_swing_vppd | 0.426058 | 0.427924 | 0.545062 | 0.546573 |
  | vce_max | 1.71777 | 1.71776 | 1.66604 | 1.66601 |
  | vce_min_switch | 0.613884 | 0.61358 | 0.615526 | 0.616187 |
  | vce_min_tail | 0.723632 | 0.723497 | 0.496201 | 0.497266 |
  | vce_min_follower | 0.83271 | 0.83271 | 0.843515 | 0.843515 |
  | vds_min_mix_tail | 0.397032 | 0.396939 | 0.306789 | 0.306758 |
  | a_rms_mv | 57.4274 | 57.3581 | 60.6439 | 60.0508 |
  | a_rms_b7_mv | 119.24 | 119.149 | 107.565 | 107.375 |
  | vref_mv | 16.8266 | 16.8266 | 16.6712 | 16.7419 |
  | vref_ratio | 0.293007 | 0.29336 | 0.274903 | 0.278796 |
  | cm_ab_v | 0.37445 | 0.374448 | 0.31173 | 0.311621 |
  | cm_th_v | 0.389335 | 0.389335 | 0.319237 | 0.318842 |

  Tolerance: the rows moved by 0.01 mV (vce_max), 0.3 and 0.7 mV (vce_min_switch) and 0.1 and
  1.1 mV (vce_min_tail, less severe at ss_cold); a switching device's largest VCE, read on
  points 5 ps apart at its LO or CK crossing, by up to 4 mV (mix_quad, smp at ff_cold). a_rms
  moved 0.1 % at ff_cold and 1.0 % at ss_cold (60.64 to 60.05 mV), VREF 0.4 %: a one-period
  a_rms itself moves by about 1 % when its window starts 0.25 ns later (below), and the
  comparators' decisions near threshold, whose kickback lands on a and b, move with the
  time points. We take 4 mV on a switching VCE, 1.5 mV on a row, 1.5 % on a_rms and VREF.
- Levers that failed on bench vce (scratch runs, ff_cold unless named):
  - KLU: with the operating point from source stepping it fails at once (singular matrix on a
    bias line pMOS's SI node, then the transient op on a mixer resistor's i1 node: timestep too
    small, exp/o2); the same with gshunt=1e-12 (exp/o3). ngspice picks the solver when it
    builds the matrix, so the sparse operating point cannot hand over to a KLU transient.
  - A 10 ps largest step still fails without the breakpoints: timestep too small at 0.23 ns on
    vrefgen's follower (exp/t1).
  - Gear integration: 6,448 iterations against 4,610 over 5 ns, 110 against 77 CPU s (exp/t3).
    bypass=1 changed no iteration (exp/s3). abstol 1e-9 saved 3 % of the iterations and no
    CPU (exp/t2), and would loosen a tolerance: not kept.
  - A shorter transient op at ss_cold (`optran 1 0 1 20n 2u 0`) ran past 10 CPU minutes
    (exp/o4, stopped).
  - gminsteps=0 with the first plain iteration kept: fine at ff_cold (12.7 CPU s, exp/o5),
    fails at tt (below). The old route (gmin stepping first) with the behavioural far end
    fails at ss_cold: the transient op, timestep too small, 210 CPU s (fb_vce_ss.out, copy
    fb_a): source stepping scales independent sources only, so a behavioural far end changes
    the route's path.
  - A shorter span: not taken. Over one pattern period a_rms still moves with the window's
    start (57.3 to 58.4 mV for starts 3.5 to 5.25 ns at ff_cold; at boost 7, 118.5 to 119.15 mV
    for starts 21.75 to 22.4 ns, still rising), and the extremes the rows read sit late in each
    segment: at ss_cold the sampler tail's least VCE (vce_min_tail) at 17.8 ns, 0.2 ns before
    the boost step, still falling (0.4983 V up to 12 ns, 0.4973 V by 18 ns), and the quad's
    least VCE (vce_min_switch) at 32.5 ns, at least 7.6 mV under the same pattern place one
    period earlier, while the boost was settling. A shorter run reads both rows less severe
    (exp/span_ff.txt, span_ss.txt from the raws of exp/f2_CORNER).
  - What is left: 33,830 Newton iterations at ff_cold (exp/f2_ff_cold; about 4.7 a point at
    the 5 ps limit) at about 16 CPU ms each. A profile (perf, 25 s of the ss_cold run) puts
    35 % in the PSP103 model and its libm calls (the six comparators hold 414 of the deck's MOS), and ngspice's
    own timers about 24 % in the sparse factor and solve of 9,105 equations (3,847 of them the
    channel's ladder), the rest in ngspice's own loads (VBIC, the ladder) and the resistors.
    Halving needs fewer comparators or a coarser channel, which are the stimulus and its real
    neighbours: not done.
- Bench vce has no operating point at tt, before and after (quick check, not a CI corner):
  at 3cd09e9 gmin and source stepping fail and the transient op fails with timestep too small
  after 631 CPU s (exp/o0_tt, operating point alone); at eae21d8 source stepping fails and the
  transient op fails at its initial point on xbias_ctle.xqr after 50 CPU s (fin_vce_tt.out,
  copy fin_c); with gminsteps=0 alone after 586 CPU s (exp/o5_tt). Next: guesses on the bias
  lines (ib_*, pg) as at the CI corners' operating points, tried on the operating point alone.
  At ss_hot (not a CI corner for vce either) the same route fails the same way after 528 CPU s
  (exp/o1_ss_hot); the old route was not run there.
- Levers that failed on bench mixbb (tt, scratch runs against exp/m0, 172 CPU s):
  - KLU: each operating point took 5,205 to 6,656 iterations (598 with the sparse solver)
    and the gain run 5,869 against 4,174; stopped at 227 CPU s before the beat run (exp/m1).
  - The gain read over 3 to 7 ns (10 ns run cut to 7): conv_gain_total 12.14 to 10.49 and
    bb_gain 4.49 to 3.96, the baseband not settled by 3 ns (exp/m2).
  - A 20 ps largest step: 123 CPU s, but ripple_mv 0.4075 to 0.3873 mV (5 % low, the 5 GHz line
    on 10 points a period), iq_phase_deg 89.95 to 87.36, conv_gain_total 12.14 to 12.02 (exp/m3).
  - The operating point from source stepping: source stepping and the transient op both fail
    for the VREF sweep (exp/m4).
  - The rest is the three transients (34.1 ns, 4 iterations a point at the 10 ps limit, about
    10 CPU ms an iteration; by a perf profile about half of it in the PSP103 model and its libm
    calls, and the six comparators hold 414 of the deck's 496 MOS).
- pd_balance: the offset of a and b on data. Over the lane's settled window (5.4 ns to 0.2 ns before pass 2's
  end) the lane at c1f3438 (CI copy, schematic) holds a and b at means of +32.1 / +12.4, +32.4 / +9.0,
  +27.3 / +19.9 and +43.8 / +19.9 mV at tt / ss_hot / ff_cold / ss_cold. It is a memory of the lane's start in
  the mixers, not a fault of the blocks and not a property of a running receiver. Scratch replay decks (run
  folder /work/runs/aboffset, rp/, decks from its gen.py; blocks of e17f059, unchanged since c1f3438;
  schematic): the lane's own pass-2 CTLE output (through 1 ohm), both LOs (0.1 ohm) and clk250 (100 ohm), read
  from its raw, drive both mixers, bbamps, the combiner, vrefgen at code 3 and the six comparators at the
  lane's trims. At tt the replay gives the lane's a and b within 0.14 / 0.21 mV rms, and at every corner its
  means within 0.15 mV and its PD rows (table).
  - Not a term even in the data (mixer self-mixing, LO feedthrough against the RF's common mode, bbamp's
    even order, the CTLE output's common mode): with yp and yn swapped every mean turns sign to the last
    printed digit (a +32.845 / -32.845, b +12.864 / -12.864 mV, the I mixer's output +9.232 / -9.232 mV; runs
    t_on, t_inv), as it must in a schematic without mismatch. The lane's CTLE output common mode stays within
    0.4 mV (1 ns means) through the data.
  - Not the comparators' kickback: without them +32.76 / +12.92 against +32.85 / +12.86 mV (t_on_nocmp).
  - Not bbamp or the combiner: the mixers' outputs already hold +8.9 / +5.1 mV (v_on) and bbamp passes them
    at its gain.
  - Data off (y held at its idle level): 0.000 / 0.000 mV (t_off).
  - What it is: two start memories that multiply in the mixers. (1) The far end idles at a constant level
    before its first bit, 156 mV (tt) under the balanced level at y, and the mixer's RF coupling (3.75 pF,
    7.5 kOhm) keeps it after the data arrive: the memory at the RF pair's bases is 142 mV at 2 ns, 126 mV at
    5.4 ns and 54 mV at 28 ns (26 ns time constant), 85 mV on the window's mean (v_on against v_idle, I mixer).
    (2) The start is composed from operating points with the clock path still and LO I held one way, so the
    HBTs of each differential pair start at unequal temperatures (pass 2's ties at tt: the I quad's devices at
    +2.08 and 0.00 K, the I interpolator's input pair at 8.90 and 0.33 K, the clock buffer's I pair at 7.07 and
    0.00 K, the VCO's up to 7.97 and 0.00 K); they equalise with a time constant of about 12 ns (the I quad's
    pair 2.32 K apart at 0 ns, 0.19 K at 29 ns, th_a below), and meanwhile the LO is not half-wave symmetric:
    at the I quad's bases (replay v_on) a duty of 0.566 over 1 to 3 ns, 0.511 over 5 to 7 ns, 0.502 over 25
    to 27 ns (Q 0.511, 0.505, 0.500), and at the interpolators' outputs a DC of +12.2 /
    +9.1 mV (I / Q) over 0 to 3 ns falling to +1.0 / +0.2 mV over 24 to 27 ns (lane raw). On the clock path
    alone (th/, the lane's clock-phase deck with y held, 30 ns from its operating point) LO Q's DC runs
    +5.6, +3.3, +1.6, +0.9 mV over 3-6, 9-12, 18-21, 27-30 ns with the kit's self-heating (th_a) and stays at
    +0.4 to +0.6 mV with selft=0 on every HBT (th_b); LO I's within 0.8 mV in both after 3 ns.
    A duty d off one half lets the RF pair's DC current through the quad: mixer output DC about
    (2d - 1) x R_L x the pair's DC current, so a and b take about (2d - 1) x H x v_mem, H the RF-to-a gain with
    the LO held (21 at tt from 20 to 40 MHz, the lane's mixer_poles run). On 0.5 ns steps of v_on's duty and
    memory this gives +22.6 / +7.9 mV of the +34.0 / +18.9 mV that the memory adds (v_on against v_idle): the
    RF pair is driven out of its linear range by the memory, and the I quad's own temperatures add a shift the
    bases' duty does not show (sym LO with the quads heated as composed: a +11.7 mV, n_losym; heated evenly:
    +4.1 mV, n_losym_bal; b -5.6 and +1.6 mV; LOs through 20 ohm).
  - Both memories are needed: taking either out removes the offset at tt. Without the far end's (y before the data at its window
    mean, v_idle) a and b hold -1.7 / -6.3 mV; without the LO's asymmetry (LO made half-wave symmetric,
    (x(t) - x(t + T/2)) / 2, quads heated evenly, v_symbal) +3.2 / +1.2 mV.
  - The far end's memory also compresses the baseband: the RF pair sits off balance through the window, and
    a_rms over the window is 52.8 mV with it and 75.5 mV without (tt).

  | corner | run | a / b mean (mV) | pd_balance | pd_balance, means out | pd_phase_err (ps) | a_rms (mV) |
  |---|---|---|---|---|---|---|
  | tt | lane | +32.1 / +12.4 | +0.193 | +0.016 | -0.55 | 52.9 |
  | tt | replay v_on | +32.2 / +12.4 | +0.196 | +0.027 | -0.57 | 52.8 |
  | tt | no far-end memory, v_idle | -1.7 / -6.3 | -0.591 | -0.657 | +1.47 | 75.5 |
  | tt | no LO asymmetry, v_symbal | +3.2 / +1.2 | +0.693 | +0.709 | -3.25 | 63.9 |
  | tt | neither, v_clean | +1.4 / -5.6 | -0.577 | -0.664 | +2.25 | 72.9 |
  | ss_hot | lane | +32.4 / +9.0 | +0.320 | -0.086 | +0.17 | 33.0 |
  | ss_hot | replay | +32.4 / +9.0 | +0.330 | -0.092 | +0.17 | 32.9 |
  | ss_hot | neither | -1.6 / -3.6 | +0.004 | +0.104 | -0.24 | 50.8 |
  | ff_cold | lane | +27.3 / +19.9 | +0.659 | +0.653 | -4.28 | 76.8 |
  | ff_cold | replay | +27.4 / +19.9 | +0.664 | +0.658 | -4.34 | 76.6 |
  | ff_cold | neither | +0.3 / -3.3 | -0.567 | -0.553 | +1.26 | 100.7 |
  | ss_cold | lane | +43.8 / +19.9 | +0.268 | +0.685 | -3.13 | 68.1 |
  | ss_cold | replay | +44.0 / +19.9 | +0.276 | +0.687 | -3.17 | 67.9 |
  | ss_cold | neither | -0.8 / -8.9 | -0.282 | -0.647 | +1.24 | 101.5 |

  The lane's rows here are read by the same script as the replays (pdb.py, 25 ps grid, window above), so they
  differ from its printed rows by a little (tt: 0.193 against 0.200, -0.55 against -0.56 ps). "Neither" is the
  replay with the far end's memory and the LO's asymmetry both taken out, the state a receiver reaches after
  data has run for a few hundred ns; it is still the lane's bits, CK, LO phase and trims. The model's linear
  baseband on each replay's own y and LO crossings (G LPF2[y(t - tau) sin(phase)], G, tau and poles from the
  lane's parameters; rp/lin.py, 5.4 ns to the end) holds means of +3.1 / -2.6, +0.2 / -1.1, +3.2 / -0.4 and +2.9 / -4.6 mV on
  the clean replays, within 0.9 to 3.4 mV of theirs, and +3.2 / -3.0 mV under v_on (tt), where the memories
  add +29.6 / +16.0 mV.
  - Conclusion: no circuit fix is built, and the model should not carry it: a running receiver has neither
    memory. The lane's start should: (1) idle the far end at its balanced level (both legs at the common
    level, in the start's groups and before the first bit), so that the mixers' RF coupling starts charged
    where the data's mean leaves it (composing rbp and rbn balanced under an idle y would keep the memory);
    (2) compose each differential pair's thermal nodes (the .t of the
    VCO, clock buffer, interpolators and quads) at their running mean, or hold LO I balanced in the recovery
    group's operating point as LO Q is. The model's mixer (a = G LPF2[y LO]) has no RF coupling and no
    temperatures, so neither memory reaches its a and b.
  - What it means for the rows (replays, not lane runs): with both memories gone pd_balance reads -0.58 /
    +0.00 / -0.57 / -0.28 and pd_phase_err +2.25 / -0.24 / +1.26 / +1.24 ps at tt / ss_hot / ff_cold /
    ss_cold, so pd_phase_err would hold at every corner and pd_balance would still miss at three. pd_balance
    is steep in the phase: PRBS7 at an LO locked to it gives a baseband u = a + jb close to one line (its minor axis
    0.04 to 0.06 of its major in rms in the clean replays at tt, ss_hot, ff_cold; 0.125 in v_on), so
    sgn(a^2 - b^2) takes nearly one sign a few ps from 45 degrees. a_rms over the window rises by 38 / 55 / 31
    / 50 %, to 72.9 / 50.8 / 100.7 / 101.5 mV, against the model's 56.3 / 32.3 / 82.8 / 69.3 mV on the same
    window (lane at c1f3438), 18 to 36 % under; the model's training run gives 67.6 / 38.8 / 103.3 /
    97.1 mV over its own long run. a_rms_err's pass at c1f3438 rests on the memory's compression: mending the
    start alone would fail it unless the model's gain moves too (not examined: the clock-phase run's gain is
    one figure for its three boosts' windows).
  - The same temperatures move the LO's quadrature: LO Q's lag after LO I runs 48.43, 49.02, 49.35, 49.47 ps
    over 2-4, 10-12, 20-22, 28-30 ns on the clock path with self-heating (th_a) and stays at 49.50 ps without
    (th_b); the lane's pass 2 has 49.87 to 49.62 ps (tt, 0-3 to 25-28 ns), 49.51 to 49.98 ps over the other
    corners. The blocks' clock-phase run reads lo_q over 1.5 to 12.8 ns from a ring started still: the lane's
    model parameters at tt give lo_q_phase 0.244406 LO periods, 48.75 ps at its 199.48 ps, th_a's own mean
    over 1.5 to 12.8 ns to the printed digit. So the model takes LO Q about 0.8 to 0.9 ps earlier than the
    transistor LO of the lane and of a warm receiver; the PD's zero sits at half the quadrature, so this moves
    the model's lock by about 0.4 ps (estimate, not run). Not mended here (benches/blocks.py is others').
  - Cost: a replay with the comparators 124 to 289 CPU s, without them 55 to 60 CPU s; a clock-path run
    (th_a, th_b) 186 and 168 CPU s (/usr/bin/time, shared machine).
  - Since then: (1) is built (commit 7e6a988: the far end idles at its common level in the start and pass 1
    and pass 2 starts from there); (2), the thermal start, is not. The a_rms figures of the model quoted
    above are its own-window figures: over the lane's window (commit e17f059) the lanes after (1) hold
    a_rms_err within 15 % at every corner (section Lane).
- Attempt 3 for vref_ratio (review table R20, P1; model.cold_vref_ratio, 0.25 to 0.4): the baseband's
  gain made to hold over temperature instead of falling as 1 / T, with VREF unchanged. Every figure
  below is from the schematic; "model" marks figures of bench model (the link model on the blocks'
  measurements), "mixbb", "vce", "bias" the block benches. Before: CI at c1f3438
  (/work/runs/lead/ci_c1f3438_spec). After: worktree wip-vrefhot, runs copied to
  /work/runs/vrefhot/runs/ (BENCH_CORNER folders).
  - On paper (from the CI's figures): the model's baseband gain G (mixer and bbamp on data) was 15.5 /
    10.5 / 18.1 / 20.1 at tt / ss_hot / ff_cold / ss_cold, while the boost-0 CTLE pulse is nearly
    the same at every corner (91 to 100 mV). VREF / (a_rms / G) came to 5.7 / 6.0 / 5.5 / 6.7 mV:
    with G the same at every corner the ratio would spread 1.21 times, against 1.89 (0.573 / 0.303)
    with today's G. The row's window allows 1.6. A tail current proportional to T holds
    gm = Ic / VT, so the gain of a stage whose emitter resistance is mostly re (bbamp: re 173 ohm
    against 30 ohm of degeneration; mixer 26 against 25) holds too; bbamp alone on it left the
    estimate at 0.39 at ss_hot, so the mixers' tails follow as well.
  - Built: circuits/ptat.sp, a delta-VBE core (1 against 8 npn13G2 instances, 58 mV over rppd, pMOS
    mirror, started by 2.5 uA from the gate line pg, bases grounded in power-down) whose gate line pt
    feeds the lines of both mixers, both bbamps and vrefgen (rx_top; the block benches and
    blocks.py's supplies likewise). So vrefgen's replica load tracks bbamp's drop and the thresholds'
    common mode stays with a and b (mixbb cm_th - cm_a 6 to 13 mV, as before). A pt line carries 1.27
    times a pg line at tt, 1.49 at ss_hot, 1.08 at ff_cold and 0.93 at ss_cold (scratch deck,
    /work/runs/vrefhot/t1): at 1.0 times at tt (first sizing) it carried 0.91 times at ff_cold, its
    helper sat 10 mV higher and vce_max at ff_cold rose from 1.7178 to 1.7231 V (scratch vce run,
    /work/runs/vrefhot/vce2_ff_cold.out), so the core runs at 31 uA and that level sets the gain.
    bbamp's shift resistor 7.9 to 7.5 kOhm (and vrefgen's replica shift with it) for the loads'
    larger drop; pole 2's capacitor 74 to 78 fF. No capacitor on pt: with 0.15 pF the lines settled
    in 125 ns against 99 (bias, tt).
  - Model, before -> after (run model_CORNER, commit dce579f; tt's run had the 0.15 pF on pt, the
    same operating point):
    | corner | cold_vref_ratio | cold_a_rms_mv | cold_vref_mv | G | cold_lock_us | relock_us |
    |---|---|---|---|---|---|---|
    | tt | 0.370 -> 0.267 | 35.6 -> 49.3 | 13.17 -> 13.16 | 15.49 -> 21.29 | 12.22 -> 12.18 | 1.216 -> 1.216 |
    | ss_hot | 0.573 -> 0.359 | 19.4 -> 30.8 | 11.11 -> 11.03 | 10.50 -> 16.76 | 9.85 -> 10.57 | 1.216 -> 1.216 |
    | ff_cold | 0.303 -> 0.267 | 47.7 -> 54.4 | 14.48 -> 14.52 | 18.06 -> 20.40 | 8.83 -> 8.49 | 1.216 -> 1.216 |
    | ss_cold | 0.330 -> 0.338 | 46.0 -> 45.2 | 15.19 -> 15.28 | 20.14 -> 19.40 | 11.41 -> 11.39 | 1.216 -> 1.216 |
    cold_lock_18db (tt) 12.216 -> 12.184 us; cold_18db_vref_ratio (tt, not a row) 0.421.
    ff_cold's run is model_ff_cold2 at commit b248910 (below). tt again at b248910 (model_tt2, no
    capacitor on pt, the clock-phase deck with its guesses): 0.2673 (a_rms 49.24 mV, G 21.27, cold
    lock 12.18 us, relock 1.216 us, cold_lock_18db 12.18 us), against 0.2671 at dce579f. Row vref_ratio met at every corner on
    the model, with margins 0.017 (tt, ff_cold) and 0.041 (ss_hot); spread 1.35 against 1.89. Bench
    model CPU (blocks_cpu_s + model_cpu_s, this machine under other load): 359 / 625 / 483 / 440 CPU s
    against the CI's 367 / 473 / 449 / 429.
  - Bench model at ff_cold first failed: the clock-phase deck found no operating point (dynamic and
    true gmin stepping, source stepping, the transient op; run model_ff_cold). The same deck failed
    with the lines back on pg and no core but the new bbamp (scratch cp_x2), and with the core but the
    old bbamp (cp_x5); the CI's deck converged (cp_x4). gminfactor 1.5, 2 and 10, gminsteps=50, gmin
    1e-11, noopiter and guesses on pt and the lines all failed (cp_*). With guesses for every node of
    the mixers, bbamps and lines taken from mixer_rest's operating point it converges by true gmin
    stepping (cp_z1): blocks.py now passes them (commit b248910).
  - Bench vce took the default operating-point route (gmin stepping first): with the core in the
    deck, source stepping and the transient op failed at ss_cold (scratch vce_sc, vce_sc_a: the core
    present with the lines on pg, vce_sc_c1 to c3: with guesses, a capacitor on the core's base
    node, no start current), while dynamic gmin stepping found it at both corners (vce_sc_d1, d3).
    vce (runs vce3_ss_cold, vce3_ff_cold, commit b248910), before -> after: vce_min_switch at
    ss_cold 0.6162 -> 0.6230 V (the mixer quad 0.616 -> 0.635; the least is now the sampler's),
    vce_min_tail at ss_cold 0.4973 -> 0.4973 V, vce_max at ff_cold 1.7178 -> 1.7177 V (the pg lines'
    helpers; missed before and after) and at ss_cold 1.6660 -> 1.6656 V. At ff_cold the mixer quad's
    least VCE falls 0.6136 -> 0.6000 V (vce_min_switch there 0.600007 V: met with no margin; the row
    is judged at ss_cold) and bbamp's pair 0.721 -> 0.707 V: the mixers' current there is 1.08 times
    the old. The core's own VCE is 1.22 V at ff_cold (new device in the list, bias_ptat).
  - mixbb (run mixbb_CORNER; the 0.15 pF on pt, same operating point), before -> after at tt / ss_hot
    / ff_cold / ss_cold: bb_ripple 0.41 / 0.32 / 0.71 / 0.39 -> 0.61 / 0.57 / 0.88 / 0.36 mV (met,
    the gain before pole 2 being larger); cmp_hold 2631 / 3058 / 2406 / 2894 -> 2614 / 2922 / 2420 /
    3030 ps; conv_gain_total 12.14 / 8.66 / 15.53 / 16.34 -> 16.60 / 13.67 / 17.60 / 16.10; cm_a
    0.390 / 0.409 / 0.377 / 0.313 -> 0.389 / 0.359 / 0.419 / 0.372 V; least linear VCE (RF pair,
    bbamp pair) at ss_hot 0.702 -> 0.587 V and the mixer tail's VDS 0.295 -> 0.245 V (hot is now a
    headroom corner too: no row reads it); mixer current 2.43 -> 3.03 mA at tt, 2.30 -> 3.22 mA at
    ss_hot.
  - bias (run bias_CORNER): bias_settle, missed before, 109.3 / 127.8 / 93.0 / 101.6 -> 98.9 / 109.5
    / 87.8 / 102.4 ns; vce_max_helper at ff_cold 1.7091 -> 1.7091 V; power-down current at ss_hot
    0.63 -> 0.81 mA (pd_bias_ma, no row; 0.055 to 0.17 mA at the other corners, as before or less).
  - Lane (runs lane_tt and lane_ss_hot at commit dce579f, lane_ff_cold at b248910; schematic), before
    (CI c1f3438) -> after:
    | row | tt | ss_hot | ff_cold |
    |---|---|---|---|
    | bit errors (160 bits) | 0 -> 0 | 0 -> 0 | 0 -> 0 |
    | eye_mv | 74.0 -> 116.5 (boost 2 -> 3) | 88.0 -> 83.6 (boost 2) | 95.3 -> 92.9 (boost 3) |
    | margin early / late ps | 29.6 / 35.8 -> 33.7 / 44.8 | 40.0 / 32.8 -> 30.7 / 41.7 | 29.4 / 42.5 -> 27.9 / 44.4 |
    | a_rms_err % | 6.3 -> 9.0 | 1.9 -> 9.9 | 7.5 -> 6.2 |
    | model_eye % | 15.5 -> 8.3 | 8.8 -> 13.9 | 18.1 -> 20.2 (missed) |
    | pd_balance | +0.200 -> -0.017 (met) | +0.319 -> -0.307 (missed) | +0.662 -> +0.490 (missed) |
    | pd_phase_err ps | -0.56 -> +1.39 | +0.26 -> +10.78 (missed) | -4.25 -> -2.72 (met) |
    | energy pJ/bit | 10.26 -> 10.66 | 9.32 -> 9.92 | 11.16 -> 11.29 |
    | lane CPU s (blocks, front end, start, pass 1, pass 2) | 1,456 -> 1,421 | 1,589 -> 1,668 | 1,862 -> 2,050 |
    At ss_hot pd_phase_err, met before, is now missed: the model's conversion delays there moved from
    21.5 / 16.0 / 13.1 ps to 6.6 / 10.3 / 9.3 ps (tones of 91 to 189 mV, bench model) with the
    baseband's larger current, and the lane's lock phase against the model's relation from +2.00 to
    -3.61 ps; the transistor PD's zero sits 10.8 ps from the model's lock phase. The pd rows are
    another helper's work (the model's lock and bench lane); this attempt leaves that row worse at
    ss_hot, both pd rows met at tt and pd_phase_err met at ff_cold. model_eye at ff_cold, met before
    (18.1 %), is now missed (20.2 %): the model's eye 112.5 -> 111.7 mV against the transistors'
    95.3 -> 92.9 mV at the same boost; not looked into.
  - Not run: bench offset (pd_offset: the comparators' residual offset against VREF is unchanged in
    mV, but a and b are larger), the lane at ss_cold, and the other block benches that
    hold the moved lines (ctle, sampler, rl, pi, offset benches: only their bias lines changed).
  - Next: the quad's headroom at ff_cold (its load drop grows with the line; a load 10 % lower with
    pole 1's capacitor 10 % larger would give back about 40 mV at the cost of gain), and the pd rows
    at ss_hot against the model's new conversion delays. Margins of the row on the model are 0.017 at
    tt and ff_cold: about 5 % less gain would centre it, but a longer xr2 in the ptat cell for it
    leaves the pt lines within 2 % of the pg lines at ff_cold (vce_max, above): the gain is better
    taken off in bbamp.

## Channel

- Loss networks in every one of 400 sections took 53 s for 4 ns; lumping the loss every 7
  sections (21 ps) takes 13 s. Lumps 25 ps or more apart resonated near 15-20 GHz.
- A discrete ladder loses more than the line near its section rate (0.8 dB at 15 GHz); the
  skin blocks are refitted against a numpy model of the whole ladder.
- 14 dB at 5 GHz in a 1 ns line needs about three times the conductor loss of a smooth
  copper trace; the model is the project's own and claims no particular board.

## Lane

- Behavioural stand-ins: ngspice replaced a node named vdd inside a B-source expression by
  the parameter vdd and made a node "{vdd}" (singular matrix). The stand-ins use the typical
  levels as numbers; they serve the behavioural lane at tt only.
- A divider at an exactly symmetric operating point never starts in a noiseless
  simulation. The groups' operating points are found with a fixed asymmetric .ic on the
  VCO and latch outputs, and both passes start from the state composed of them.
- ngspice dropped rx_top's vdd port (the 111th of 112 ports, and signoff's header defines
  a parameter of the same name), so every earlier whole-receiver run had the 1.2 V domain
  on a floating node named {vdd}. The supply ports now come first (vcc vdd gnd), and the
  expanded listing holds no {vdd} node.
- The whole receiver's operating point does not converge even with the 1.2 V domain
  connected: dynamic and true gmin stepping, source stepping and the transient fallback
  fail, while each group (clock path with the front end, the sampler, the dividers with
  demux14, cml2cmos with demux15, the clock recovery front end) converges alone in 20 to
  70 CPU s. The npn13G2 self-heating is one cause: the VBIC temperature limiter takes NaN
  from wild Newton iterates, and a scratch copy of the kit with selft=0 (a diagnosis only)
  let the dividers and sampler group converge in 22 s where it fails with the kit as it
  is. The bistable latches and demux15's dynamic nodes are the other. Attempts that did
  not get the whole receiver through (each a scratch run at tt, 5 to 25 CPU minutes):
  .nodeset on every latch and shifter; .ic on every CML latch output; .ic on every
  demux15 flip-flop node, then on every demux15 node; demux15 with static flip-flops;
  demux15 on an unpowered supply at DC; no reset at DC; rshunt of 1e7, 1e8 and 1e9 ohm;
  gminfactor 1.5 and 3; itl1 and itl2 of 300 and 500; noopiter; KLU; every thermal node
  held at 0 K; ngspice's transient operating point with a supply ramp.
- The lane composes the receiver's starting state from the groups' operating points,
  each computed in rx_top's own hierarchy with the nets it does not drive held at the
  values found before (benches/start.py). Holding every node of the receiver at that state
  through .ic converged once in a scratch run (about 6 CPU minutes) and ran past 20 and 30
  minutes in the lane. Cause, found by profiling one group held at its own operating
  point (perf, 80 % of the time in one loop): ngspice holds an .ic node by zeroing its
  matrix row, searching the column of every node of the circuit for it, at every
  iteration. With 2,939 held nodes and 24,260 equations that is about 71 million searches
  an iteration, about 2 s, against about 50 ms for the devices. The held group took 30 s
  for 91 iterations where its transient iterations cost 5 ms each.
- Fix: each node is tied to its composed value through a 1 ohm switch (ngspice sw) that
  opens over 1 ps from 1 ps on and is 1 Tohm open, under the 1 Gohm rshunt on every
  node. The whole receiver's operating point then converges in about 110 iterations
  (under 10 CPU s; scratch run at tt), and CK, both dividers and the CK/4 converter run
  from the first nanoseconds (12 ns scratch run with the converter of two comparators
  below: CK 4.97 GHz, CK/2 403 ps, CK/4 805 ps, ck4 toggling every period).
- `.tran ... uic` from the same state fails even for one npn13G2: the VBIC internal nodes
  start at 0 V and the first time point does not converge.
- Two lane pass-2 runs at tt stopped with "timestep too small" at the same instant
  (2.755 ns, gear, at the 10 ps output step; also with the Sparse solver), and one run with
  trap stopped at 11.0 ns. Each time the VBIC temperature limiter reported NaN first.
  No accepted time point holds a NaN (every node written out up to the stop); a
  floating-point trap from the start stops in the PSP model's own evaluation (a square
  root of a negative number) during the first iteration, so PSP makes NaNs routinely;
  enabled at 80 s, the trap saw no new invalid operation before the stop. A NaN from a
  failed Newton iterate is likely kept in a device's state for the next try, so every
  smaller step fails too. Not fully understood. See the lane's step limit below.
- The whole receiver's pass 2 at a 5 ps step limit ran to its end (29.5 ns, 15 to 16 CPU
  minutes; scratch runs at tt with the converter below, gear and trap alike), but the sampler decided about one bit
  in ten wrongly (9 of 84 and 8 of 84 on its two outputs; demux14's and cml2cmos's outputs
  carried those bits on with no error of their own). The eye at the sampler input was
  open (about 150 mV inner eye at its centre, as in the front end alone with the same
  PRBS7), but the sampling instants crossed it at 1.6 ps a CK period: pass 1 had run at
  the 10 ps step and measured CK at 201.3 ps, pass 2 at 5 ps ran CK at 199.6 ps. The
  simulated VCO frequency depends on the step limit; both passes now run at the same
  limit (5 ps), so the data rate that pass 2 sends is the rate its CK runs at.
- A ramped power-up needs no operating point, but the bias gate line (about 100 ns), the
  termination divider (62 ns), the DAC's 26 pF gate line (about 300 ns) and the mixers' RF
  bias (95 ns) settle slowly, and the dividers do not leave their symmetric state in a
  noiseless run. It was not pursued.
- In a 12 ns scratch run of the whole receiver the CK/4 cml2cmos never toggled. Its drive
  there (CK/4 from div2, loaded by demux14) swings 0.18 V a side around vcc - 0.15 V,
  against the 0.32 V of the demux15 bench. Its set and reset inverters compared nl and nr
  each with a fixed threshold of about 0.5 V, while the balance point of nl and nr moves
  with the input's common mode (0.43 V at the replica's vcc - 0.16 V, 0.53 V in the
  receiver), so both sat at the threshold and the set-reset latch never flipped. The lane
  through signoff with that converter confirmed it: pass 2 ran to its end and clk250 never
  toggled (0 word clocks).
- Fix: two comparators, nl against nr and nr against nl, drive the set-reset latch, so
  the common mode moves neither crossing. A first version (8 kohm loads, 40 uA
  comparators) delayed the clock by 0.58 to 0.68 ns and bench demux15 counted 173 and 169
  errors at ss_hot and ss_cold; the version in the circuit has 6 kohm loads and 60 uA
  comparators. In the whole receiver at tt it toggles every CK/4 period (805 ps at the
  10 ps step) with about 51 % duty and about 0.22 ns from the CK/4 crossing; nl and nr
  reach 0.29 V.
- Bench demux15 then still counted 173 and 169 errors at ss_hot and ss_cold: a bench
  error. It took the converter's delay as the first internal clock rise after a CK/4 rise,
  and at the slow corners the delay from CK/4 to demux15's internal clock passes one CK/4
  period, so the word mapping slipped by one period. The bench now measures the delay in
  steady state and takes it to the period that the first rise from rest gives. With the
  converter of two comparators, bench demux15 (signoff sim, all four corners): 0 errors
  at tt, ss_hot, ff_cold and ss_cold; delay 736 / 932 / 592 / 898 ps; clock duty 47.7 /
  45.4 / 49.2 / 44.3 %; 0.31 / 0.27 / 0.36 / 0.27 mA an instance.
- The rl bench's operating point failed at tt with dynamic gmin stepping at its default
  factor of 10; gminfactor=3 converges at all four corners.
- ngspice's timestep was forced to 1 ps by `.tran 1p`, then 2 ps. The passes now give a
  10 ps output grid and leave the step under it to the truncation-error control. Each MOS or HBT
  costs about 15 to 20 us an iteration (PSP and VBIC with self-heating), and the receiver
  holds about 2,300 devices (demux15 alone 1,008 MOS), so a lane pass of 30 ns is expected
  to take tens of minutes of CPU.
- The lane's mixer conversion delay came out with the wrong sign (-13.8 ps where the
  mixbb bench gives +13.0 ps): the two RF phases were swapped in the arctangent, which a
  delay of zero in the behavioural stand-ins could not show. The arithmetic is now a
  function of its own with a test of a known delay in both signs, an inverted output and
  a late LO.

- The lane's corners, first run on the lane script's own codes (before the logic ran on the
  model): ss_cold 0 errors in 160 bits, eye 165 mV, 5.4 CPU s a bit; ff_cold 0 errors in
  200 bits, eye 153 mV, 5.8 CPU s a bit; ss_hot no word clock at all (the CK/4 converter,
  see Sampler and demultiplexer). At ss_hot the interpolator's last code (15) was 8 ps short
  of the pulse centre: the mixer's conversion delay runs from 3.4 ps (ff_cold) to 23.2 ps
  (ss_hot), and the interpolator spans about 43 ps.
- The block measurements moved out of the lane into their own file, so that the model
  bench and the lane run the same ones at the corner. They now run at a 5 ps step limit, as
  the passes do: the VCO's frequency moved 50 ppm against a 2 ps limit, and the VCO decks
  cost a third less.
- The comparator's threshold block run (a slow ramp across the trim's reach, read at every
  clk250 edge) found no edge at ss_hot: with no mismatch the comparator sits about 27 mV
  off zero there (trim step 5.0 mV a code against 3.5 mV at tt), outside the first ramp's
  +-20 mV. The ramp spans +-60 mV, and the edge is the split with fewest disagreeing
  decisions, so one early wrong decision does not move it. The model takes that offset at
  every comparator's input: the combiner halves a - b and a + b at the sign comparators, so
  their offset and trim step both double there and the trim codes come out the same. A first
  version doubled the offset alone, and the model trimmed d and s five codes too far at
  ss_hot (PD balance -0.97 in the lane).
- Pass 2 compares four words (160 bits) after two settling words: at ss_hot the word after
  the one that spans demux15's reset still held one error in its second bit, with the eye
  open (121 mV). 30.5 ns in place of 29.5 ns.
- At ss_hot the CK drifted 16.6 ps over pass 2 against pass 1's fit, steadily (the VCO slows
  through the pass: residuals 0, 4, 11, 17, 24, 28 ps at 3, 8, 13, 18, 23 and 26 ns), 3.7 ps
  at tt and 2.7 ps at ss_cold. Not explained yet; the thermal nodes of the self-heated HBTs
  start from the composed operating point and are a first suspect.

- Where the lane's time goes, from perf and ngspice's own counts on 1 ns of pass 1 from the
  tied start (tt, KLU, gear, 5 ps step limit, scratch runs on the shared machine). A time point cost
  0.18 CPU s, 4.2 Newton iterations of about 43 ms. The PSP MOS model took 45 % of the samples
  and the maths library it calls another 15 %, the r3_cmc resistors 2 %, and ngspice itself 36 %
  (VBIC, the ties, integration, the matrix). ngspice counted 80 % of the transient in loading
  the devices, 8.5 % in factoring and 3 % in solving. The time goes to the 2,000 MOS (1,008 of
  them in demux15, 414 in the comparators, 252 in the converters), not to the matrix.
- The old ties (a switch and a source each) cost about 14 % of every iteration. A second set of
  2,956 open ties on the same deck raised an iteration from 41.7 to 47.5 ms (the two runs side
  by side) and the equations from 24,327 to 30,241. The whole receiver's operating point took
  1,734 iterations (the direct Newton fails on a NaN from the VBIC temperature limiter, then
  dynamic gmin stepping), about 80 CPU s in each pass, and parsing 22 s a deck.
- Starts that leave nothing in the matrix, tried on the same deck at tt. `.nodeset` of every
  node at its composed value was stopped after 10 CPU minutes still in the held iterations
  (90 % of the samples in the row-zeroing loop): ngspice holds nodesets until the held circuit
  converges, and it did not. `.ic` at the exact operating point of the tied receiver was
  stopped after 5 CPU minutes in the same loop. `uic` with `.ic` on every tied node and the ties
  closed stopped at the first time point ("timestep too small" at xbias.xqr_ctle), and `.ic`
  cannot reach the devices' internal nodes ("IC on non-existent node" for n.*#di).
- The Norton form of the tie (a switch of 1 ohm to ground and a current source of the value
  over 1 ohm in parallel) adds no node and no equation (18,415 against 24,327), and the
  operating point took 773 iterations. Open, it still cost 8 % of an iteration (a second set
  of 2,956 raised it from 46.3 to 50.1 ms, the two runs side by side). Three failures. Without
  an initial state the switches are open in the first iteration, where their control still
  reads 0 V, and the sources drove amperes into the nodes (singular matrix), so they were
  given `on`. With the release ramped over 1 fs pass 1 stopped at 1.001 ps (timestep too
  small), as a time point inside the ramp met a closed switch on a falling source. With a
  release of 1e-18 s it ran at tt and ss_cold and stopped at the release at ss_hot ("timestep
  too small" at 1 ps, xvco.xqi3, also with the release at 5 ps). Cause: a switch reads its
  control from the previous Newton iteration, so the first iteration after the release meets
  the switch still closed on a source already off, and every tied node is pulled towards
  ground. The old form loses only the switch there and stays.
- A switch to a current source behind 1 ohm on its own node (no branch equation) released
  cleanly at ss_hot and took 203 operating-point iterations on pass 2 at tt against 3,505 for
  the old form, but an iteration cost 41.8 ms against 34.5 (side by side), so it was not kept.
  The ties stay as they were.
- The later groups of the start no longer carry the clock path (bias, shifters, DAC, VCO,
  clock buffer, interpolators). They hold its outputs and bias lines at the first group's
  values, which are the values the composition kept for them before. The start costs 74 CPU s
  against 259 (tt), and the sampler and divider groups converge without gmin stepping.
- A larger step limit is not a lever. On 8 ns of pass 2 (tt) a 10 ps limit took 1,291 time
  points against 1,887 and 20 % less CPU, but CK moved by 8.6 to 13.5 ps and the sampler
  input by 11.8 mV rms (42 mV at most) against the 5 ps run. The simulated VCO frequency
  carries a numerical error of that order: on the idle pass 1, a 4 ps limit ran CK about
  400 ppm faster than 5 ps, and trapezoidal integration about 900 ppm faster than gear.
  Both passes keep the 5 ps limit and gear. Looser tolerances (vntol 1e-4, abstol 1e-10) took
  4.04 Newton iterations a point against 4.14 and were not kept.
- Pass 1 now runs as long as pass 2 and the far end launches every bit from its own CK edges
  (the review of the corners, R33): bit n leaves the lock phase before CK edge h0 + n / 2, an
  odd half index falling midway between two rising edges. Pass 1 runs on the receiver less
  the converters, demux15, the comparators and vrefgen. With or without the converters, or
  demux15, or the comparators, its CK moved under 0.03 ps over 10 to 24 ns (tt), and it costs
  289 CPU s for 24 ns against about 300 s for 7 ns of the whole receiver.
- CK drift between the passes is now 7.7 ps at tt (scratch runs on the block parameters of a
  lane run at tt), and what differs between the passes is the data. From the data's arrival at 1.4 ns pass 2's CK falls behind pass 1's by about 1 ps a ns, to 7 ps at
  8 ns, then holds within 0.6 ps. The VCO's own output lags by the same amount, while its bias
  line, the DAC's output and the bias gate line differ by under 0.07 mV between the passes.
  It is not the step: the data pass takes 20 % more time points, and a smaller step makes the
  VCO faster, not slower. The data reaches the VCO through its loads (clock buffer,
  interpolators, the mixers' LO ports and the sampler), or through the self-heating of the
  devices it moves. Not yet mended: R7 asks under 1 ps.
- Pass 2 is 28.6 ns long against 30.5. demux15's reset is released at 0.2 ns, and the data
  leaves the far end at 0.3 ns. From the composed start div2 toggles from 1.3 ns and the CK/4
  converter from 2.6 ns (tt), so the first word clock comes at 7.1 ns at tt, 7.4 at ss_cold
  and 8.2 at ss_hot whatever the release, and the release buys about 0.8 ns. Its word spans
  the start (10 errors in 40 bits at tt). One settling word was tried (pass 2 of 24 ns): the
  second word was whole at tt and ss_cold, and at ss_hot it held one error (lane through
  sign-off), while every sample at the sampler input from 1.5 ns on lay 45 mV or more on its
  bit's side. The error comes from the deserialiser's first words, not the eye, so two words
  settle, as before.
- Cost of the lane at tt, scratch runs on the block parameters of a lane run at tt on the same
  machine. The start took 74, pass 1 289 and pass 2 913 CPU s (3.81 CPU s a simulated bit)
  against 259, about 300 and 1,397 (4.58 a bit) before. The block runs (about 600 CPU s at tt)
  are the model bench's.

- At ff_cold the logic on the model reached no lock at -300 ppm and no training at 0 ppm:
  the phase-lock step timed out (+300 ppm locked in 15.3 us). The lane therefore got no
  codes there and stopped. Causes and the logic's mend under Logic; with the raised baseband
  the model trains at ff_cold (band 1, DAC 2265, boost 4, interpolator 8) and the lane there
  carries 0 errors in 160 bits (signoff sim at 2cfe17c).
- With the baseband raised, pass 2 of 28.6 ns gave ss_hot only three word clocks after the
  two settling ones: from the composed start its first word clock now comes at 9.4 ns
  (7.1 ns at tt), so the sixth falls at 29.4 ns. Pass 2 (and pass 1, which spans it) is 30 ns.
- The transistor PD does not balance where the model locks: pd_balance +0.85 / +0.89 / +0.83
  and pd_phase_err -9.0 / -11.1 / -22.4 ps at tt / ss_cold / ff_cold (signoff sim at 2cfe17c;
  -0.74 and +6.0 ps at tt before the baseband's rework), against +-0.2 and one interpolator
  step. The sign turned with the rework: the model now locks late of the transistor's zero.
  The model's lock phase rests on the mixer's delay per window, which the 3 ns windows set no
  better than they set the gain (Link model). Not mended; pending.
- Bench offset (16 mismatch samples, each with the comparators' trim search through mixers,
  bbamps, combiner and comparators) costs an estimated 1.5 CPU hours a sample, the chain at a
  20 ps step limit (2.8 CPU s a simulated ns) through 15 searches of 32 decisions at 4 ns:
  too long for CI. It runs as `make offset` from its own configuration.

- Lane CPU, issue 14 (scratch runs in the lanecpu run folder on the decks of the lead's baseline lane at tt, commit
  3cd09e9, on the shared machine; schematic). Where the passes' CPU went besides their time points:
  - The tied operating point. Newton from the initial guess used all its 100 iterations, and dynamic gmin stepping
    at the factor of 3 then took 1,734 iterations in pass 1 (about 23 CPU s) and 3,505 in pass 2 (about 140 CPU s).
    With `noopiter` and a gmin factor of up to 100 each took 173 (5 and 19 CPU s for a whole 20 ps deck, parsing
    included), and pass 1's operating point matched the old one within 1e-12 V on every node. Factors of 10, 100
    and 1,000 with the first Newton attempt took 835, 274 and 387 iterations (pass 1). Kept for the tied receiver only: the start's own
    groups are not tied (their operating points could land elsewhere) and the front group took longer with it
    (41 against 29 CPU s: dynamic gmin stepping failed and true gmin stepping ran).
  - The far end's breakpoints. A pwl source puts a breakpoint at each corner and ngspice cuts the step after it:
    pass 2 took 239 time points a ns against pass 1's 203. From a B source (`v=pwl(time, ...)`, the same points
    and a last point that holds the level) 3 ns of pass 2 took 631 time points against 693 and 2,549 iterations
    against about 2,740, and the sampler input moved 0.31 mV rms (1.9 mV at most). CK moved too: over those 3 ns
    pass 2's CK stayed within 0.3 ps of pass 1's, where with the pwl source it fell 2.5 ps behind. The drift
    between the passes (ck_drift, Lane above and signoff/pending) is mostly this: the simulated VCO's frequency
    depends on the steps, and only pass 2 had the data's breakpoints.
  - The start. From the latches held a full swing apart (p 0.05 V under vcc, n 0.35 V), div1 toggled from 0.46 ns
    but div2 only from 1.0 ns, the CK/4 converter missed CK/4's first period (its set-reset latch's active-low
    reset input fell only to 0.29 V, for about 0.2 ns), toggled from 2.3 ns, and the first word clock came at
    7.08 ns (tt). Each divider charged the next one's coupling capacitors (96 fF, 10 kohm) to one side of its
    swing. With every latch held 20 mV from balance, p high: div2 from 0.05 ns, the converter from 1.25 ns (it
    rested set with CK/4 just high and missed CK/4's first fall). p low: div2 from 0.04 ns, the converter rests
    reset and rises at 0.47 ns, demux15's internal clock at 0.62 ns (against 2.78). Kept with p low.
  - demux15's reset is synchronous (it acts through the divider's next state) and is released at 0.2 ns, before
    CK/4's first edge, so the divider starts from its composed state: from the new start the first word clock came
    on the fourth CK/4 rise (3.48 ns at tt, 3.78 ns at ss_hot), and the sixth on the 29th (23.46 and 23.78 ns).
    From demux15's logic it can come as late as the 34th (from state 101 with clk250 high). The second word now
    spans the data's arrival (7 errors at tt and ss_hot; the third to sixth whole), so two words still settle.
  - Pass 2's end. Pass 2 ends 1.2 ns after pass 1's 31st CK/4 rise, the CK/4 converter kept in pass 1 (its rises
    lead pass 2's by about 17 ps; CK moved under 0.05 ps against the baseline's pass 1): 25.81 ns at tt and
    25.95 ns at ss_hot, 2.3 and 2.2 ns after the last word clock read. A start state of demux15's divider that
    brought the sixth word clock on the 32nd rise or later would leave pass 2 a word clock short, and the lane
    would fail there; covering every state (the 34th rise) would cost about 2.2 ns more.
  - Failed: pass 2 ending on its own count (commit 476f255, reverted): ngspice paused every 0.4 ns from 20 ns
    (`stop when time = ...` in the control block), counted clk250's rises and resumed while fewer than six had
    come. At ss_hot it ran (24.00 ns, pass 2 694 CPU s, the lane's rows as below: 0 errors in 160 bits, eye
    122.81 mV, pd_balance 0.114, pd_phase_err 0.21 ps, a_rms_err 15.79 %; scratch worktree of the run folder,
    its command.log kept as run2_ss_hot in the lanecpu run folder). At tt ngspice printed "Too many iterations
    without convergence" at the first pause (ss_hot printed it too), paused at the second, and died of a heap
    corruption ("malloc(): smallbin double linked list corrupted", exit -6; worktree lanecpu, tt). Pause and
    resume are not safe in this ngspice on the whole receiver.
  - Not kept. Ties as B sources, I = (V - V0) g: with g read from a control node the first iteration saw 0 V on it
    and the matrix was singular; with g a ramp of time the operating point converged, but 1 ns of pass 1 took
    16.1 ms an iteration against 14.4 with the switches (load 10.3 against 8.8 CPU s). Pass 1 without the
    baseband amplifiers and the combiner: CK moved 0.008 ps over 10 ns and the CPU did not fall (105 against
    102 s, bipolar blocks are cheap); without demux14 as well CK moved 0.085 ps, over the 0.03 ps bar.
  - Cost and figures, lane through signoff (schematic). Before: the lead's runs at 3cd09e9 (worktrees base_tt and
    base_ff, build/signoff/alfiq.sim.lane/spec/lane/tt and ff_cold). After: commit 3b032ac, whose benches are
    those of this branch's head (tt in worktree lanecpu, ss_hot in a scratch worktree of the lanecpu run folder;
    both folders were since overwritten by the runs of 476f255, and their command.log lines are kept as
    run1_tt_figures.txt and run1_ss_hot_figures.txt in the run folder). The machine was more loaded during the
    runs after (load about 10 on 8 cores): the block runs, whose decks did not change, took 409 CPU s at tt
    against 261 before, so the passes' CPU after is high by about as much; the time points and iterations are
    the fair measure.

    | CPU s | tt before | tt after | ss_hot after | ff_cold before |
    |---|---|---|---|---|
    | block runs | 261 | 409 | 564 | 322 |
    | start | 47 | 61 | 127 | 51 |
    | pass 1 | 310 | 325 | 335 | 396 |
    | pass 2 | 1,191 | 896 | 795 | 1,535 |
    | lane total | 1,813 | 1,696 | 1,832 | 2,307 |
    | pass 2 end (ns) | 30 | 25.81 | 25.95 | 30 |
    | pass 2 time points | 7,174 (239 a ns) | 5,214 (202 a ns) | | |

    | figure | tt before | tt after | ss_hot after |
    |---|---|---|---|
    | bit errors / bits | 0 / 160 | 0 / 160 | 0 / 160 |
    | eye (mV) | 118.38 | 120.54 | 120.66 |
    | margin early / late (ps) | 43.39 / 33.37 | 37.41 / 40.80 | 47.87 / 37.29 |
    | pd_balance | 0.823 | 0.162 | 0.144 |
    | pd_phase_err (ps) | -9.00 | -1.92 | 0.45 |
    | a_rms_err (%) | 12.83 | 12.96 | 8.08 |
    | model_eye_err (%) | 19.09 | 16.97 | 13.47 |
    | energy (pJ) | 10.259 | 10.263 | 9.320 |
    | ck_drift (ps) | 8.92 | 4.20 | 2.12 |
    | f_ck (GHz) | 5.00631 | 5.00631 | 5.00433 |

    ss_hot had no baseline run at 3cd09e9; signoff/pending gives pd_balance -0.34, pd_phase_err +5.6 ps and a CK
    drift of 5.2 ps there at 4f2de77 (CI). Over the same window as after (5.4 to 25.81 ns) the tt baseline's own
    pass 2 gives pd_balance 0.861 and pd_phase_err -9.25 ps, so the PD rows moved with the run (the far end's
    breakpoints and the start), not with the shorter window. The CK drift left grows about 0.15 ps a ns (tt:
    +0.9 ps at 7 ns, +2.0 at 15, +3.9 at 25; before +7.4, +8.5, +8.6), not explained. At tt the third to sixth
    word clocks came at 11.47 to 23.46 ns (15.07 to 27.06 before). Not run after: ff_cold and ss_cold.

- CI at 80fd21e (clean clone, empty HOME, 8 cores; the lane's start and pass-2 end, the far end as a B
  source, the trained boost's corrected pulse, the clock-phase run's 20 ps data corners, vce's source
  stepping, divider on KLU, each bench with its own block runs): 0 errors in 160 bits at every corner;
  pass 2 ended at 28.1 to 28.4 ns (34th CK/4 rise and 1.2 ns); pd_balance +0.20 / +0.32 / +0.66 / +0.28
  and pd_phase_err -0.56 / +0.26 / -4.25 / -3.14 ps at tt / ss_hot / ff_cold / ss_cold; model_eye 15.5 /
  8.8 / 18.1 / 13.3 % and a_rms_err 6.3 / 1.9 / 7.5 / 1.6 %, both met everywhere. The logic on the model
  trained boost 2 at tt and ss_hot and 3 at ff_cold (3, 3 and 4 at 4f2de77), so the inner eye at the
  sampler is 74 / 88 / 95 / 96 mV (118 / 134 / 119 / 101 before); eye_height and both margins hold. The
  boost change came with the clock-phase run's data corners (the mixer's gain and delay the model reads
  moved a little and the sweep's zero-error span with them); not examined further. CPU 14,415 s; the
  only failures outside signoff/pending were the pending rows model_eye and a_rms_err, under which
  nothing failed any more (removed).

- Two faults in the lane bench's reading of the model (found by the analysis of attempt 3 for the pd rows, Link
  model), mended in commit e17f059:
  - The far end launched each bit lock_phase_ps (the model's launch-to-sampling delay modulo two bits at 10
    Gb/s) before a CK edge about five periods before the one that samples it. Pass 1's CK runs 866 to 1,738 ppm
    fast of the model's, so the realised delay came out 1.0 to 1.9 ps short. Each bit now leaves the model's
    whole delay (lock_delay_ps, 1.11 to 1.14 ns) before the edge that samples it.
  - Row a_rms_err compared the model's a_rms over its own window (16.2 ns after 8 ns of settling) with the
    lane's over 22.4 ns. PRBS7's baseband holds lines 39 MHz either side of the LO, and a window under a
    period of them reads a part: at ff_cold the model gave 82.8 mV over its own window and 100.4 mV over the
    lane's (CI at c1f3438, scratch runs of the model's eye run, /work/runs/lead/arms_window.py). The model's
    eye run now takes the lane's read window (--window-start, --window-stop, from the first bit's launch, the
    far end idle before it, as the lane's), and the lane reads its eye, baseband and PD rows over that window
    (to one bit and 0.1 ns before pass 2's end). Model tests on the window.
  Lanes at e17f059 (signoff sim, schematic and model, runs /work/runs/lead/lane_e17f059_<corner>), tt / ss_hot /
  ff_cold / ss_cold: 0 errors in 160 bits; eye 74.9 / 87.6 / 99.1 / 96.6 mV; margins 31.2 / 34.6, 40.9 /
  31.9, 32.8 / 36.6, 33.7 / 36.3 ps; model_eye 12.1 / 10.1 / 9.9 / 9.5 % (met); a_rms_err 31.7 / 39.8 / 33.3 /
  49.1 % (missed: model 69.6 / 45.8 / 100.3 / 101.1 mV against the transistors' 52.8 / 32.8 / 75.3 / 67.8 mV);
  pd_balance +0.254 / +0.363 / +0.842 / +0.383 and pd_phase_err -1.84 / -1.11 / -8.16 / -4.61 ps (balance
  missed everywhere, phase at ff_cold and ss_cold); ck_drift 6.6 / 2.0 / 8.6 / 7.3 ps; CPU 1,537 / 1,718 /
  2,014 / 2,022 s. Row a_rms_err was met before only through the windows.
- Where the model's a_rms excess comes from (scratch analysis of the same lanes, /work/runs/lead/insitu_gain.py
  and insitu_y.py, schematic against model, tt / ss_hot / ff_cold / ss_cold). The transistors' conversion gain
  in place, the lane's own u against its own y on its own LO through the measured poles (27 to 34 % of u
  left by the fit), is 14.6 / 9.9 / 15.2 / 17.7 where the model's mixer table holds 15.5 / 10.5 / 18.1 / 20.1 (one
  gain for every amplitude: the clock-phase run's whole-run fit over boosts 0, 3 and 7), 6 / 5 / 19 / 14 % over.
  The model's y on the same bits and launches (params_eye.txt's pulse at the trained boost) fits the lane's y
  with gain 0.95 to 0.96 (7 to 10 % left), but its baseband on the lane's LO is 15 / 14 / 10 / 18 % over the
  lane's y's: the pulse correction's least squares follows the eye, not y's content within the baseband's
  150 MHz of 5 GHz. The two give 22 / 20 / 31 / 35 % of the 32 / 40 / 33 / 49 %; the rest is not split. Attempts
  recorded for a_rms_err: two (mixer calibration attempts 1 and 2, Link model), neither kept.

- The far end idles balanced (commit 7e6a988). Idling a full swing low in the start and pass 1 and starting pass
  2 from there left y 156 mV off balance (tt), which the mixers' RF coupling (26 ns) held into the data; with
  the LO's duty off half while the clock path's devices even out their temperatures (about 12 ns from the
  composed start), it set means of 28 to 45 mV on a and b and compressed the baseband (Clock recovery
  baseband, "pd_balance: the offset of a and b on data"). The far end now idles at its common level and
  pass 2's first bit leaves from there. Lanes at 7e6a988 (signoff sim, schematic and model, runs
  /work/runs/lead/lane_s2_<corner>), tt / ss_hot / ff_cold / ss_cold: 0 errors in 160 bits; eye 77.6 / 88.4 /
  104.6 / 99.3 mV; margins 32.4 / 35.5, 42.0 / 32.1, 34.2 / 37.6, 35.2 / 36.4 ps; model_eye 8.2 / 9.1 / 4.1 /
  6.5 %; a_rms 74.5 / 53.4 / 101.9 / 104.3 mV on transistors against the model's 69.6 / 45.8 / 100.3 / 101.1,
  a_rms_err 6.7 / 14.1 / 1.6 / 3.2 % (met); pd_phase_err +1.39 / -2.07 / -1.20 / -0.31 ps (met); pd_balance
  -0.583 / +0.720 / +0.401 / +0.066 (met at ss_cold only); ck_drift 5.1 / 1.6 / 7.8 / 7.3 ps; CPU 1,562 /
  1,646 / 1,941 / 1,810 s. The a_rms figures in the entry above (the model's excess) belonged to the
  compressed start; the model's own-window figures that entry's replays were set against are mended too
  (e17f059), so with both a_rms_err holds.
- pd_balance is steep in the phase on this stimulus: PRBS7 on an LO locked to it gives u close to one line
  (minor axis 0.04 to 0.06 of the major in rms, replays above), so sgn(a - b) sgn(a + b) takes nearly one sign a
  few ps from 45 degrees, and the row's +-0.2 asks the transistor PD's zero within about a picosecond of the
  model's where pd_phase_err holds it within 3.3 ps. Still missed at tt, ss_hot and ff_cold.

- Lanes at 8f44715 (the far end idling balanced, the launch from the model's whole delay, the like-for-like
  window, and the baseband's tails on the ptat cell; signoff sim, schematic and model, runs
  /work/runs/lead/lane_m3_<corner>), tt / ss_hot / ff_cold / ss_cold: the logic trained boost 3 / 2 / 3 / 2;
  0 errors in 160 bits; eye 123.2 / 88.6 / 104.3 / 100.3 mV; margins 37.6 / 42.2, 37.0 / 37.0, 33.9 / 38.4,
  36.3 / 35.7 ps; model_eye 2.1 / 10.7 / 3.4 / 6.2 %; a_rms 122.5 / 80.8 / 116.5 / 104.0 mV on transistors
  against the model's 122.2 / 72.8 / 114.2 / 98.6, a_rms_err 0.3 / 9.9 / 2.0 / 5.2 %; pd_phase_err +0.83 /
  -0.90 / -1.25 / -0.44 ps; pd_balance -0.413 / +0.205 / +0.422 / +0.099 (met at ss_cold only); ck_drift 4.2
  / 2.4 / 7.9 / 7.2 ps; energy 10.66 / 9.92 / 11.29 / 9.33 pJ/bit; CPU 1,544 / 1,766 / 2,016 / 1,883 s. On
  the old lane bench the ptat change had put pd_phase_err at ss_hot at +10.8 ps and model_eye at ff_cold at
  20.2 % (attempt 3 for vref_ratio, Clock recovery baseband); with the bench's faults mended both hold.

- CI at 0bd9182 (clean clone, empty HOME, 8 cores, the machine otherwise idle): SIGNOFF OPEN, exit 0, 2,073 s
  of wall time, 12,996 CPU s. Every lane figure is the same as in the lanes at 8f44715 above (0bd9182 adds
  records only); bench model: cold lock 12.18 / 10.57 / 8.49 / 11.39 us, 12.18 us on the 18 dB ladder, re-lock
  1.216 us, FD pull-in 6,000 ppm at every corner, vref_ratio 0.267 / 0.359 / 0.267 / 0.339 (met at every
  corner); bench vce at ff_cold: the mixer quad's least VCE 0.600 V; bench mixbb at ss_hot: the RF and
  bbamp input pairs' least VCE 0.587 V and the mixer tail's VDS 0.245 V (no row reads them; pending
  headroom-hot).

## Offset bench

- A single deck could not carry both parts. The sampler's latches stop the run on a NaN
  ("timestep too small" in the sampler or the bias helpers) at the 20 ps step limit, and at
  20 ps the chain already costs about 2.8 CPU s a ns; a 5 ps limit on the whole deck would
  cost four times that. The bench is a command script with two decks: the sampler at a 5 ps
  limit (about 110 CPU s), the chain at 20 ps.
- ngspice's `stop` and `resume` with `alter` in between run one transient through the whole
  trim search, so the chain settles once. A B-source clock for the sampler (tanh of a sine,
  starting balanced) stopped at the first crossing; the sampler bench's trapezoid pulse,
  starting low, runs.
- The chain's LO sets the step: with free steps (trap or gear) a and b wander by 2 to 6 mV
  between 2 ns windows; at a 20 ps limit they hold within 0.1 mV and sit within about 1 mV of
  a 5 ps run (30 ps: stable but 2.5 mV off; 40 ps: 8 mV off).
- The data sampler remembers its previous decision: with a DC input ramped slowly up and
  down, both flip-flops switch at about +9 mV going up and -9 mV going down with no mismatch
  at all (nominal models, 17.8 mV wide), and 13 to 26 mV wide in the mismatch samples. The
  bench therefore searches each flip-flop's threshold after a preset 0 and after a preset 1
  and takes the middle as its offset. Diagnosis (scratch copies, not the circuits): the
  master alone is 4.5 mV wide; ideal buffers between master and slave leave 12.3 mV (sample
  1, from 18.8); the rise flip-flop without the fall one 16.3 mV; slaves and retime latch
  built as dlatch (one device a side) 13.2 mV nominal. The data source impedance (50 or
  133 ohm, with or without 53 fF) moves it by under 1 mV. Cause: the latches around the
  master switch at its sampling instant (the slave turns transparent and its outputs swing
  back through the data pair's base-collector capacitance into the master's outputs; the
  other flip-flop's master turns to track on the shared input), so the previous decision
  pushes the next. Proposed fix, not made (the circuits are not this bench's): isolate the
  masters, by a preamp in front of the sampler (gain 2 to 3, 4 to 8 instances a side, as the
  architecture's Matching section lists) and light slaves; see the report.
- The trim search leaves a one-sided residual: the binary search ends on the highest code
  that reads at most half ones, so a sign comparator at its final code needs between 0 and
  one trim step more input. On a + b and a - b the step counts double (the combiner halves
  them at the sign comparators' inputs), about 5 to 8 mV, which is 0.3 to 0.5 VREF. Sample 1
  (ndec 2, scratch run): s needs +7.6 mV on a + b, +0.48 VREF. Proposed fixes: half a trim
  step of fixed offset in the comparator (one half unit on xa beside the centring unit), so
  that the search's floor lands within half a step either way; or a finer trim for d and s.

## Logic

- Lock declared far from the data's rate. On the stand-in with the decoder's polarity
  reversed, the first lock check (net FD steps and PD mean over a window) declared lock
  with the VCO 5000 ppm below the data. Cause: the reversed FD drove the VCO to the alias
  where u turns once every 10 decisions (clk250 / 10); the sampled u then repeats, the FD
  sees only two-quadrant (ambiguous) steps and the PD averages to zero. Fix: the lock
  window also requires the kept FD decisions in quadrants 1 and 3 to outnumber those in 2
  and 4 (u sits at pi/4 mod pi at lock), which rejects a plain slip and a PD lock at
  -pi/4. The alias case still passes that test, so the logic cannot tell it; the system
  bench now checks the lock phase (mean sin(2 arg u) > 0.8) and the VCO's rate (within
  100 ppm of the data) on the stand-in, and fails with the polarity reversed (7 misses).
  With the right polarity the FD never drives there from the search's +-3000 ppm.
- Calibration over its budget. The trim search took 4.82 us on the stand-in, 4.83 to 4.85 us
  at tt and 4.35 us at ff_cold on the model, against the architecture's 1 us. Causes: 15
  counts one after another (5 bits, three passes at VREF codes 0, 2 and 3) of 32 decisions
  each at 181 to 216 MHz (band 0), each count behind its own request and acknowledge between
  clk_ref and clk250 (about 12 clk_ref and 5 clk250 cycles), and three VREF settles of 256 ns.
  Fix, with the same answer (the logic's README, Calibration):
  - a pass runs whole on clk250 (trim_search), one crossing a pass, and a step's trims settle
    for twice the code settle in clk250 cycles, at least the code settle's time at band 0.
  - a count ends as soon as its answer is certain for every comparator of the pass (half
    plus one ones, or half zeros), which is the answer the whole count gives on the same
    decisions, after 16 or 17 decisions far from the offset and up to 32 near it.
  - bias from a start applies the first pass's VREF code, and a VREF settle counts from the
    code's change, so two settles are left.
  After: 3.17 us on the stand-in; 2.91 to 2.93 us at tt and 2.54 to 2.61 us at ff_cold on the
  model (copies of the measured files with 2.5 times the mixer gain, ten runs each). The pass
  order (signs last, the threshold comparators holding t2) is kept, as the offset bench's chain
  runs it. Not at 1 us: the same answer needs 15 steps in turn of at least 16 decisions and a
  trim settle, and two VREF settles, about 2.7 us at tt by themselves. 1 us would take counts
  of about 8 decisions (resolving the threshold to 0.44 of the comparator noise against 0.22
  at 32, so a noisier answer near the toggle point) or fewer VREF codes (another trim rule).
- Trim accuracy of the threshold comparators. t0 - (t2 - t0) / 2 multiplies the half-code
  quantisation of each search by 1.5, and each binary search ends at the last code with at
  most half ones, half a code below the toggle point, so the final code sits within about
  1.5 codes of the offset with a bias of half a code down (stand-in: al 13 for an exact
  14.3). Not changed: the algorithm is shared with the model and the offset bench.
- Band walk too slow. With the band window from 1/8 below the target, the walk measured
  five bands with the long window (4.4 us). Fix: the long window from 1/16 below, 3.35 us.

- Re-lock slow at some phases and lock lost in run on the measured tt blocks (model, params from
  benches/blocks.py at tt). Re-lock 1.22 / 2.80 / 2.80 / 2.54 / 4.12 / 2.54 / 2.01 / 1.48 us at 0 to
  158 deg; at 180 deg the idle command was written after locked had fallen in run (trace: fall at
  115.18 us, idle at about 115.5 us), so the logic, which takes idle in run only, stayed in
  re-acquisition: a loss of lock, not a run sequencing fault. The drift run lost lock after 4.9 K
  (28 falls). Cause: the lock window required the net FD steps within 1 a window, and at lock the
  FD counts the baseband's own turning: the measured CTLE output's spectrum falls across 5 GHz, so
  u = LPF[y exp(-j w t)] turns one way more than the other even with the VCO on the data's rate.
  Counted by a scratch tap on the comparator pins in run (0 ppm, 20 us, 78 windows of 64 decisions):
  net FD steps -5:3 -4:4 -3:6 -2:14 -1:18 0:21 +1:11 +2:1 (mean -1.05, 36 % of windows past 1) on
  the measured file against -1:20 0:38 +1:20 on the hand-made file; the PD sum (within 8) and the
  quadrant balance (36 to 44 against 16) passed in every window on both. Two good windows in a row
  (phase lock) then came late, and four bad in a row (loss in run) came every few tens of us.
  Fix: the lock window (phase lock and run) checks the PD sum and the quadrant balance only; the
  frequency window keeps the FD. Two PD-balanced windows in a row cannot hold a slip (the window
  centre moves by the slip a window while the balance needs it within a fraction of it), and a
  slip of 1 net step a window or less passed the old FD term anyway. After: re-lock 1.22 to
  1.48 us at every phase on both files, drift held over 78 K on the measured file.
- Drift from 27 towards -40 C on the hand-made file (52 ppm/us) still drops locked twice at
  -39.5 K with the DAC at 501 to 1332, clear of its ends. Cause, counted with the same tap: band 7
  below code 2048 is 16 ppm a code, so the bang-bang loop's integrator (1/8 code a word clock at
  integral gain 4) needs about a fifth of the PD decisions one way to follow the ramp, and the PD
  sum reached 16 to 27 a window against the phase threshold of 16 (four in a row fail). With
  integral gain 5 written before the start the same probe held the whole -67 K with no fall (PD
  sums mostly within 12); at gain 4 it fell at 395 and 404 us as the model run does. Not changed in the defaults: a gain change needs cold lock,
  re-lock, drift, the logic bench and the units rerun. The measured file (39 to 42 ppm a code
  on band 6 on both sides of 2048) is not affected.

- The decoder took the comparators on the clk250 fall, where they start to reset (review
  table R31). The comparator alone (circuits/cmp.sp, trim code 16, 0.5 to 20 mV of input,
  scratch runs at each corner) sets q 0.65 to 0.81 ns after the rise at ff_cold, 1.16 to 1.40
  ns at tt, 2.25 to 2.40 ns at ss_hot and 1.88 to 2.44 ns at ss_cold: past the fall (2 ns) at
  the slow corners, where the fall took the previous decision or one still changing. The
  model hid it, presenting each decision at the rise and clearing it at the fall right after
  the logic had read it. Fix: the logic captures the comparators on the next clk250 rise
  (setup at least 1.0 ns at the timed 3.5 ns, hold the least clock-to-q, 0.65 ns), as a timing
  rule in the logic's README; one clk250 cycle more from sample to DAC (2.25 and 2.75 word
  clocks). The model holds q from the measured clock-to-q after a rise to the same after the
  next, as the SR latch does. The comparator's threshold runs now read q before the next rise
  too, where it is settled at every corner: at ff_cold their offset moved from 3.0 to 2.0 mV
  (the ramp moves 1 mV in half a period).
- Cold lock at -300 ppm and training at 0 ppm failed on the measured ff_cold blocks (and one
  of ten seeded cold locks at tt). Causes, found on the model with a tap on the comparator
  pins:
  - VREF sits at 0.85 of a_rms at boost 0, where cold lock runs (17.9 mV against 21.2 mV at
    ff_cold; 16.3 against 20.0 mV at tt, bench model). About a fifth of the decisions have both
    a and b outside the dead zone, so the FD's kept decisions lie tens of ns apart and alias
    from 1000 to 2000 ppm on: a frequency window (512 ns, net steps within 1) passed by chance
    1600 to 2900 ppm off the data's rate (ff_cold -300 ppm seed 1, tt +300 ppm seed 3). From
    there the PD alone never pulls in (its sum averages to zero while the phase slips), the
    phase step had no way back, and it timed out after 8.2 us. The FD's pull-in (run `pullin`)
    was 1000 ppm at tt against the architecture's 4000, so a search left within its 3000 ppm
    could not be pulled in either. The same with random data in place of PRBS7.
  - Where the PD did hold lock (ff_cold -300 ppm seed 2 on the earlier parameter file: CK within
    20 ppm of the data, u in quadrants 1 and 3 at every kept decision), only 12 to 19 decisions
    of a lock window were kept by the FD against a quadrant threshold of 16, so two good
    windows in a row came too rarely and the step timed out again.
  - Fix in the logic: phase lock goes back to frequency lock after eight failed lock windows
    in a row, at most three times an acquisition (the logic's README, Sequencer). Bench model
    at ff_cold then locks all ten runs, nine within 18.0 us and one, after a fallback, in 23.2
    us (row cold_lock missed), trains at 0 ppm (boost 4, VREF at 0.33 of a_rms at that boost)
    and holds lock over the 78 K drift; the FD pulls in 2000 ppm. At tt the failing run locks in
    24.4 us (the other nine within 15.5 us) and the pull-in is 3000 ppm (bench model). The
    quadrant threshold is not lowered: at 16 of 64 decisions it rejects a slip at about 4 sigma.
  - The logic bench's lock cases on the measured files (one seed) fail on the ff_cold file at
    -300 ppm without the fallback (never locked, 4 checks) and pass with it.
  - The cure is the baseband, as the review table's R20 says. On scaled copies of the files
    (mixer gain times 2.5, a diagnostic of the cause, not the fix: a_rms 53 mV at boost 0,
    VREF at 0.34 of it) every run locks: worst 17.96 us at ff_cold, 18.26 us at tt, 15.22 us on
    the 18 dB ladder at tt, and the FD pulls in beyond 6000 ppm at each (scratch runs with the
    fallback).
- The DAC search's whole windows (1.34 us each) ran until a count equalled the target exactly:
  the step took 4.1 us at most seeds and 8.35 us at others (ff_cold, 2 of 5 seeds at each sign,
  bench model; 4 of 10 runs on the scaled file), over the architecture's 8 us for band and
  DAC together. Cause: a window's count is floor(336 (1 + e) + phi), with phi where the
  window starts in the clk250 period; near the rate phi barely moves from one window to the
  next, so codes 148 to 1585 ppm off missed the exact count window after window (ff_cold seed
  3: 2176, 2240, 2208, 2224 at -1585, +1289, -148 and +570 ppm, each a whole window and a
  smaller step). Fix: every window stops as soon as its count decides (a count over twice the
  cycles is certainly fast, one under certainly slow), so the binary search stays between
  codes tried on either side of the rate. It ends when a whole window stays undecided (within
  2976 ppm) or after the decision at step 64 on the middle of the 64 codes left (within 32
  codes, 1920 ppm at the architecture's largest DAC step of 60 ppm), and a search that saw no
  code on one side tries the other band. After: 1.81 us at tt and 1.38 to 1.42 us at ff_cold
  in every run (model, scaled files) and 1.78 us on the stand-in. The unit bench of the search
  takes 1.4 to 3.7 us over nine target positions and DAC slopes of 16 to 60 ppm a code.
- Band walk 3.34 us at tt (2.96 at one seed) and 1.87 us at ff_cold on the model: a far band
  cost a whole walk window and its settle (22 cycles), and from the first band within 1/16 of
  the target every band took the whole band window (four at tt). Fix: the walk's count stops
  once the band is certainly under or over 15/16 of the target (far bands in 3 to 15 cycles),
  and the first band at or over the target stops once it is certainly farther over than the
  band below was under. After: 2.50 to 2.51 us at tt and 1.42 to 1.57 us at ff_cold (model),
  2.66 us on the stand-in. Band and DAC together: 4.30 to 4.32 us at tt, 2.80 to 2.94 us at
  ff_cold, against 7.50 and 10.22 us at most before.
- Cold lock, worst of ten (model/alfiq_model cold, five seeds at +300 and -300 ppm), with the
  three fixes above: 13.41 us at tt (18.26 before), 10.88 us at ff_cold (17.96) and 13.66 us
  on the 18 dB ladder at tt (15.22) on the copies with 2.5 times the mixer gain; on the
  measured files themselves 14.97 us at tt (24.38) and 14.65 us at ff_cold (a time-out at
  -300 ppm seed 2 before), and still no lock on the 18 dB ladder. What spreads the runs now
  is frequency and phase lock: the phase step fell back to frequency lock in 6 of the 30
  scaled runs (phase step 2.8 to 3.6 us) and in most unscaled runs at ff_cold (up to 6.4 us).
  The drift run holds lock over 78 K on the scaled tt and ff_cold files (DAC 2237 to 3523 and
  2203 to 3305, as before). Re-lock, worst of nine phases at seed 1: 1.48 us at tt on both
  files and at ff_cold on the measured file, as before, but 2.27 us on the scaled ff_cold file
  (1.74 before, 112 degrees taking four more lock windows). Re-lock runs neither calibration
  nor search, so what differs is the state the cold lock leaves. Over seeds 1 to 16 on that
  file it took 1.48 to 2.01 us before (over 2 us at seed 9 alone) and 1.48 to 2.27 us after
  (over 2 us at seeds 1 and 14). This tail of the phase step will meet row relock (2 us, seed
  1) once the baseband is raised. Not mended here.
- The system case of the phase step's fallback relied on the search ending about 1750 ppm off
  the data. The new search ended 70 ppm off, the frequency window passed near the rate, and
  nothing fell back. The case now runs the data 2000 ppm below the reference, which a search
  against clk_ref can't see.
- Re-lock from idle slow from some starting phases (model/alfiq_model relock, worst of nine
  phases, seeds 1 to 16). On the copies with 2.5 times the mixer gain it took 1.22 to 2.01 us
  at tt (over 2 us at seeds 4, 14 and 16) and 1.48 to 2.27 us at ff_cold (seeds 1 and 14), on
  the measured files 1.48 to 1.74 us. The slow phases lay at 68 to 135 degrees (a few at 45
  and 180) and each took one to four more lock windows of 0.264 us than the least, 1.216 us.
  Cause, from a scratch print of each lock window's PD sum and quadrant balance: the phase
  step pulled the phase in with the whole loop. The pull-in's PD decisions, all one way, fell
  in the first window, and each moved the integrator by 1/16 code. The loop then paid them
  back by leaning the PD the other way for about one window (Kp over Ki is 64 decisions), so
  the next window or two ended near or past the phase threshold of 16 as well (scaled ff_cold,
  seed 1, 112 degrees: PD sums 18, -17, -1, -17, 1, 3). The bias wait, the windows and the
  dead zone were not the cause. The bias step took the same 74 cycles from every phase, every
  window from the seventh after a wake passed (1469 windows on the scaled files, PD sums
  within 15, quadrant balances 36 to 48 of 64), and at the trained boost the dead zone
  dropped 1.6 % of the PD's decisions and 20 % of the FD's (train run on the scaled files,
  VREF at 0.13 to 0.14 of a_rms).
  Fix: a wake sets the loop filter to pull-in, the proportional path alone with the
  integrator held, through the bias step. The phase is pulled in while the bias settles
  (90 degrees in 140 to 160 ns at the measured DAC slopes, against a wait of 512 ns) and
  nothing winds up. Phase lock then runs its lock windows with the integrator on, with the
  same length, count and thresholds, so they reject a slip and a lock at -45 degrees as
  before, and the benches' checks of the lock phase and the rate, which catch the alias,
  still pass. After: 1.216 us at every phase and seed on the four files, and in the
  first two windows after each wake on the scaled files (576 windows) PD sums within 15 and
  quadrant balances of 35 or more. A lost window would leave 1.48 us. The stand-in's lock
  cases now re-lock a second time with u turned 112.5 degrees in idle: 1.21 us, as in place
  (1.74 us before the fix, which that check fails). Cold lock and the drift run do not pass
  through idle and are unchanged (worst of ten 13.41 us at tt, 10.88 us at ff_cold and 13.66
  us on the 18 dB ladder on the scaled files, drift held over 78 K at both). At seed 11 on
  the measured tt file and seed 14 on the measured ff_cold file the relock run never reaches
  its first lock and training at +300 ppm, before and after, a cold lock of the low baseband
  outside the five seeds of the cold run.

## Link model

- The frequency detector of the shared algorithm (quadrant steps of u = a + jb) counts the wrong way
  on the model. Cause: u = w exp(j theta) with w a baseband random process of random sign (the data
  mixed down), so every sign change of w is a half turn of u, and a half turn plus the slow rotation
  between kept decisions reads as a step the other way. Swept on the model with the logic replaced by
  a counter (band 7, fixed DAC, PRBS7 at 10 Gb/s, a_rms 53 mV, VREF code 3, 8 us, no jitter): net
  u steps +223 / +128 / -32 / -13 / 0 / -2 / +38 / -102 / -234 at -4000 / -2000 / -1000 / -300 / 0 /
  +300 / +1000 / +2000 / +4000 ppm, against ideal -642 ... +639. Quadrant steps of u^2 (real part from
  sgn(a - b) sgn(a + b), imaginary part from sgn(a) sgn(b), the same keep rule) are blind to w's sign:
  -402 / -535 / -316 / -91 / 4 / 100 / 299 / 477 / 401. With quadrant steps of u, cold lock never
  came (the FD step ended near -1500 ppm and the phase step timed out). Fix: the decoder counts
  quadrant steps of u^2 (counter-clockwise when the VCO is fast, the polarity of u); cold lock in
  14.9 us at +300 and -300 ppm on the hand-made parameters, and every case of the logic bench
  passes.
- With the hand-made pulse at 50 mV peak (boost 0), a_rms was 22 mV, so VREF code 3 (18.9 mV) sat at
  0.85 a_rms instead of about 0.3, and few decisions passed the dead zone. The stand-in pulse now peaks
  at 120 mV at boost 0 (a_rms 53 mV, as the lane's 55 mV) and 150 mV at boost 7 (a_rms 85 mV).
- The mixer filter ran at half speed: the compiler packed I and Q into vector loads behind scalar
  stores, a failed store forward on every time step. The two channels are now kept as pairs.
- The re-lock run went idle while the boost and interpolator sweep was still running, and the logic
  ignores idle there, so it measured nothing. The run now waits for the run step first.
- The drift run at 1 K/us (561 ppm/us) lost lock: the loop's integrator slews at most 1/8 code a
  word clock (15.6 codes/us, about 330 to 590 ppm/us on band 7), and at 0.2 K/us the logic declared
  lock lost in mid range. At 0.1 K/us (60 ppm/us) the loop tracks, and the lock holds until the DAC
  reaches 4095 after 64.6 K, at about 92 C (hand-made band 7 ends of 4.79 and 5.20 GHz: +4.0 % above the lock
  point against the -4.65 % the VCO moves from 27 to 105 C).
- The drift run from 27 towards -40 C (+3.49 %, 52 ppm/us) dropped locked twice at -39.5 K with the
  DAC at 501, clear of its end (band 7 below code 2048 is 16 ppm a code against 38 above), and the
  logic re-locked by itself with its codes kept. Not yet understood; the run-mode lock windows are the
  first suspect.

- The model presented a comparator decision only while clk250 was high and read zero while it
  was low, so a logic that captured at the fall met the decision and one that captured at the
  next rise met nothing; neither matched the circuit, whose SR latch holds q through the
  reset. It now presents q from `cmp_clk_to_q` after the rise until the same delay after the
  next (1.27 ns at tt and 0.81 ns at ff_cold, the slowest decision of the model bench's
  comparator runs) and stops the run if a decision has not settled by the next rise.
- a_rms depends on the boost far more than the dead zone allows for: at tt 20.0 mV at boost 0
  while the loop acquires, 36.3 mV at the trained boost 2 (VREF at 0.81 and 0.45 of a_rms);
  at ff_cold 21.2 mV at boost 0 and 54.2 mV at the trained boost 4 (bench model). On the
  18 dB ladder a_rms at boost 0 is 12.8 mV, VREF 1.27 of it, and cold lock fails at all ten
  runs in the phase step (bench model at tt, with and without the fallback; row
  cold_lock_18db).
- The model bench's non-block part costs 257 CPU s at ff_cold and 314 s at tt with the 18 dB
  runs (cold 30.0 to 32.5 s over ten runs, pullin 24.7 to 34.9, relock 17.7 to 19.4, drift
  166 to 167, train 13.5 to 14.0, cold on the 18 dB ladder 52.2; on a machine loaded with other
  simulations), and the 18 dB pulses 76 s of block runs. Half of it is the front end's sum over about 30 bits at every time step
  (perf: FrontEnd::signal 53 %, the time step 20 %, the LO's sincos 10 %, the VCO's Gaussian
  jitter draws 11 %).
- The model's pulses were 7 to 12 % low (R22 in the review table): an AC sweep of 40 points a decade
  is 296 MHz apart near 5 GHz, where the channel's 1 ns delay turns the phase by about 110 degrees
  between points, and real and imaginary parts were interpolated linearly. Fix: the bulk delay comes
  out first (median group delay over steps under 100 MHz, refined by a fit of the phase left), what
  remains is interpolated in magnitude and phase and must turn by at most 30 degrees between points
  where it is heard (at tt it turns 8 to 21 degrees, the most near 22 GHz), and the FFT spans 16 ns so
  that the tail does not wrap round. On a delayed two-pole response at 40 points a decade the old way
  lost 8.5 % of the peak and the new one 0.04 %. On the lane's own AC decks at tt (run base_lane_tt)
  the peaks rose from 60.8 / 78.6 / 140.8 mV to 65.4 / 85.5 / 158.0 mV at boosts 0 / 2 / 7. Checks, once
  at tt (scratch runs of the block decks): a sweep of 160 points a decade gives the same pulse within
  0.014 % (boost 0) and 0.032 % (boost 7) of the peak; a transient of one small UI pulse through the
  same front end with the sampler taken out gives the AC pulse to 1.5 ps (0.75 ps of it the channel
  ladder at a 2 ps step, below) and a gain of 1.001, 0.37 % rms of the peak apart.
- With the sampler in, the same small-signal transient came 9.75 ps later and 3 % lower than the AC
  pulse. Cause: the sampler's latch clocks are AC-coupled, so at DC every latch sits between track and
  hold and the AC sweep linearises them about that point, while in a transient they regenerate (a
  static CK, or one running, gives the same). Fix: the pulses keep their AC shape and take the delay
  and gain of the front end on PRBS7 at the specified swing with the sampler's CK running (one
  transient at boost 0, 50 bits, fitted against the sum of the AC pulse): +10.5 ps, gain 0.983 and a
  -19 mV offset of the CTLE output at tt; boost 2 gave +11.25 ps and 0.974 (scratch run), and the
  lane's own CTLE output at tt (run base_lane_tt, boost 2) +11.5 ps and 0.951 against the AC pulses.
  The open-loop eye of the model on the lane's bits and CK at tt went from 66.1 mV (17 % under the
  lane's 79.9 mV) to 94.5 mV with the dense pulses alone (18 % over) and 79.5 mV with the front end's
  delay and gain (0.5 %), the lane's other parameters kept (scratch runs on base_lane_tt's files); on
  the whole new parameter file of tt (run after_tt) it is 85.8 mV (7.5 %), where the new apertures
  (below) move the model's instants 3.8 ps from those at which the lane took its eye.
- A channel ladder in transient runs late at the whole receiver's step limit: channel and term alone,
  one small UI pulse, against their AC pulse: +4.75 ps at a 5 ps limit, +0.75 ps at 2 ps, 0.0 ps at
  0.5 ps (gain 0.997 to 1.000). The lane's passes run at 5 ps, so their data come about 4.75 ps late;
  the block runs use the same limit, so the front end's delay above carries it.
- The mixer's tone runs measured a saturated bbamp, not the mixer on data (R24, R32): a tone at the
  LO's rate puts all its power at DC, and from 0.1 V a held at 0.32 V. At tt a 0.1 V tone gave a gain
  of 6.5, a 15 mV one 16.0. The baseband poles were fitted from 1 MHz, inside the mixer's RF coupling
  (1.9 pF, 50 kOhm, 16 MHz), which took the reference gain from 15.7 to 5.2 and the poles to 343 MHz;
  fitted from 40 MHz they are 176 MHz. A small tone beside a large one at 2.1 GHz kept the gain at 16
  to 17.7 up to 191 mV, and trapezoid LO sources at the mixer's pins gave 16.5 on data, where the lane's
  own a, b and y at tt (boost 2, 20 ns) give 12.8 and 11.9 ps: the interpolators' LO switches the quad
  less hard. Fix: gain and delay on data on the interpolators' LO, in the clock-phase run (below), a
  third of it for each of boosts 0, 3 and 7 after a 1.5 ns lead-in (without it the first window read
  9.9 where it now reads 13.6 at tt). At tt: 13.6 / 14.3 / 10.7 at 97 / 123 / 195 mV, delay 15.2 to
  16.1 ps; at ss_hot 10.2 / 12.5 / 10.5 at 92 / 121 / 190 mV, 21.8 to 17.5 ps (scratch runs of that
  deck). Each window holds 37 bits and the gain moves with what they hold (the fit leaves 25 to 50 % of
  u at boosts 3 and 7), so this is not yet a clean law against amplitude. On the lane's bits at tt the
  model's a_rms is 55.3 mV against the lane's 46.0 mV (sqrt((var(a) + var(b)) / 2) from 8 ns; 43.2
  from 16 ns; the lane's printed 37.0 mV is the rms of a alone), 20 % over: the run gives a gain of 14.0
  at boost 2's amplitude where the lane's own a, b and y give 12.8. The baseband's angle on those bits
  is 75.3 degrees on the model against 55.5 on the lane (the old file gave 37): the new code 9 phase
  (2.2 ps early against the lane's pass 1), the mixer's delay (15.4 against the 11.9 ps fitted in the
  lane) and the front end's delay at boost 0 for boost 2 (10.5 against 11.25 ps) explain about 13 of
  the 20 degrees; the rest is not found yet.
- The interpolator and LO Q delays were kept modulo 200 ps and applied in seconds at the model's VCO
  frequency (R23). They are now shares of the measured LO period, applied as phases, and every code is
  measured in one run at the band the logic keeps. The level shifters take 12 to 15 ns to lift the
  interpolator's switch gates (bit 3, a 0.3 um pMOS into them), so the run drives the code nodes from
  the rail through 200 ohm. The interpolator's own code inverters then take 0.4 to 0.6 ns, and with
  every bit changing at once (7 to 8) CK's swing collapsed for 0.6 ns: the codes step in Gray order,
  0.7 ns each. From a hard start the clock loads' AC-coupled inputs drifted CK by 4.6 ps over 8 ns;
  the ring now starts 20 mV off balance. Against the lane's own pass 1 at tt (code 9): CK after LO I
  -0.103 against -0.114 periods (2.2 ps), LO Q 0.246 against 0.249; the old table's code 9
  (interpolated between codes 5 and 10, from reads at 1.5 ns of a hard start) was -0.141.
- The sampler's apertures came from decks whose CK started at one level and were read at 2 ns, while
  the latches' AC-coupled clock inputs still drifted: -14.0 / -8.1 ps (rise / fall) at tt. With CK
  started from mid level the bisection gives -10.2 / -10.3 ps, as sweeps of one edge a CK period
  (8.6 ns, -10.2 / -10.2 ps) and one every 300 ps (15 ns, -10.0 / -10.0 ps) did. The bisection is kept,
  cheaper, with both halves in each deck (5 decks for 10) and each edge after 1 ns at rest.
- The VCO's block run at ss_hot found no oscillation at band 0: 3.3 GHz gives three rising crossings
  between 1 and 2 ns, and four were asked. Three now suffice.
- Block runs' CPU (R30): from 690 CPU s at tt (run before_tt) to 406 CPU s (run final_tt) and 582 at
  ss_hot (run final_ss_hot); the table is in the link model's description (Block runs). Not down to
  the 150 to 200 asked: the clock-phase run alone costs 167 CPU s at tt and 251 at ss_hot (12.8 ns of
  VCO, clock buffer, three interpolators, sampler, divider, both mixers and bbamps at a 5 ps step
  limit, and an operating point where the mixers' RF bias and the latches fall back on gmin
  stepping), and the front end at the specified swing adds 42 to 50. Every deck carries the whole bias
  cell (153 devices).
- With the new parameter files the model bench at tt and ss_hot (runs final_tt, final_ss_hot): cold
  lock 16.6 and 16.5 us, re-lock 1.74 us, the drift held over 78 K, training 0 word errors in 19,993
  bits (codes band 7 / 13, boost 2 / 4, pi 8 / 8). An intermediate file at ss_hot, whose mixer gain at
  boost 0 read 7.6 from a first window without lead-in, gave the model an a_rms of about 15 mV against
  VREF code 3's 14.9 mV, and cold lock timed out in the phase step at both +-300 ppm (run
  after_ss_hot2).
- With the baseband reworked (Clock recovery baseband), the block runs' clock-phase deck had no
  operating point at ff_cold ("timestep too small" on a bias line's reference HBT): the mixers'
  RF-bias guess still sat at the old 0.7 vcc divider (1.78 V) where the new one gives about
  1.29 V. The guess now follows the divider (one VBE and a quarter of the rest of vcc); the
  same deck then starts (scratch run of the failed deck with the guess alone changed).
- The model's mixer offset came from what the clock-phase fit left in its mean over the first
  window, on data. After the rework that was 31 / 30 / 43 mV on b at tt / ss_hot / ss_cold (0.3 mV
  before), it followed the chain's compression, not an offset, and at ss_cold it took the
  comparators' trims past their reach: the model's calibration failed at every seed. The offset
  is now read at the operating point with the LO held one way (deck mixer_rest): a schematic
  without mismatch carries under 1 nV there, as it should; mismatch is the offset bench's.
- The mixer's gain on data came out 3.2 at boost 0 at ss_hot (12.2 at tt), and the model's
  a_rms at boost 0 fell to 5.8 mV, so no seed locked and training found no codes there. Each
  boost's window holds 3 ns of PRBS7, whose lines 39 MHz either side of the 5 GHz LO hold most
  of the baseband (1 ns means of a and b swing by up to 150 mV), so a window's fit is set by
  one or two lines and their phase through the RF coupling. Over the whole run (11 ns, three
  boosts) the fit gives 15.3 / 10.7 / 20.1 at tt / ss_hot / ss_cold, in the ratio bench vce
  finds on transistors between tt and ss_hot (0.70 against 0.69). The gain is now the whole
  run's, one value for the three amplitudes, and the delay stays each window's. The model
  carries no gain against amplitude until a run long enough to resolve it (a few of PRBS7's
  12.7 ns periods at each boost) is paid for.
- Benches model and lane ran the same block runs at each corner (440 to 620 CPU s each). They
  now run once a build and corner: the first bench to get there runs them and leaves the
  parameters under build/blocks, keyed by a digest of every input they read (the corner's
  header, the cells, the included circuits and channel, the bench sources, the supplies); the
  other waits on a file lock and takes them, printing where they came from. The cells' first
  line names the bench that wrote them, so comment lines are left out of the digest.
- That sharing was taken out again (commit 3cd09e9): the project's tool facts for the sign-off
  say that benches share no results and write no cache, and bench lane's figures then rested on
  a file that bench model wrote. Each bench runs its own block runs again, about 253 CPU s at tt
  (bench model, signoff sim at 3cd09e9 on an otherwise idle machine: clock phases 121, front end
  on PRBS7 24, aperture 13, trims 12 and 11, five VCO runs 8 to 11, eight CTLE sweeps 2 to 3 each).
  CI pays them twice a corner; their cost is cut in the runs themselves instead (below).

- Bench model's CPU against the second budget (R30, P3), runs /work/runs/cpumodel/before_tt and
  before_ss_hot (the code as it was) and final_tt and final_ss_hot (now), signoff sim with one or two
  ngspice runs at a time beside other simulations, so a deck's CPU moves by up to 20 % between repeats.
  Block runs at tt from 429 CPU s (396 and 33 for the 18 dB pulses) to 383 (353 and 30), at ss_hot from
  582 to 487; model runs at tt from 231 to 106, at ss_hot from 61 to 31 (every cold run times out there,
  before and after). The bench as a whole at tt from 671 to 493 CPU s, at ss_hot from 656 to 522. Every
  parameter is as it was within 5e-6 (VREF, from its one line) and 0.2 fs (apertures), and every row's
  figure is the same (cold lock 12.76 us, re-lock, cold lock on the 18 dB ladder 16.07 us at tt). Short of
  the 250 and 100 asked: the clock-phase run alone takes 178 to 215 CPU s and is unchanged (below), and
  the drift holds its 780 us of model time.

  | CPU s | tt before | tt now | ss_hot before | ss_hot now |
  |---|---|---|---|---|
  | clock phases and mixer | 178 | 183 | 206 | 215 |
  | VCO (5 decks at tt, 7 at ss_hot) | 80 | 59 | 152 | 115 |
  | front end AC, 8 boosts | 31 | 30 | 62 | 63 |
  | front end on PRBS7 | 36 | 32 | 78 | 41 |
  | apertures | 34 | 17 | 33 | 18 |
  | comparator trims | 28 | 30 | 28 | 29 |
  | VREF | 8 | 2 | 20 | 2 |
  | baseband poles | 2 | 2 | 2 | 2 |
  | 18 dB pulses (tt) | 33 | 30 | | |
  | model: cold, pull-in, re-lock | 62 | 25 | 54 | 29 |
  | model: drift and train (one run now) | 144 | 65 | 7 | 2 |
  | model: cold on the 18 dB ladder | 24 | 15 | | |

- The model's time step spent 63 % of its CPU in the front end's sum over the 30 bits a pulse spans (perf,
  drift run at tt) and under 1 % in the Verilated logic, so the drift run's 130 s were the analog side's.
  The link steps on the pulse's own sample grid (ui / 32 both), so each bit's pulse now goes once into the
  samples ahead when it is launched (overlap-add) and a step reads one sample. The pull-in trials share
  their cold start up to the FD step, and train and drift share their lock and training (same seed, 0 ppm):
  the model runs these once and forks a child process there for each trial and for train's measurement.
  Every figure of every run is the same to its last printed digit on the same parameter file (210 figures
  at tt). The drift keeps its 78 K at 0.1 K/us: its DAC range is what it tests.
- In the block decks, KLU cost 20 to 30 % less than Sparse 1.3 in the VCO's and the front end's transients
  with the same waveforms (1e-12 of the VCO's frequency, 1e-7 of the front end's gain), and they now use it.
  The 18 dB front end's AC deck failed its operating point under KLU at tt, so the AC decks stay on Sparse
  1.3 and a KLU deck whose operating point fails runs again without it. In the clock-phase run KLU saved
  23 % but moved the first window's mixer gain from 12.19 to 12.33 (the other windows and every
  interpolator code within 0.03 %), so that run stays on Sparse 1.3.
- A deck with only the bias lines it feeds is cheaper, but the lines' pMOS mirrors load the gate line pg,
  which the tails' signal reaches: the front end's AC response moved up to 1.2 % near 8 GHz with four
  lines (0.3 % of the pulse's peak, against 0.03 % from a denser sweep), and the VCO ran 16 to 50 ppm
  faster with six (30 % less CPU). The aperture decks (sampler and divider lines: instants within 0.2 fs,
  half the CPU) and the VREF deck (its own line, 5e-6 of VREF) take only their lines; the others keep
  sixteen. The clock-phase run without the four lines it does not feed failed its operating point.
- The worst of the ten cold locks on the 18 dB ladder moved from 16.07 to 17.17 us with the six-line VCO
  table alone, to 18.23 us with the KLU mixer gain alone, and to 18.93 us with both (runs
  /work/runs/cpumodel/after_tt and after_ss_hot, block runs 323 CPU s at tt and 368 at ss_hot), while
  VREF, aperture and clock-to-q changes of 1e-5 left all ten runs as they were. Lock times from the model
  hold to about 2 us against parameter changes inside the parameters' own accuracy, not to their printed
  ns, so both savings wait for a steadier figure.
- At ss_hot the clock-phase run's first window gives a mixer gain of 3.18 at the boost 0 amplitude
  against 10.96 and 12.45 at boosts 3 and 7 (12.19, 16.50 and 12.76 at tt), so the model's a_rms at boost
  0 is 5.8 mV against VREF's 11.1 mV and every cold run, the pull-in and the training time out in the
  phase step (runs /work/runs/cpumodel/before_ss_hot and final_ss_hot alike). Not yet looked into.
- Tried and not kept: the pulses' eight AC sweeps as one deck with a control loop over the boosts cost as
  much as eight decks (each sweep's operating point still went through gmin stepping), and over the VCO's
  points it failed at a band change (the level shifters' .nodeset holds the first band); the clock-phase
  run's data as a behavioural PWL without breakpoints took 2,661 steps for 6,404 and 40 % less CPU, but the
  step then followed the 5 ps limit and the LO period moved 0.14 % and the mixer gains 4 to 7 %.

- The lane's own a, b and y (pass 2 from 8 ns, 22 ns of PRBS7 at the trained boost, fitted
  as the clock-phase run does; CI at 4f2de77) against the model's mixer from the clock-phase
  run: gain 14.4 / 11.0 / 12.6 / 19.9 at tt / ss_hot / ff_cold / ss_cold against the model's
  15.3 / 10.7 / 17.4 / 20.1, delay 6.7 / 10.7 / 0.9 / 5.3 ps against 9.0 / 17.5 / 11.2 / 9.5 ps
  at the trained boost's amplitude. The gain at ff_cold, 38 % over, is where a_rms_err misses
  (33 %); the delays run 2 to 10 ps late, the most at ff_cold, where pd_phase_err is worst
  (-22.4 ps), though ss_hot's error has the other sign. The clock-phase run's 3 ns windows do
  not resolve the mixer on PRBS7; a run as long as the lane's pass 2 at each boost, or the
  mixer fitted over the lane's own kind of stimulus, is the next attempt (not made).
- Mixer calibration, attempts 1 and 2 (branch wip-mixfit; runs /work/runs/mixfit, schematic, signoff sim with
  ALFIQ_SPICE_RUNS=1 on a machine loaded by other simulations). What the lane reads of its own a, b and y
  (baseline lane runs at 3cd09e9, pass 2 from 8 ns, trained boost 2 at tt and 4 at ff_cold): the fit
  u = K u0 that the clock-phase run made gives 14.26 / 6.54 ps at tt and 12.76 / 0.96 ps at ff_cold over
  21 ns, but 7.2 to 18.5 and -16.6 to 7.8 ps over its seven 3 ns windows; the ratio of the rms of u and u0
  about their means (what a_rms reads) gives 13.55 and 12.62, 11.6 to 16.1 over the windows; the angle
  between their mean squares (what the PD balances) gives 7.17 and 0.93 ps, 0.3 to 10.2 ps over the windows.
  Over the windows that angle delay follows the angle u sits at (ff_cold: 0.3 to 9.2 ps as u sits at 4.9 to
  23.4 degrees; tt 5.2 to 10.2 ps at 22 to 39 degrees), and the lane's u sat at 7.2 degrees at ff_cold
  and 28.9 at tt, not at the 45 the model locks it to.
- The clock-phase deck at ff_cold with boost 4 for the whole run (scratch run s_ff_b4, the deck of
  3cd09e9 otherwise; y 88 mV rms against the lane's 89 mV) reads 14.54 and 8.65 ps in the lane's way,
  with u at 39 to 43 degrees: 15 % more gain and 7.7 ps more delay than the lane at the same boost.
  Not explained: the deck's loads (no comparators on a and b, the CK interpolator's code stepping
  every 0.7 ns) and the angle u sits at are the suspects.
- Attempt 1 (commit 7fa46ea, runs att1_tt, att1_ss_hot, att1_ff_cold): data a little faster than the LO
  (u turning half a turn in each boost's read), a = G_I Re v and b = G_Q Im v fitted with a delay, and
  the model's G and tau taken where |a| = |b|. G_Q / G_I came out 2.2 at tt and 0.57 at ff_cold (boost 4)
  for two identical paths, and at ss_hot G_I came out negative (no fit: bench model failed); at ff_cold
  vref_ratio missed (0.214). A general 2 x 2 map in its place left 14 to 16 mV of 24 to 31 mV
  unexplained at boost 4 (scratch fits on the same runs). Taken out.
- Attempt 2 (commit 1e3e78d, runs att2_tt, att2_ss_hot, att2_ff_cold, lane att2_lane_ff_cold): boosts 0
  and 4, half the run each, each read over 4.35 ns (from 3 ns, and from 1 ns after the change), gain
  from the rms and delay from the angle of the mean square (benches/blocks.py, baseband_match), data
  locked to the LO as before; the data source's corners every 20 ps instead of 10.
  Bench model (signoff sim, schematic): tt boost 0 / 4 gain 16.60 / 10.53, delay 11.80 / 6.34 ps, trained
  boost 2, vref_ratio 0.347 (met; 0.38 at CI 4f2de77), cold lock 12.2 us; ss_hot 11.54 / 7.75, 13.16 / 21.48 ps,
  trained boost 2 (4 before), vref_ratio 0.521 (missed; 0.56 before); ff_cold 24.87 / 13.96, 6.44 / 5.92
  ps, trained boost 5 (4 before), vref_ratio 0.221 (missed; 0.31 before, met). cold_lock and relock met
  at all three. The boost-0 read does not hold: its two halves gave 9.8 and 28.3 in the lane's way (5.3
  and 25.6 by correlation) at tt, where boost 4's halves gave 11.9 and 10.4; the gain 24.9 at ff_cold is
  what takes vref_ratio there below 0.25. The same deck run twice at tt (bench att2_tt and scratch
  cpu_new_tt2, parameters rounded in the file between them) moved the delays by 2.5 to 2.9 ps and boost
  4's gain by 3.5 %.
- KLU in the clock-phase deck: the operating point failed at ff_cold ("timestep too small", scratch
  run s_ff_klu), so the deck stays on Sparse 1.3. The data source's corners every 20 ps instead of 10
  (scratch runs n_ff_10 and n_ff_20 at ff_cold, concurrent): 232 against 186 CPU s, the LO period
  199.90 against 199.65 ps and CK at code 8 -0.1295 against -0.1324 LO periods, where the lane's pass
  1 (5 ps step, no data; base_ff) gives 199.66 ps and -0.1314 to -0.1341; LO Q 0.2443 both. The
  clock-phase deck's CPU, old (3cd09e9) against new, each pair run at once on the same loaded machine
  (scratch runs cpu_old_tt2 / cpu_new_tt2 and cpu_old_ss / cpu_new_ss): 205.9 against 160.0 CPU s at tt,
  196.9 against 153.3 at ss_hot (22 % less); the other block runs are unchanged.
- Attempt 2 in the lane at ff_cold (run /work/runs/mixfit/att2_lane_ff_cold, commit 1e3e78d, schematic,
  against the baseline lane at 3cd09e9): the logic trained boost 5 (4 before); 0 errors in 160 bits; eye
  115.3 mV (119.3), margins 53.1 / 29.7 ps (49.8 / 28.6); a_rms_err 21.6 % (33.2 %: model 101.1 mV against
  the transistors' 83.1 mV), missed; pd_balance +0.783 (+0.795) and pd_phase_err -22.4 ps (-22.35),
  missed, unmoved; model_eye 37.8 % (30.1 %), worse at the new boost; ck_drift 20.6 ps (13.8). The
  lane's own a, b and y at boost 5 read 10.85 and -0.59 ps in the lane's way (u at 3.3 degrees) where
  the model took 13.96 and 5.92 ps (boost 4's, held beyond its amplitude): 29 % and 6.5 ps over.
  Rows a_rms_err, pd_balance and pd_phase_err are not met by this attempt.
- Where pd_phase_err comes from at ff_cold: the model's baseband angle on the lane's bits, CK and phase
  is 48.4 degrees with tau 5.92 ps (10.6 degrees), so its u0 lies at 37.8 degrees; the lane's u lies at
  3.3 degrees with -0.59 ps, so its u0 (its own y on its own LO's crossings) lies at 4.4 degrees: 33
  degrees (18.6 ps) apart before any mixer. At 3cd09e9 the same reading gives 28.4 against 5.5 degrees
  (12.7 ps of the -22.35). The interpolator's and LO Q's phases agree with the lane's pass 1 within
  1 ps (code 8: -0.1324 against -0.1314 to -0.1341 LO periods; LO Q 0.2443 against 0.2489) and the
  sampling offset is -1.2 ps, so y's timing at the eye centre holds; what differs is where y's content
  near 5 GHz sits against its eye centre, i.e. the front end's pulse shape on the model against the
  transistors' (model_eye 30 to 38 % at ff_cold). The mixer's delay is the smaller part of the row;
  the front end's shape (review table F12) is the next to look at for pd_phase_err.
- Next for the mixer: the boost-0 read in the clock-phase deck is not resolved (its halves 9.8 and
  28.3 at tt) and it took vref_ratio at ff_cold below 0.25; the deck reads 15 % more gain and 7 ps more
  delay than the lane at boost 4 with the same y, for reasons not found (loads on a and b, the CK
  code stepping, u's angle). Until then the gain at boost 4 and above is the part that moved the model
  towards the lane (a_rms_err 33 to 22 %).
- Neither attempt is on main: attempt 2 took vref_ratio at ff_cold out of its range (0.221) and
  moved model_eye at ff_cold the wrong way (37.8 %), for a_rms_err still missed (21.6 %) and pd rows
  unmoved. Main keeps the clock-phase run's fit of 3cd09e9 with the data source's corners every 20 ps
  (its CPU saving and its LO period nearer pass 1's). Attempts recorded for a_rms_err: two; for
  pd_balance and pd_phase_err: two (neither moved them; the front end's shape is the larger part);
  for vref_ratio at ss_hot: two (0.56 to 0.52 with attempt 2, still missed).

- Row model_eye (review table F12): the model's eye sits above the transistor lane's at every corner,
  141 / 137 / 155 / 122 mV against 118 / 134 / 119 / 101 mV at tt / ss_hot / ff_cold / ss_cold (CI at
  4f2de77; the same at tt and ff_cold in the baseline lanes at 3cd09e9, runs /work/wt/base_tt and
  /work/wt/base_ff), the other way round from F12's earlier run. Cause, at the trained boost: the CTLE output
  on data is narrower than the sum of its AC pulse (which carries boost 0's delay and gain from the PRBS7
  transient). Over 160 bits of PRBS7 at the specified swing through the front end alone (scratch runs of
  the block deck at boost 3 at tt and boost 4 at ff_cold, schematic, /work/runs/eye/scratch_tt and
  scratch_ff), the inner eye at its best phase is 132 / 145 mV where the AC pulse gives 141 / 156 mV, and
  20 ps off that phase the AC pulse gives 18 to 43 mV more than the transistors. A memoryless cubic fitted
  on the same runs expands (linear gain 0.80 to 0.86, positive cube), where the same fit at boost 0 is
  nearly linear (gain 0.97): no law fitted at one boost carries to another, so the measurement is made at
  the boost the eye is judged at. A least-squares pulse over 16 to 30 UI from 160 bits gives eyes 3 to 4 %
  either side of the transistors' depending on its length (its long tail takes up what the few bits cannot
  fix).
- Fix (commits 431f5ed, 4feb34e): the lane runs the front end's PRBS7 deck (front_end_response's, 50 bits,
  27 of them read) once more at the trained boost, and corrects that boost's pulse by least squares from
  3 UI before its peak to 5 UI after it, with a small ridge towards it and its tail kept
  (blocks.front_end_pulse); the model's eye and baseband runs read that pulse (params_eye.txt in the lane's
  folder). On the scratch runs the pulse corrected from 27 bits gives 127 / 139 mV for the front end's
  132 / 145 mV and follows its eye within 8 mV from 20 ps before to 20 ps after the best phase. On the
  baseline lanes' bits and CK (the model's eye run on their parameter files with that pulse, scratch):
  model_eye 141.0 to 125.3 mV at tt (error 19.1 to 5.9 %) and 155.1 to 136.2 mV at ff_cold (30.1 to
  14.2 %); model a_rms 70.8 to 69.2 mV at tt (a_rms_err 12.8 to 10.3 %) and 104.2 to 98.7 mV at ff_cold
  (33.2 to 26.2 %).
  At ss_cold (boost 2, the scratch deck on the parameter file of bench model's run
  build/signoff/alfiq.sim.model/spec/model/ss_cold at 4feb34e, /work/runs/eye/scratch_ss_cold) the front end
  alone gives 115.6 mV at its best phase, the AC pulse 128.3 mV and the corrected pulse 113.9 mV; at ss_hot
  (boost 3, bench model's run at 6b0dd80, /work/runs/eye/scratch_ss_hot) 140.4, 146.9 (10 ps late) and
  135.5 mV. No ss_cold or ss_hot lane was run on the fix, so the row there is not yet judged: at ss_hot,
  met at 2.2 % with the model over the lane, the corrected pulse should put the model a few % under it.
  Bench model at ss_cold and ss_hot (runs at 4feb34e and 6b0dd80, which change nothing it runs): cold lock
  11.408 / 10.112 us and vref_ratio 0.330 / 0.563 as in CI at 4f2de77; 604 / 616 CPU s in all.
- Lane at ff_cold on the fix (signoff sim, commit 431f5ed, build/signoff/alfiq.sim.lane/spec/lane/ff_cold,
  schematic and model): row model_eye met, 14.19 % (model 136.20 mV against the lane's 119.28 mV; 30.05 % and
  155.12 mV in the baseline lane at 3cd09e9); 0 errors in 160 bits; the corrected pulse's peak 104.9 to
  107.2 mV, 2.05 mV rms left by the fit; a_rms_err 33.24 to 26.21 % (model 104.23 to 98.74 mV, lane 78.23),
  still missed (the mixer's gain, above); pd_balance and pd_phase_err as before (0.795, -22.35 ps: the
  transistor lane is the same run, every transistor figure the same to its last digit).
- What is left at ff_cold is the lane's sampling instants, not the front end: the lane takes its eye at pass
  2's own CK edges (CK drift 13.8 ps from pass 1 at ff_cold), while the model samples a regular CK at pass
  1's period and the first bit's phase. The lane's own y gives 119.3 mV at its instants and 144.6 mV at the
  model's (at tt 118.4 and 123.2 mV); the corrected pulse gives 118.9 mV at the lane's instants, a cubic
  of the AC pulse's sum fitted on the lane's own y 130.9 mV.
- Cost: one more deck in the lane, the front end at the trained boost, and none in bench model. In the
  ff_cold lane above it took 77 CPU s, as much as the boost 0 deck in the same run (77.5; 41.2 in the
  baseline lane, a less loaded machine); about 24 CPU s at tt. The lane's ngspice runs summed 2,645 CPU s
  against the baseline's 2,307 (blocks 500 / 322, clock phases 232 / 149 on the same decks: the load), and
  the whole bench 2,762 CPU s (user and system, children included). At ff_cold and ss_cold the front end's deck fails its operating point
  under KLU and the failed try cost about 40 CPU s at ff_cold (scratch run); the second deck now goes straight to Sparse 1.3.
  numpy's solver on the correction's 258 unknowns took 7 CPU s in OpenBLAS's threads on the loaded machine
  (5 ms in one thread). Benches model and lane now hold numpy's BLAS to one thread from their start, and
  the correction uses numpy's own solver (commit c1f3438; a hand-written Cholesky stood in before).

- Attempt 3 for pd_balance and pd_phase_err: the lock phase from the model with the trained boost's corrected
  pulse (params_eye.txt) in place of the AC pulses (params.txt). Analysis only, no ngspice run. Transistor
  figures are the schematic lanes of CI at c1f3438 (/work/runs/lead/ci_c1f3438_spec/lane/CORNER: pass 1 and
  pass 2 raws, sent.txt, both parameter files). Model figures are from the model at b801007 on those parameter
  files (scratch tools and their outputs in /work/runs/pdlock/analysis). The model's open-loop baseband (eye.h's
  arithmetic) runs on the lane's bits, pass 1's CK period and the applied phase, at pi code 8 and the trained
  boost, and is read over the lane's own window (from 4 ns after the data arrive to the end of pass 2,
  22.6 to 22.9 ns). The closed-loop figures come from a scratch build of the model whose boost and pi code
  are held at the trained codes (/work/runs/pdlock/scratch_model, not committed). About 200 CPU s in all.
  Figures are given tt / ss_hot / ff_cold / ss_cold. A launch-to-CK delay d later turns u by -1.76 degrees a ps
  (model sweep). Lane figures are "the lane needs": the change in delay that would zero its row.

  | figure | tt | ss_hot | ff_cold | ss_cold |
  |---|---|---|---|---|
  | lane (schematic): pd_balance | +0.200 | +0.319 | +0.662 | +0.276 |
  | lane: pd_phase_err (ps), the delay change its angle needs | -0.56 | +0.26 | -4.25 | -3.14 |
  | lane: delay change that zeroes its balance (u turned, ps) | -3.0 | -4.9 | -4.8 | -4.5 |
  | model open loop, params.txt: balance / angle (deg) | -0.51 / 46.9 | -0.30 / 46.2 | -0.70 / 48.5 | -0.77 / 48.1 |
  | model open loop, params_eye.txt: balance / angle (deg) | -0.68 / 47.6 | -0.66 / 47.3 | -0.90 / 52.8 | -0.45 / 46.3 |
  | model open loop over 17 PRBS7 periods: balance zero moves, eye less AC (ps) | +0.35 | +0.61 | +2.42 | -1.03 |
  | model closed loop, codes held: lock_phase_ps with params.txt | 119.71 | 135.63 | 111.57 | 122.61 |
  | same with params_eye.txt | 120.06 | 135.96 | 114.09 | 121.21 |
  | lock moves (closed loop, ps) | +0.35 | +0.33 | +2.52 | -1.40 |
  | lane rows expected at the moved lock: pd_balance / pd_phase_err (ps) | 0.21 / -0.91 | 0.33 / -0.36 | 0.77 / -6.67 | 0.22 / -2.11 |

  The last row reads the lane's own a and b turned by the open-loop move, not a lane run. The corrected pulse
  moves the model's lock the wrong way at ff_cold (2.4 to 2.5 ps later where the lane needs 4.3 to 4.8 ps
  earlier) and at tt. At ss_cold it moves the right way by 1.0 to 1.4 ps. At ss_hot it helps the phase error
  and not the balance. Not kept: step 2 (the lane locking on params_eye.txt) was not built and no lane was
  run. Training on params_eye.txt as a whole is no alternative: only the trained boost's pulse is corrected in
  it, and the logic then trains another boost (3 / 2 / 4 / 3 against 2 / 2 / 3 / 2; model, train on those files).
- What the analysis finds instead: where pd_phase_err comes from at c1f3438. These are lane figures from the
  raws above against the model on the same bits, CK and window, in ps of delay in the row's sense. y is the
  lane's CTLE output fitted against the sum of the model's pulses (7 to 12 % of it left), relative to
  pass 1's CK. Conversion is the turn of the lane's a + jb against its own y times its own LO (a sine on
  the LO's zero crossings, or sgn(LO), within 0.4 degrees of each other), through the model's poles, less
  the model's turn from its mixer delay.

  | term (ps) | tt | ss_hot | ff_cold | ss_cold |
  |---|---|---|---|---|
  | rate: the model's lock at 10 Gb/s, applied on a CK 1,222 / 866 / 1,738 / 1,336 ppm fast | +1.06 | +0.66 | +1.96 | +1.74 |
  | pass 2's CK after pass 1's, mean over the window | -3.51 | -1.02 | -1.03 | -3.45 |
  | y: the lane's later than the model's (AC pulses; corrected pulse in brackets) | +1.89 (+1.39) | +2.48 (+2.23) | +3.13 (+1.13) | +1.17 (+1.42) |
  | conversion: lane 7.35 / 14.63 / 0.91 / 4.55 ps against the model's 6.96 / 16.88 / 8.26 / 6.87 | +0.39 | -2.25 | -7.35 | -2.32 |
  | sum | -0.17 | -0.13 | -3.29 | -2.86 |
  | the lane's pd_phase_err | -0.56 | +0.26 | -4.25 | -3.14 |

  What the sum leaves, 0.3 to 1.0 ps, is not split further (LO Q against LO I, distortion).

  - Conversion is the largest term at ff_cold. The model takes 8.87 ps from the clock-phase run's boost-3
    window (its boost-0 window gave 3.31 ps at the same corner), and the transistors convert with about
    0.9 ps. The front end's timing lies on the other side: the transistors' y comes 3.1 ps after the
    model's. The corrected pulse brings the model's y 2.0 ps nearer the transistors'. That helps the eye
    (F12), but it takes away part of the error that offsets the mixer's, so the lock moves the wrong way.
    At c1f3438 the part before any mixer is small (y 3.1 ps, the LO against CK within 0.6 ps). The reading
    at 1e3e78d (33 degrees before any mixer, above) no longer holds.
  - The rate term is the lane bench's. Each bit leaves lock_phase_ps (the model's delay modulo two bits at
    10 Gb/s) before a CK edge about five periods before the one that samples it. Pass 1's CK runs fast of
    the model's, so the realised delay from launch to sampling edge is lock_delay_ps times that rate
    shorter: 1.37 / 0.98 / 1.93 / 1.50 ps. At the model's own rate and lock_phase, and at the lane's rate
    with lock_delay_ps modulo the lane's two bits, the model's open loop sits at 44.8 / 45.3 / 45.2 /
    45.4 degrees (balance +0.04 / -0.08 / -0.08 / -0.11), as its closed loop does. Launching lock_delay_ps
    before the sampling edge would make the rows read the model's lock faithfully. The expected rows would
    then be worse: pd_phase_err about -1.6 / -0.4 / -6.2 / -4.9 ps. Not changed here.
  - The pass-2 drift (ck_drift's mean) is most of pd_phase_err at ss_cold and offsets the rest at tt.
  - pd_balance at tt and ss_hot is an offset, not a phase. Over the window the lane's a and b hold means of
    +32.7 / +13.1, +32.4 / +9.3, +28.5 / +20.9 and +44.5 / +20.5 mV, where the model's hold 2.3 mV at most on
    the same bits. Before the data arrive, a and b sit within 11 mV. With the means taken out, the lane's
    balance is +0.02 / -0.09 / +0.65 / +0.70. Fitted as u_lane = K u_model + c over the window, c is
    +28 / +21 mV at ff_cold (28 to 47 mV on a at every corner), and the model's u with that c added gives
    balances +0.22 / +0.48 / -0.43 / +0.25. With the fitted turn as well, the balances are +0.23 / +0.48 /
    +0.90 / +0.33, against the lane's +0.20 / +0.32 / +0.66 / +0.28. Square terms of the model's a and b
    take 3 to 11 mV of it. The rest is not yet explained. The model carries no offset on data (mixer_offset
    is read at rest).
  - Aside: on the lane's own window the model's u is larger than the lane's (gain of the fit 0.64 to 0.75),
    while row a_rms_err compares the model over its own 16.2 ns window with the lane over 22.6 ns. Over the
    lane's window the model's a_rms is 106.2 mV at ff_cold with params.txt and 100.6 mV with params_eye.txt,
    against the lane's 77.0. Over its own window it is 82.8 mV. In the same fit the lane's baseband lags
    the model's by 0.15 to 0.40 ns, and the fit leaves 17 to 46 % of the lane's u.
  - Next for these rows: the conversion delay on data at the trained boost, read as the lane reads it
    (its u against its y and LO), in place of the clock-phase run's window; the offset of a and b on data,
    found in the baseband and either carried into the model or removed; the launch from lock_delay_ps.
    Attempts recorded for pd_balance and pd_phase_err: three, none kept.
  - Since then (commit e17f059) the lane launches each bit from lock_delay_ps and compares a_rms over its own
    window; the rows at that commit are in the Lane section.

## Port changes

| block | architecture's ports | ports now | reason |
|---|---|---|---|
| idac | d0..d9 itune ib vcc vdd gnd | d0..d11 itune ib vcc vdd gnd | F3: 10 or 11 bits at no more than 60 ppm can't cover a band step and the temperature drift on both sides |
| bias | iref pd ib_* vtt vcc vdd gnd | iref pd pg vtt vcc vdd gnd | the sixteen tail lines moved into bias_line, so that a deck holds only the lines it feeds. pg is the mirrors' gate line |
| bias_line | not given (part of bias) | ib pg iref pd vcc gnd | one tail line with its mirror, reference HBT, beta helper, bleed, power-down switches and line filter, as in the bias cell before |
| ptat (new) | not given (part of bias) | pt pg pd vcc gnd | the gate line pt of a current proportional to absolute temperature (delta-VBE core, started from pg); the lines of both mixers, both bbamps and vrefgen mirror pt in place of pg, so that the baseband's gain holds hot (R20, P1; attempt 3 for vref_ratio, Clock recovery baseband) |
| rx_top | not given | vcc vdd gnd, padp padn iref pd rstn b0..b2 sq s0..s3 d0..d11 c0..c3 v0..v2, five trim bits per comparator (tah, tal, tbh, tbl, td, ts), q0..q39 clk250, the six comparator outputs | the logic's view of the slice; supplies first because ngspice dropped the vdd port when it came 111th of 112 (its name is also a parameter of signoff's header) and the 1.2 V domain floated |
| rlatch (new leaf), sampler | sampler of 5 slatch | rlatch dp dn ckp ckn qp qn ib vcc gnd, as slatch; sampler of 2 slatch (the masters) and 3 rlatch (the slaves and the retime latch), its ports unchanged | at ss_cold a slave's data pair has VCE of its VBE less the swing: one device a side instead of four gives the 70 mV that 0.6 V needs, and only the masters' pairs need four instances for matching (R10) |
