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

## Port changes

| block | architecture's ports | ports now | reason |
|---|---|---|---|
| idac | d0..d9 itune ib vcc vdd gnd | d0..d11 itune ib vcc vdd gnd | F3: 10 or 11 bits at no more than 60 ppm can't cover a band step and the temperature drift on both sides |
| rx_top | not given | vcc vdd gnd, padp padn iref pd rstn b0..b2 sq s0..s3 d0..d11 c0..c3 v0..v2, five trim bits per comparator (tah, tal, tbh, tbl, td, ts), q0..q39 clk250, the six comparator outputs | the logic's view of the slice; supplies first because ngspice dropped the vdd port when it came 111th of 112 (its name is also a parameter of signoff's header) and the 1.2 V domain floated |
