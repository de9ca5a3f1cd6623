* bias_line: one tail bias line, mirrored from the bias cell's gate line
.subckt bias_line ib pg iref pd vcc gnd

* The line is the base of an npn13G2 Nx=1 at 50 uA over rppd w=1u l=7u. A
* helper follower supplies the base current of every tail on the line, with a
* 2.5 uA bleed so that sixteen lines fit the budget. The line capacitor has a
* series resistor: without it the helper loop peaks (Q about 6 near 500 MHz).
* In power-down the bleed stops and switches ground the mirror node and line.
xmp c pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice the reference's xmp0
xqr c ib e gnd npn13G2 Nx=1
xre e gnd gnd rppd w=1u l=7u
xqh vcc c ib gnd npn13G2 Nx=1 ; beta helper
xmb ib iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd ib pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc c pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb ib z cap_cmim w=20u l=20u ; 0.6 pF
xrz z gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw ib gnd 20f ; wire est, route to the block
.ends bias_line
