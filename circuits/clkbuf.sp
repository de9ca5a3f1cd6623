* clkbuf: VCO quadrature buffer
.subckt clkbuf ip in qp qn oip oin oqp oqn ib vcc gnd

* I STAGE
xrli1 vcc oip gnd rppd w=2u l=2.05u ; 300 ohm, 1 mA gives 0.3 V swing
xrli2 vcc oin gnd rppd w=2u l=2.05u
xqi1 oin ip ei gnd npn13G2 Nx=1
xqi2 oip in ei gnd npn13G2 Nx=1
xqti ei ib eti gnd npn13G2 Nx=10 m=2 ; 20 units of 50 uA
xreti eti gnd gnd rppd w=1u l=7u m=20
cwei ei gnd 3f ; wire est
cwoip oip gnd 20f ; wire est, route to three pi cells
cwoin oin gnd 20f ; wire est, route to three pi cells

* Q STAGE
xrlq1 vcc oqp gnd rppd w=2u l=2.05u
xrlq2 vcc oqn gnd rppd w=2u l=2.05u
xqq1 oqn qp eq gnd npn13G2 Nx=1
xqq2 oqp qn eq gnd npn13G2 Nx=1
xqtq eq ib etq gnd npn13G2 Nx=10 m=2
xretq etq gnd gnd rppd w=1u l=7u m=20
cweq eq gnd 3f ; wire est
cwoqp oqp gnd 20f ; wire est, route to three pi cells
cwoqn oqn gnd 20f ; wire est, route to three pi cells
.ends clkbuf
