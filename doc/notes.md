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
- Bench pi read CK's duty as 44 % at code 0 and 56 % at code 15: its clock sources started
  at one level, so the operating point charged every AC coupling of the CK loads (216 fF into
  5 kohm a latch), and their discharge offset CK over the measuring window, odd about mid
  code because CK is I at code 0 and -Q at code 15. Run to 12 ns, or with the sources
  starting at mid level, CK sits at 49.6 to 50.5 %. The sources now start at mid level.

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
- Still open: two comparator errors at 3 mV at ss_cold (slow regeneration), and the mixer
  RF follower tail at 1.58 V VCE at tt (likely over 1.6 V at ff_cold).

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

- At ff_cold the logic on the model reaches no lock at -300 ppm and no training at 0 ppm:
  the phase-lock step times out (+300 ppm locks in 15.3 us). The lane therefore gets no
  codes there and stops. Not yet understood; no attempt recorded.
- Bench offset (16 mismatch samples, each with the comparators' trim search through mixers,
  bbamps, combiner and comparators) costs an estimated 1.5 CPU hours a sample, the chain at a
  20 ps step limit (2.8 CPU s a simulated ns) through 15 searches of 32 decisions at 4 ns:
  too long for CI. It runs as `make offset` from its own configuration.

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
- Calibration over its budget. The trim search takes 4.82 us on the stand-in against the
  architecture's 1 us. Cause: 15 counts one after another (5 bits, three passes at VREF
  codes 0, 2 and 3) of 32 decisions each at about 200 MHz (band 0), about 0.16 us of
  counting and 0.1 us of settle and handshake each. No fix within the shared algorithm;
  cold lock on the stand-in is still 14.8 to 15.1 us.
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

## Port changes

| block | architecture's ports | ports now | reason |
|---|---|---|---|
| idac | d0..d9 itune ib vcc vdd gnd | d0..d11 itune ib vcc vdd gnd | F3: 10 or 11 bits at no more than 60 ppm can't cover a band step and the temperature drift on both sides |
| rx_top | not given | vcc vdd gnd, padp padn iref pd rstn b0..b2 sq s0..s3 d0..d11 c0..c3 v0..v2, five trim bits per comparator (tah, tal, tbh, tbl, td, ts), q0..q39 clk250, the six comparator outputs | the logic's view of the slice; supplies first because ngspice dropped the vdd port when it came 111th of 112 (its name is also a parameter of signoff's header) and the 1.2 V domain floated |
