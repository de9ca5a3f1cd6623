* ctle: two-stage HBT CTLE with switched RC emitter degeneration
.subckt ctle inp inn outp outn b0h b1h b2h sqh ib vcc gnd

* STAGE 1
* Split tails with 330 ohm between the emitters: linear to about 0.5 V
* differential, which the unequalised channel (about 0.8 Vppd at low frequency)
* needs. The two stages give about -7.7 dB at DC.
xrl1p vcc o1p gnd rppd w=4u l=1.78u ; 133 ohm, 0.2 V drop at 1.5 mA
xrl1n vcc o1n gnd rppd w=4u l=1.78u
xq1p o1n inp e1p gnd npn13G2 Nx=1 ; 1.5 mA, fT 330 GHz in the npn13G2 Nx 1 table
xq1n o1p inn e1n gnd npn13G2 Nx=1
xre1 e1p e1n gnd rppd w=2u l=2.27u ; 330 ohm
xqt1p e1p ib t1p gnd npn13G2 Nx=10 m=3 ; 30 x 50 uA
xqt1n e1n ib t1n gnd npn13G2 Nx=10 m=3
xrt1p t1p gnd gnd rppd w=1u l=7u m=30
xrt1n t1n gnd gnd rppd w=1u l=7u m=30
cw1p o1p gnd 4f ; wire est
cw1n o1n gnd 4f ; wire est
cwe1p e1p gnd 3f ; wire est
cwe1n e1n gnd 3f ; wire est
* Shaping capacitors: a pole near 9 GHz on each stage moves the boost peak from
* about 15 GHz down to 7 GHz, where it no longer lifts noise past the data.
xcs1p o1p gnd cap_cmim w=8u l=8u ; 96 fF
xcs1n o1n gnd cap_cmim w=8u l=8u

* STAGE 1 BOOST
* Binary capacitors between the emitters, each pair through an hv nMOS switch
* whose channel idles at ground, so a 2.5 V gate gives the full overdrive.
xc10p e1p s10p cap_cmim w=7u l=7u ; 74 fF
xc10n e1n s10n cap_cmim w=7u l=7u
xm10 s10p b0h s10n gnd sg13_hv_nmos w=8u l=0.45u ng=2
xr10p s10p gnd gnd rppd w=0.5u l=20u ; 10 kOhm, holds the switch at ground
xr10n s10n gnd gnd rppd w=0.5u l=20u
xc11p e1p s11p cap_cmim w=10u l=10u ; 150 fF
xc11n e1n s11n cap_cmim w=10u l=10u
xm11 s11p b1h s11n gnd sg13_hv_nmos w=16u l=0.45u ng=4
xr11p s11p gnd gnd rppd w=0.5u l=20u
xr11n s11n gnd gnd rppd w=0.5u l=20u
xc12p e1p s12p cap_cmim w=14u l=14u ; 294 fF
xc12n e1n s12n cap_cmim w=14u l=14u
xm12 s12p b2h s12n gnd sg13_hv_nmos w=32u l=0.45u ng=8
xr12p s12p gnd gnd rppd w=0.5u l=20u
xr12n s12n gnd gnd rppd w=0.5u l=20u

* SQUELCH
* sqh high raises the dump bases to vcc: the dumps take both stage 1 tails and
* the input pair turns off. Otherwise the dump bases sit on ib, below the
* emitters, so the dumps stay off without reverse-biasing their junctions.
xqdp vcc sqd e1p gnd npn13G2 Nx=1
xqdn vcc sqd e1n gnd npn13G2 Nx=1
xmi1 sqb sqh gnd gnd sg13_hv_nmos w=1u l=0.45u
xmi2 sqb sqh vcc vcc sg13_hv_pmos w=2u l=0.45u
xmdu sqd sqb vcc vcc sg13_hv_pmos w=2u l=0.45u
xmdd sqd sqb ib gnd sg13_hv_nmos w=1u l=0.45u
cwsqd sqd gnd 3f ; wire est

* STAGE 2
xrl2p vcc outp gnd rppd w=4u l=1.78u ; 133 ohm, output common mode vcc - 0.2 V
xrl2n vcc outn gnd rppd w=4u l=1.78u
xq2p outn o1p e2p gnd npn13G2 Nx=2 ; 0.75 mA an emitter
xq2n outp o1n e2n gnd npn13G2 Nx=2
xre2 e2p e2n gnd rppd w=2u l=2.27u ; 330 ohm
xqt2p e2p ib t2p gnd npn13G2 Nx=10 m=3 ; 30 x 50 uA
xqt2n e2n ib t2n gnd npn13G2 Nx=10 m=3
xrt2p t2p gnd gnd rppd w=1u l=7u m=30
xrt2n t2n gnd gnd rppd w=1u l=7u m=30
cwe2p e2p gnd 3f ; wire est
cwe2n e2n gnd 3f ; wire est
xcs2p outp gnd cap_cmim w=5u l=5u ; 38 fF beside the sampler and mixer loads
xcs2n outn gnd cap_cmim w=5u l=5u
cwop outp gnd 15f ; wire est, route to sampler and mixers
cwon outn gnd 15f ; wire est, route to sampler and mixers

* STAGE 2 BOOST
xc20p e2p s20p cap_cmim w=7u l=7u ; 74 fF
xc20n e2n s20n cap_cmim w=7u l=7u
xm20 s20p b0h s20n gnd sg13_hv_nmos w=8u l=0.45u ng=2
xr20p s20p gnd gnd rppd w=0.5u l=20u
xr20n s20n gnd gnd rppd w=0.5u l=20u
xc21p e2p s21p cap_cmim w=10u l=10u ; 150 fF
xc21n e2n s21n cap_cmim w=10u l=10u
xm21 s21p b1h s21n gnd sg13_hv_nmos w=16u l=0.45u ng=4
xr21p s21p gnd gnd rppd w=0.5u l=20u
xr21n s21n gnd gnd rppd w=0.5u l=20u
xc22p e2p s22p cap_cmim w=14u l=14u ; 294 fF
xc22n e2n s22n cap_cmim w=14u l=14u
xm22 s22p b2h s22n gnd sg13_hv_nmos w=32u l=0.45u ng=8
xr22p s22p gnd gnd rppd w=0.5u l=20u
xr22n s22n gnd gnd rppd w=0.5u l=20u
.ends ctle
