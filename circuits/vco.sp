* vco: two-stage CML quadrature ring, switched MIM bands, current tuning
.subckt vco ip in qp qn s0h s1h s2h s3h itune ib vcc gnd

* I STAGE, DRIVEN BY -Q
xrlip vcc ip gnd rppd w=4u l=4.5u ; 310 ohm, 0.6 Vppd at 1.7-1.8 mA a stage
xrlin vcc in gnd rppd w=4u l=4.5u
xqi1 in qn ei1 gnd npn13G2 Nx=1 ; input pair, up to 1 mA: fT about 300 GHz (npn13G2 Nx 1 table)
xqi2 ip qp ei1 gnd npn13G2 Nx=1
xqi3 in ip ei2 gnd npn13G2 Nx=1 ; latch pair, sets the delay
xqi4 ip in ei2 gnd npn13G2 Nx=1
xqti1 ei1 ib ti1 gnd npn13G2 Nx=9 m=2 ; input tail, 18 units
xrti1 ti1 gnd gnd rppd w=1u l=7u m=18
xqti2 ei2 ib ti2 gnd npn13G2 Nx=8 m=2 ; latch tail, 16 units
xrti2 ti2 gnd gnd rppd w=1u l=7u m=16
xqui ei1 itune ui gnd npn13G2 Nx=2 ; tuning tail, two thirds of itune
xrui ui gnd gnd rppd w=1u l=7u m=2
cwei1 ei1 gnd 3f ; wire est
cwei2 ei2 gnd 3f ; wire est

* Q STAGE, DRIVEN BY I
xrlqp vcc qp gnd rppd w=4u l=4.5u
xrlqn vcc qn gnd rppd w=4u l=4.5u
xqq1 qn ip eq1 gnd npn13G2 Nx=1
xqq2 qp in eq1 gnd npn13G2 Nx=1
xqq3 qn qp eq2 gnd npn13G2 Nx=1
xqq4 qp qn eq2 gnd npn13G2 Nx=1
xqtq1 eq1 ib tq1 gnd npn13G2 Nx=9 m=2
xrtq1 tq1 gnd gnd rppd w=1u l=7u m=18
xqtq2 eq2 ib tq2 gnd npn13G2 Nx=8 m=2
xrtq2 tq2 gnd gnd rppd w=1u l=7u m=16
xquq eq1 itune uq gnd npn13G2 Nx=2
xruq uq gnd gnd rppd w=1u l=7u m=2
cweq1 eq1 gnd 3f ; wire est
cweq2 eq2 gnd 3f ; wire est

* TUNING MIRROR
* The input tails always exceed the latch tails (18 against 16 units), so no
* static latched state exists and the ring starts from any state.
xqd itune itune ud gnd npn13G2 Nx=3 ; diode for the current idac sources
xrd ud gnd gnd rppd w=1u l=7u m=3

* BAND CONTROL
* A band bit low switches its capacitors in, so band 0 is the slowest.
xmp0 g0 s0h vcc vcc sg13_hv_pmos w=1u l=0.45u
xmn0 g0 s0h gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmp1 g1 s1h vcc vcc sg13_hv_pmos w=1u l=0.45u
xmn1 g1 s1h gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmp2 g2 s2h vcc vcc sg13_hv_pmos w=1u l=0.45u
xmn2 g2 s2h gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xmp3 g3 s3h vcc vcc sg13_hv_pmos w=1u l=0.45u
xmn3 g3 s3h gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* BAND CAPACITORS
* Each bit is a differential pair of MIMs with a series switch whose width
* scales with its capacitors.
xci0p ip ai0 cap_cmim w=1.77u l=1.77u ; unit 5.0 fF
xci0n in bi0 cap_cmim w=1.77u l=1.77u
xsi0 ai0 g0 bi0 gnd sg13_hv_nmos w=1.4u l=0.45u
xrai0 ai0 gnd gnd rhigh w=0.5u l=10u ; holds the floating plates at ground
xrbi0 bi0 gnd gnd rhigh w=0.5u l=10u
xcq0p qp aq0 cap_cmim w=1.77u l=1.77u
xcq0n qn bq0 cap_cmim w=1.77u l=1.77u
xsq0 aq0 g0 bq0 gnd sg13_hv_nmos w=1.4u l=0.45u
xraq0 aq0 gnd gnd rhigh w=0.5u l=10u
xrbq0 bq0 gnd gnd rhigh w=0.5u l=10u

xci1p ip ai1 cap_cmim w=1.77u l=3.54u
xci1n in bi1 cap_cmim w=1.77u l=3.54u
xsi1 ai1 g1 bi1 gnd sg13_hv_nmos w=2.8u l=0.45u ng=2
xrai1 ai1 gnd gnd rhigh w=0.5u l=10u
xrbi1 bi1 gnd gnd rhigh w=0.5u l=10u
xcq1p qp aq1 cap_cmim w=1.77u l=3.54u
xcq1n qn bq1 cap_cmim w=1.77u l=3.54u
xsq1 aq1 g1 bq1 gnd sg13_hv_nmos w=2.8u l=0.45u ng=2
xraq1 aq1 gnd gnd rhigh w=0.5u l=10u
xrbq1 bq1 gnd gnd rhigh w=0.5u l=10u

xci2p ip ai2 cap_cmim w=1.77u l=7.08u
xci2n in bi2 cap_cmim w=1.77u l=7.08u
xsi2 ai2 g2 bi2 gnd sg13_hv_nmos w=5.6u l=0.45u ng=4
xrai2 ai2 gnd gnd rhigh w=0.5u l=10u
xrbi2 bi2 gnd gnd rhigh w=0.5u l=10u
xcq2p qp aq2 cap_cmim w=1.77u l=7.08u
xcq2n qn bq2 cap_cmim w=1.77u l=7.08u
xsq2 aq2 g2 bq2 gnd sg13_hv_nmos w=5.6u l=0.45u ng=4
xraq2 aq2 gnd gnd rhigh w=0.5u l=10u
xrbq2 bq2 gnd gnd rhigh w=0.5u l=10u

xci3p ip ai3 cap_cmim w=1.77u l=14.16u
xci3n in bi3 cap_cmim w=1.77u l=14.16u
xsi3 ai3 g3 bi3 gnd sg13_hv_nmos w=11.2u l=0.45u ng=8
xrai3 ai3 gnd gnd rhigh w=0.5u l=10u
xrbi3 bi3 gnd gnd rhigh w=0.5u l=10u
xcq3p qp aq3 cap_cmim w=1.77u l=14.16u
xcq3n qn bq3 cap_cmim w=1.77u l=14.16u
xsq3 aq3 g3 bq3 gnd sg13_hv_nmos w=11.2u l=0.45u ng=8
xraq3 aq3 gnd gnd rhigh w=0.5u l=10u
xrbq3 bq3 gnd gnd rhigh w=0.5u l=10u

* FIXED CAPACITORS
xcfip ip gnd cap_cmim w=4u l=10.5u ; 64 fF, sets the top band
xcfin in gnd cap_cmim w=4u l=10.5u
xcfqp qp gnd cap_cmim w=4u l=10.5u
xcfqn qn gnd cap_cmim w=4u l=10.5u

* OUTPUTS
cwip ip gnd 15f ; wire est, route to clkbuf
cwin in gnd 15f ; wire est, route to clkbuf
cwqp qp gnd 15f ; wire est, route to clkbuf
cwqn qn gnd 15f ; wire est, route to clkbuf
.ends vco
