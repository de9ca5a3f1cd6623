* pi: CML phase interpolator
.subckt pi ip in qp qn c0h c1h c2h c3h ckp ckn ib vcc gnd

* LOADS
xrlp vcc ckp gnd rppd w=2u l=1.67u ; 250 ohm, common mode vcc - 0.19 V
xrln vcc ckn gnd rppd w=2u l=1.67u
cwp ckp gnd 15f ; wire est, route to the next block
cwn ckn gnd 15f ; wire est, route to the next block

* I PAIR
* Emitter degeneration keeps both pairs out of hard limiting near mid code, where
* the crossing would otherwise jump by three nominal steps; it costs some swing.
xqi1 ckn ip ei1 gnd npn13G2 Nx=1 ; 1.5 mA peak, about 330 GHz fT on the Nx=1 table
xqi2 ckp in ei2 gnd npn13G2 Nx=1
xrei1 ei1 ei gnd rppd w=4u l=1.3u ; 100 ohm
xrei2 ei2 ei gnd rppd w=4u l=1.3u
cwei ei gnd 3f ; wire est

* Q PAIR
xqq1 ckn qp eq1 gnd npn13G2 Nx=1
xqq2 ckp qn eq2 gnd npn13G2 Nx=1
xreq1 eq1 eq gnd rppd w=4u l=1.3u
xreq2 eq2 eq gnd rppd w=4u l=1.3u
cweq eq gnd 3f ; wire est

* CODE INVERTERS
xmp0 c0l c0h vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmn0 c0l c0h gnd gnd sg13_hv_nmos w=0.3u l=0.45u
xmp1 c1l c1h vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmn1 c1l c1h gnd gnd sg13_hv_nmos w=0.3u l=0.45u
xmp2 c2l c2h vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmn2 c2l c2h gnd gnd sg13_hv_nmos w=0.3u l=0.45u
xmp3 c3l c3h vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmn3 c3l c3h gnd gnd sg13_hv_nmos w=0.3u l=0.45u

* STEERING
* Bit j moves 2^j units of 100 uA from the I pair to the Q pair. The switches
* only change with the code, so they sit under the pairs out of the signal path.
xsi0 ei c0l t0 gnd sg13_hv_nmos w=6u l=0.45u ng=2 ; about 0.2 V drop at 100 uA, source near 1.3 V
xsq0 eq c0h t0 gnd sg13_hv_nmos w=6u l=0.45u ng=2
xsi1 ei c1l t1 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=2
xsq1 eq c1h t1 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=2
xsi2 ei c2l t2 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=4
xsq2 eq c2h t2 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=4
xsi3 ei c3l t3 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=8
xsq3 eq c3h t3 gnd sg13_hv_nmos w=6u l=0.45u ng=2 m=8
cwt0 t0 gnd 2f ; wire est
cwt1 t1 gnd 2f ; wire est
cwt2 t2 gnd 2f ; wire est
cwt3 t3 gnd 2f ; wire est

* UNIT TAILS
* A unit is 100 uA, two emitters on ib each over the bias cell's degeneration.
xqt0 t0 ib et0 gnd npn13G2 Nx=2
xret0 et0 gnd gnd rppd w=1u l=7u m=2
xqt1 t1 ib et1 gnd npn13G2 Nx=2 m=2
xret1 et1 gnd gnd rppd w=1u l=7u m=4
xqt2 t2 ib et2 gnd npn13G2 Nx=2 m=4
xret2 et2 gnd gnd rppd w=1u l=7u m=8
xqt3 t3 ib et3 gnd npn13G2 Nx=2 m=8
xret3 et3 gnd gnd rppd w=1u l=7u m=16
.ends pi
