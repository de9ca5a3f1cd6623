* vrefgen: comparator thresholds around a replica of the bbamp common mode
.subckt vrefgen v0 v1 v2 thp thn ib vcc vdd gnd

* REPLICA OF ONE BBAMP HALF AT A THIRD OF ITS CURRENT
* load, follower density and divider ratio as in bbamp, so the common mode tracks its 0.45 (VCC - 0.4 V - VBE)
xrl1 vcc rl1 gnd rppd w=1u l=10u ; 3 x 2.67 kOhm at 50 uA: bbamp's 0.4 V drop
xrl2 rl1 rl2 gnd rppd w=1u l=10u
xrl3 rl2 rc gnd rppd w=1u l=10u
xqc rc rc ec gnd npn13G2 Nx=1 ; diode cascode keeps the tail under 1.6 V VCE
xqt ec ib et gnd npn13G2 Nx=1 ; 50 uA
xret et gnd gnd rppd w=1u l=7u
xqf vcc rc ef gnd npn13G2 Nx=1 ; 50 uA, bbamp's follower density
xrt1 ef rt1 gnd rppd w=1u l=18.5u ; 3 x 4.9 kOhm less half the ladder
xrt2 rt1 rt2 gnd rppd w=1u l=18.5u
xrt3 rt2 up7 gnd rppd w=1u l=17.3u
xrb1 dn7 rb1 gnd rppd w=1u l=13.9u ; 3 x 4.0 kOhm less half the ladder
xrb2 rb1 rb2 gnd rppd w=1u l=15.1u
xrb3 rb2 gnd gnd rppd w=1u l=15.1u
cwrc rc gnd 3f ; wire est

* LADDER
* 40 Ohm units at 50 uA: VREF = (code + 1) x 4 mV
xru7 up7 up6 gnd rppd w=10u l=1.27u
xru6 up6 up5 gnd rppd w=10u l=1.27u
xru5 up5 up4 gnd rppd w=10u l=1.27u
xru4 up4 up3 gnd rppd w=10u l=1.27u
xru3 up3 up2 gnd rppd w=10u l=1.27u
xru2 up2 up1 gnd rppd w=10u l=1.27u
xru1 up1 up0 gnd rppd w=10u l=1.27u
xru0 up0 mid gnd rppd w=10u l=1.27u
xrd0 mid dn0 gnd rppd w=10u l=1.27u
xrd1 dn0 dn1 gnd rppd w=10u l=1.27u
xrd2 dn1 dn2 gnd rppd w=10u l=1.27u
xrd3 dn2 dn3 gnd rppd w=10u l=1.27u
xrd4 dn3 dn4 gnd rppd w=10u l=1.27u
xrd5 dn4 dn5 gnd rppd w=10u l=1.27u
xrd6 dn5 dn6 gnd rppd w=10u l=1.27u
xrd7 dn6 dn7 gnd rppd w=10u l=1.27u
xcmid mid gnd cap_cmim w=20u l=20u

* CODE INVERTERS
xnv0 v0b v0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv0 v0b v0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnv1 v1b v1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv1 v1b v1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnv2 v2b v2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv2 v2b v2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* THP SELECT
xnp00a up0 v0b p1_0 gnd sg13_lv_nmos w=1u l=0.13u
xpp00a up0 v0 p1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnp00b up1 v0 p1_0 gnd sg13_lv_nmos w=1u l=0.13u
xpp00b up1 v0b p1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnp02a up2 v0b p1_1 gnd sg13_lv_nmos w=1u l=0.13u
xpp02a up2 v0 p1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnp02b up3 v0 p1_1 gnd sg13_lv_nmos w=1u l=0.13u
xpp02b up3 v0b p1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnp04a up4 v0b p1_2 gnd sg13_lv_nmos w=1u l=0.13u
xpp04a up4 v0 p1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnp04b up5 v0 p1_2 gnd sg13_lv_nmos w=1u l=0.13u
xpp04b up5 v0b p1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnp06a up6 v0b p1_3 gnd sg13_lv_nmos w=1u l=0.13u
xpp06a up6 v0 p1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnp06b up7 v0 p1_3 gnd sg13_lv_nmos w=1u l=0.13u
xpp06b up7 v0b p1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnp10a p1_0 v1b p2_0 gnd sg13_lv_nmos w=1u l=0.13u
xpp10a p1_0 v1 p2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnp10b p1_1 v1 p2_0 gnd sg13_lv_nmos w=1u l=0.13u
xpp10b p1_1 v1b p2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnp12a p1_2 v1b p2_1 gnd sg13_lv_nmos w=1u l=0.13u
xpp12a p1_2 v1 p2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnp12b p1_3 v1 p2_1 gnd sg13_lv_nmos w=1u l=0.13u
xpp12b p1_3 v1b p2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnp20a p2_0 v2b thp gnd sg13_lv_nmos w=1u l=0.13u
xpp20a p2_0 v2 thp vdd sg13_lv_pmos w=2u l=0.13u
xnp20b p2_1 v2 thp gnd sg13_lv_nmos w=1u l=0.13u
xpp20b p2_1 v2b thp vdd sg13_lv_pmos w=2u l=0.13u

* THN SELECT
xnn00a dn0 v0b n1_0 gnd sg13_lv_nmos w=1u l=0.13u
xpn00a dn0 v0 n1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnn00b dn1 v0 n1_0 gnd sg13_lv_nmos w=1u l=0.13u
xpn00b dn1 v0b n1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnn02a dn2 v0b n1_1 gnd sg13_lv_nmos w=1u l=0.13u
xpn02a dn2 v0 n1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnn02b dn3 v0 n1_1 gnd sg13_lv_nmos w=1u l=0.13u
xpn02b dn3 v0b n1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnn04a dn4 v0b n1_2 gnd sg13_lv_nmos w=1u l=0.13u
xpn04a dn4 v0 n1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnn04b dn5 v0 n1_2 gnd sg13_lv_nmos w=1u l=0.13u
xpn04b dn5 v0b n1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnn06a dn6 v0b n1_3 gnd sg13_lv_nmos w=1u l=0.13u
xpn06a dn6 v0 n1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnn06b dn7 v0 n1_3 gnd sg13_lv_nmos w=1u l=0.13u
xpn06b dn7 v0b n1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnn10a n1_0 v1b n2_0 gnd sg13_lv_nmos w=1u l=0.13u
xpn10a n1_0 v1 n2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnn10b n1_1 v1 n2_0 gnd sg13_lv_nmos w=1u l=0.13u
xpn10b n1_1 v1b n2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnn12a n1_2 v1b n2_1 gnd sg13_lv_nmos w=1u l=0.13u
xpn12a n1_2 v1 n2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnn12b n1_3 v1 n2_1 gnd sg13_lv_nmos w=1u l=0.13u
xpn12b n1_3 v1b n2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnn20a n2_0 v2b thn gnd sg13_lv_nmos w=1u l=0.13u
xpn20a n2_0 v2 thn vdd sg13_lv_pmos w=2u l=0.13u
xnn20b n2_1 v2 thn gnd sg13_lv_nmos w=1u l=0.13u
xpn20b n2_1 v2b thn vdd sg13_lv_pmos w=2u l=0.13u

* HOLD CAPACITORS
* absorb the comparators' kickback behind the select switches
xchp thp gnd cap_cmim w=36.5u l=36.5u ; 2 pF
xchn thn gnd cap_cmim w=36.5u l=36.5u
cwthp thp gnd 20f ; wire est, route to the comparators
cwthn thn gnd 20f ; wire est, route to the comparators
.ends vrefgen
