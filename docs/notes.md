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
  49 % at tt. Still open: 43.3 % at ss_cold.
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
  simulation. Both passes start from the same fixed asymmetric .ic on the VCO and divider
  outputs.
- The whole receiver's operating point does not converge: gmin stepping, source stepping
  and the transient fallback all fail, while the clock group (bias, shifters, VCO, DAC,
  clkbuf, interpolators), the front and baseband group, and cml2cmos with demux15 each
  converge in seconds. Cause found so far: the level shifters' latches with the CML
  latches, whose AC-coupled clocks leave each latch half tracking and half holding at DC.
  Fix so far: .nodeset guesses for every shifter and latch; the sampler, dividers and
  demux14 then converge, but not yet the data path with cml2cmos and demux15 on the
  divided clocks. Three attempts that did not help: pd high at the operating point,
  rshunt of 1e12 and 1e9 ohm, larger gmin and step counts. A power-up from zero with
  uic and ramped supplies runs, but the bias cell's gate line (about 2.9 pF of pMOS gates
  charged by 25 uA) needs about 100 ns to settle, so no asymmetric start is reached in a
  lane's length.
- ngspice's timestep was forced to 1 ps by `.tran 1p`; it is now 2 ps. Each MOS or HBT
  costs about 15 to 20 us an iteration (PSP and VBIC with self-heating), and the receiver
  holds about 2,300 devices (demux15 alone 1,008 MOS), so a lane pass of 30 ns is expected
  to take tens of minutes of CPU.
- The lane's mixer conversion delay came out with the wrong sign (-13.8 ps where the
  mixbb bench gives +13.0 ps): the two RF phases were swapped in the arctangent, which a
  delay of zero in the behavioural stand-ins could not show. The arithmetic is now a
  function of its own with a test of a known delay in both signs, an inverted output and
  a late LO.
