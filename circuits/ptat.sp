* ptat: gate line pt of a current proportional to absolute temperature, for the baseband's tail lines
.subckt ptat pt pg pd vcc gnd

* The mixers' and bbamps' gains are set by gm = Ic / VT and fall about as 1 / T on a
* constant tail; a tail proportional to T holds them (the architecture's Budgets,
* Baseband; design review R20, P1). One core: the lines of both mixers, both bbamps
* and vrefgen's replica all mirror pt, so the replica's load drop tracks bbamp's.
* Delta VBE of 1 against 8 instances at equal currents, VT ln 8 = 54 mV at 27 C, over
* rppd: I = VT ln 8 / R, 31 uA at 27 C. A bias_line on pt (its mirror twice xmp2)
* carries 62 uA at 27 C, 1.27 times a line on pg; 1.08 times at -40 C (ff), so that its
* helper's VCE, the largest of the bias at ff_cold, is no higher than a pg line's; 0.93
* at ss_cold and 1.49 at ss_hot (I follows T / rppd).

* CORE
xmp1 b1 pt vcc vcc sg13_hv_pmos w=6u l=2u ; mirror of xmp2, 31 uA into the diode
xmp2 pt pt vcc vcc sg13_hv_pmos w=6u l=2u ; gate-line diode, the bias cell's xmp0
xq1 b1 b1 gnd gnd npn13G2 Nx=1 ; unit density
* eight instances (the kit draws mismatch per instance: the ratio's error averages)
xq21 pt b1 e2 gnd npn13G2 Nx=1
xq22 pt b1 e2 gnd npn13G2 Nx=1
xq23 pt b1 e2 gnd npn13G2 Nx=1
xq24 pt b1 e2 gnd npn13G2 Nx=1
xq25 pt b1 e2 gnd npn13G2 Nx=1
xq26 pt b1 e2 gnd npn13G2 Nx=1
xq27 pt b1 e2 gnd npn13G2 Nx=1
xq28 pt b1 e2 gnd npn13G2 Nx=1
xr2 e2 gnd gnd rppd w=1u l=6.9u ; about 1.9 kOhm: 58 mV at 31 uA
cw pt gnd 20f ; wire est, gate line to five mirrors
* no capacitor on pt: with 0.15 pF from vcc (as on pg) the lines settled from power-up in
* 125 ns against 99 without (bench bias, tt)

* START AND POWER-DOWN
* The core also rests at zero current: about 2.5 uA from the bias cell's gate line into
* xq1 starts it (a twelfth of the core's current: it adds VT ln 1.08 to the 54 mV, sized
* into R).
* In power-down pg rises to vcc and the switch grounds the bases.
xmk b1 pg vcc vcc sg13_hv_pmos w=0.6u l=2u ; 2.5 uA start current
xmd b1 pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
.ends ptat
