* bias: reference mirrors, tail bias lines, termination voltage, power-down
.subckt bias iref pd ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf
+ ib_pii ib_piq ib_pick ib_smp ib_div ib_dmx ib_c2c vtt vcc vdd gnd

* REFERENCE
xmn0 iref iref gnd gnd sg13_hv_nmos w=1u l=1u m=2 ; 50 uA diode, long l for matching
xmnpd iref pd gnd gnd sg13_hv_nmos w=1u l=0.45u ; pd high pulls the reference gate down
xmn1 pg iref gnd gnd sg13_hv_nmos w=1u l=1u ; 25 uA, one finger of xmn0
xmp0 pg pg vcc vcc sg13_hv_pmos w=6u l=2u
cw0 pg gnd 20f ; wire est, gate line to 16 mirrors
xcpg vcc pg cap_cmim w=10u l=10u ; holds the gate line quiet

* TAIL BIAS LINES
* Each line is the base of an npn13G2 Nx=1 at 50 uA over rppd w=1u l=7u. A
* helper follower supplies the base current of every tail on the line, with a
* 2.5 uA bleed so that sixteen lines fit the budget. The line capacitor has a
* series resistor: without it the helper loop peaks (Q about 6 near 500 MHz).
* In power-down the bleeds stop and switches ground each mirror node and line.
xmp_ctle c_ctle pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_ctle c_ctle ib_ctle e_ctle gnd npn13G2 Nx=1
xre_ctle e_ctle gnd gnd rppd w=1u l=7u
xqh_ctle vcc c_ctle ib_ctle gnd npn13G2 Nx=1 ; beta helper
xmb_ctle ib_ctle iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_ctle ib_ctle pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_ctle c_ctle pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_ctle ib_ctle z_ctle cap_cmim w=20u l=20u ; 0.6 pF
xrz_ctle z_ctle gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_ctle ib_ctle gnd 20f ; wire est, route to the block

xmp_mixi c_mixi pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_mixi c_mixi ib_mixi e_mixi gnd npn13G2 Nx=1
xre_mixi e_mixi gnd gnd rppd w=1u l=7u
xqh_mixi vcc c_mixi ib_mixi gnd npn13G2 Nx=1 ; beta helper
xmb_mixi ib_mixi iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_mixi ib_mixi pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_mixi c_mixi pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_mixi ib_mixi z_mixi cap_cmim w=20u l=20u ; 0.6 pF
xrz_mixi z_mixi gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_mixi ib_mixi gnd 20f ; wire est, route to the block

xmp_mixq c_mixq pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_mixq c_mixq ib_mixq e_mixq gnd npn13G2 Nx=1
xre_mixq e_mixq gnd gnd rppd w=1u l=7u
xqh_mixq vcc c_mixq ib_mixq gnd npn13G2 Nx=1 ; beta helper
xmb_mixq ib_mixq iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_mixq ib_mixq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_mixq c_mixq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_mixq ib_mixq z_mixq cap_cmim w=20u l=20u ; 0.6 pF
xrz_mixq z_mixq gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_mixq ib_mixq gnd 20f ; wire est, route to the block

xmp_bbi c_bbi pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_bbi c_bbi ib_bbi e_bbi gnd npn13G2 Nx=1
xre_bbi e_bbi gnd gnd rppd w=1u l=7u
xqh_bbi vcc c_bbi ib_bbi gnd npn13G2 Nx=1 ; beta helper
xmb_bbi ib_bbi iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_bbi ib_bbi pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_bbi c_bbi pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_bbi ib_bbi z_bbi cap_cmim w=20u l=20u ; 0.6 pF
xrz_bbi z_bbi gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_bbi ib_bbi gnd 20f ; wire est, route to the block

xmp_bbq c_bbq pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_bbq c_bbq ib_bbq e_bbq gnd npn13G2 Nx=1
xre_bbq e_bbq gnd gnd rppd w=1u l=7u
xqh_bbq vcc c_bbq ib_bbq gnd npn13G2 Nx=1 ; beta helper
xmb_bbq ib_bbq iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_bbq ib_bbq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_bbq c_bbq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_bbq ib_bbq z_bbq cap_cmim w=20u l=20u ; 0.6 pF
xrz_bbq z_bbq gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_bbq ib_bbq gnd 20f ; wire est, route to the block

xmp_vref c_vref pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_vref c_vref ib_vref e_vref gnd npn13G2 Nx=1
xre_vref e_vref gnd gnd rppd w=1u l=7u
xqh_vref vcc c_vref ib_vref gnd npn13G2 Nx=1 ; beta helper
xmb_vref ib_vref iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_vref ib_vref pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_vref c_vref pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_vref ib_vref z_vref cap_cmim w=20u l=20u ; 0.6 pF
xrz_vref z_vref gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_vref ib_vref gnd 20f ; wire est, route to the block

xmp_vco c_vco pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_vco c_vco ib_vco e_vco gnd npn13G2 Nx=1
xre_vco e_vco gnd gnd rppd w=1u l=7u
xqh_vco vcc c_vco ib_vco gnd npn13G2 Nx=1 ; beta helper
xmb_vco ib_vco iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_vco ib_vco pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_vco c_vco pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_vco ib_vco z_vco cap_cmim w=20u l=20u ; 0.6 pF
xrz_vco z_vco gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_vco ib_vco gnd 20f ; wire est, route to the block

xmp_dac c_dac pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_dac c_dac ib_dac e_dac gnd npn13G2 Nx=1
xre_dac e_dac gnd gnd rppd w=1u l=7u
xqh_dac vcc c_dac ib_dac gnd npn13G2 Nx=1 ; beta helper
xmb_dac ib_dac iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_dac ib_dac pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_dac c_dac pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_dac ib_dac z_dac cap_cmim w=20u l=20u ; 0.6 pF
xrz_dac z_dac gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_dac ib_dac gnd 20f ; wire est, route to the block

xmp_clkbuf c_clkbuf pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_clkbuf c_clkbuf ib_clkbuf e_clkbuf gnd npn13G2 Nx=1
xre_clkbuf e_clkbuf gnd gnd rppd w=1u l=7u
xqh_clkbuf vcc c_clkbuf ib_clkbuf gnd npn13G2 Nx=1 ; beta helper
xmb_clkbuf ib_clkbuf iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_clkbuf ib_clkbuf pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_clkbuf c_clkbuf pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_clkbuf ib_clkbuf z_clkbuf cap_cmim w=20u l=20u ; 0.6 pF
xrz_clkbuf z_clkbuf gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_clkbuf ib_clkbuf gnd 20f ; wire est, route to the block

xmp_pii c_pii pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_pii c_pii ib_pii e_pii gnd npn13G2 Nx=1
xre_pii e_pii gnd gnd rppd w=1u l=7u
xqh_pii vcc c_pii ib_pii gnd npn13G2 Nx=1 ; beta helper
xmb_pii ib_pii iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_pii ib_pii pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_pii c_pii pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_pii ib_pii z_pii cap_cmim w=20u l=20u ; 0.6 pF
xrz_pii z_pii gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_pii ib_pii gnd 20f ; wire est, route to the block

xmp_piq c_piq pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_piq c_piq ib_piq e_piq gnd npn13G2 Nx=1
xre_piq e_piq gnd gnd rppd w=1u l=7u
xqh_piq vcc c_piq ib_piq gnd npn13G2 Nx=1 ; beta helper
xmb_piq ib_piq iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_piq ib_piq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_piq c_piq pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_piq ib_piq z_piq cap_cmim w=20u l=20u ; 0.6 pF
xrz_piq z_piq gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_piq ib_piq gnd 20f ; wire est, route to the block

xmp_pick c_pick pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_pick c_pick ib_pick e_pick gnd npn13G2 Nx=1
xre_pick e_pick gnd gnd rppd w=1u l=7u
xqh_pick vcc c_pick ib_pick gnd npn13G2 Nx=1 ; beta helper
xmb_pick ib_pick iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_pick ib_pick pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_pick c_pick pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_pick ib_pick z_pick cap_cmim w=20u l=20u ; 0.6 pF
xrz_pick z_pick gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_pick ib_pick gnd 20f ; wire est, route to the block

xmp_smp c_smp pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_smp c_smp ib_smp e_smp gnd npn13G2 Nx=1
xre_smp e_smp gnd gnd rppd w=1u l=7u
xqh_smp vcc c_smp ib_smp gnd npn13G2 Nx=1 ; beta helper
xmb_smp ib_smp iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_smp ib_smp pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_smp c_smp pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_smp ib_smp z_smp cap_cmim w=20u l=20u ; 0.6 pF
xrz_smp z_smp gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_smp ib_smp gnd 20f ; wire est, route to the block

xmp_div c_div pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_div c_div ib_div e_div gnd npn13G2 Nx=1
xre_div e_div gnd gnd rppd w=1u l=7u
xqh_div vcc c_div ib_div gnd npn13G2 Nx=1 ; beta helper
xmb_div ib_div iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_div ib_div pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_div c_div pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_div ib_div z_div cap_cmim w=20u l=20u ; 0.6 pF
xrz_div z_div gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_div ib_div gnd 20f ; wire est, route to the block

xmp_dmx c_dmx pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_dmx c_dmx ib_dmx e_dmx gnd npn13G2 Nx=1
xre_dmx e_dmx gnd gnd rppd w=1u l=7u
xqh_dmx vcc c_dmx ib_dmx gnd npn13G2 Nx=1 ; beta helper
xmb_dmx ib_dmx iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_dmx ib_dmx pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_dmx c_dmx pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_dmx ib_dmx z_dmx cap_cmim w=20u l=20u ; 0.6 pF
xrz_dmx z_dmx gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_dmx ib_dmx gnd 20f ; wire est, route to the block

xmp_c2c c_c2c pg vcc vcc sg13_hv_pmos w=12u l=2u ; 50 uA, twice xmp0
xqr_c2c c_c2c ib_c2c e_c2c gnd npn13G2 Nx=1
xre_c2c e_c2c gnd gnd rppd w=1u l=7u
xqh_c2c vcc c_c2c ib_c2c gnd npn13G2 Nx=1 ; beta helper
xmb_c2c ib_c2c iref gnd gnd sg13_hv_nmos w=0.5u l=5u ; helper bleed, 2.5 uA
xmd_c2c ib_c2c pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmc_c2c c_c2c pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xcb_c2c ib_c2c z_c2c cap_cmim w=20u l=20u ; 0.6 pF
xrz_c2c z_c2c gnd gnd rppd w=1u l=2u ; 590 ohm damping
cw_c2c ib_c2c gnd 20f ; wire est, route to the block

* TERMINATION VOLTAGE
* vtt = 0.8 vcc, about vcc - 0.5 V, from a 50 uA divider
xrt1 vcc vtt gnd rhigh w=1u l=7.35u ; 10 kOhm
xrt2 vtt gnd gnd rhigh w=1u l=29.4u ; 40 kOhm
xct1 vtt gnd cap_cmim w=60u l=60u ; 5.4 pF
xct2 vtt vcc cap_cmim w=40u l=40u ; 2.4 pF
.ends bias
