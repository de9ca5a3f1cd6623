* vrefgen: comparator thresholds around a replica of one bbamp output half
* 0.15 mA against the plan's 0.1 mA: the replica's shift runs at half of bbamp's current,
* because at a quarter the comparators' kickback lifted the thresholds' common mode 46 mV.
.subckt vrefgen v0 v1 v2 thp thn ib vcc vdd gnd

* REPLICA OF ONE BBAMP HALF
* load drop, follower density and shift as in bbamp, so that the thresholds' common
* mode is a and b's at every corner; the load at a third of bbamp's current, the
* follower and shift at half
xrl1 vcc rl1 gnd rppd w=2u l=10.8u ; 3 x 1.47 kOhm at a sixth of bbamp's tail: its drop,
xrl2 rl1 rl2 gnd rppd w=2u l=10.8u ; both on lines of the ptat cell, so the drops track over T
xrl3 rl2 rc gnd rppd w=2u l=10.8u
xqc rc rc ec gnd npn13G2 Nx=1 ; diode cascode keeps the tail under 1.6 V VCE
xqt ec ib et gnd npn13G2 Nx=1 ; 62 uA at 27 C
xret et gnd gnd rppd w=1u l=7u
xqf vcc rc ef gnd npn13G2 Nx=1 ; about 70 uA, bbamp's follower density
xrt ef up7 gnd rppd w=1u l=56.2u ; twice bbamp's 7.5 kOhm less half the ladder
xry vcc gy gnd rppd w=0.5u l=125u ; bbamp's sink reference
xmy gy gy gnd gnd sg13_hv_nmos w=16u l=4u
xms dn7 gy gnd gnd sg13_hv_nmos w=16u l=4u m=3 ; half of a bbamp sink
cwrc rc gnd 3f ; wire est

* LADDER
* 23 Ohm units at 70 uA: VREF = (code + 1) x 3.2 mV at rest, about 10 % more under the
* comparators' kickback. rhigh falls 2300 ppm/K against rppd's rise of 170, so VREF
* rises cold and falls hot as the baseband's gain does.
xr_up7_up6 up7 up6 gnd rhigh w=60u l=0.89u
xr_up6_up5 up6 up5 gnd rhigh w=60u l=0.89u
xr_up5_up4 up5 up4 gnd rhigh w=60u l=0.89u
xr_up4_up3 up4 up3 gnd rhigh w=60u l=0.89u
xr_up3_up2 up3 up2 gnd rhigh w=60u l=0.89u
xr_up2_up1 up2 up1 gnd rhigh w=60u l=0.89u
xr_up1_up0 up1 up0 gnd rhigh w=60u l=0.89u
xr_up0_mid up0 mid gnd rhigh w=60u l=0.89u
xr_mid_dn0 mid dn0 gnd rhigh w=60u l=0.89u
xr_dn0_dn1 dn0 dn1 gnd rhigh w=60u l=0.89u
xr_dn1_dn2 dn1 dn2 gnd rhigh w=60u l=0.89u
xr_dn2_dn3 dn2 dn3 gnd rhigh w=60u l=0.89u
xr_dn3_dn4 dn3 dn4 gnd rhigh w=60u l=0.89u
xr_dn4_dn5 dn4 dn5 gnd rhigh w=60u l=0.89u
xr_dn5_dn6 dn5 dn6 gnd rhigh w=60u l=0.89u
xr_dn6_dn7 dn6 dn7 gnd rhigh w=60u l=0.89u
xcmid mid gnd cap_cmim w=20u l=20u

* CODE INVERTERS
xnv0 v0b v0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv0 v0b v0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnv1 v1b v1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv1 v1b v1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnv2 v2b v2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpv2 v2b v2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* The taps sit near 0.3 V, where nMOS pass gates alone conduct well. thn carries the
* sign comparators' four inputs besides four of the threshold comparators', so its
* switches are twice as wide: the kickback's mean current then moves thp and thn alike.
* THP SELECT
xnp00a up0 v0b np1_0 gnd sg13_lv_nmos w=2u l=0.13u
xnp00b up1 v0 np1_0 gnd sg13_lv_nmos w=2u l=0.13u
xnp01a up2 v0b np1_1 gnd sg13_lv_nmos w=2u l=0.13u
xnp01b up3 v0 np1_1 gnd sg13_lv_nmos w=2u l=0.13u
xnp02a up4 v0b np1_2 gnd sg13_lv_nmos w=2u l=0.13u
xnp02b up5 v0 np1_2 gnd sg13_lv_nmos w=2u l=0.13u
xnp03a up6 v0b np1_3 gnd sg13_lv_nmos w=2u l=0.13u
xnp03b up7 v0 np1_3 gnd sg13_lv_nmos w=2u l=0.13u
xnp10a np1_0 v1b np2_0 gnd sg13_lv_nmos w=2u l=0.13u
xnp10b np1_1 v1 np2_0 gnd sg13_lv_nmos w=2u l=0.13u
xnp11a np1_2 v1b np2_1 gnd sg13_lv_nmos w=2u l=0.13u
xnp11b np1_3 v1 np2_1 gnd sg13_lv_nmos w=2u l=0.13u
xnp20a np2_0 v2b thp gnd sg13_lv_nmos w=2u l=0.13u
xnp20b np2_1 v2 thp gnd sg13_lv_nmos w=2u l=0.13u

* THN SELECT
xnn00a dn0 v0b nn1_0 gnd sg13_lv_nmos w=4u l=0.13u
xnn00b dn1 v0 nn1_0 gnd sg13_lv_nmos w=4u l=0.13u
xnn01a dn2 v0b nn1_1 gnd sg13_lv_nmos w=4u l=0.13u
xnn01b dn3 v0 nn1_1 gnd sg13_lv_nmos w=4u l=0.13u
xnn02a dn4 v0b nn1_2 gnd sg13_lv_nmos w=4u l=0.13u
xnn02b dn5 v0 nn1_2 gnd sg13_lv_nmos w=4u l=0.13u
xnn03a dn6 v0b nn1_3 gnd sg13_lv_nmos w=4u l=0.13u
xnn03b dn7 v0 nn1_3 gnd sg13_lv_nmos w=4u l=0.13u
xnn10a nn1_0 v1b nn2_0 gnd sg13_lv_nmos w=4u l=0.13u
xnn10b nn1_1 v1 nn2_0 gnd sg13_lv_nmos w=4u l=0.13u
xnn11a nn1_2 v1b nn2_1 gnd sg13_lv_nmos w=4u l=0.13u
xnn11b nn1_3 v1 nn2_1 gnd sg13_lv_nmos w=4u l=0.13u
xnn20a nn2_0 v2b thn gnd sg13_lv_nmos w=4u l=0.13u
xnn20b nn2_1 v2 thn gnd sg13_lv_nmos w=4u l=0.13u

* HOLD CAPACITORS
* absorb the comparators' kickback behind the select switches
xchp thp gnd cap_cmim w=36.5u l=36.5u ; 2 pF
xchn thn gnd cap_cmim w=36.5u l=36.5u
cwthp thp gnd 20f ; wire est, route to the comparators
cwthn thn gnd 20f ; wire est, route to the comparators
.ends vrefgen
