* demux14: CML 1:4 of both sampler streams to eight 1.25 Gb/s outputs
* Draws 6.9 mA against 6.0 mA: the retime latches behind the ck2-high latches (r0, r1)
* put every stream's settled window around a ck4 edge, so both 1:2 stages keep
* a quarter of their bit on each side with a single ck4 phase.
.subckt demux14 d0p d0n d1p d1n ck2p ck2n ck4p ck4n q0p q0n q1p q1n q2p q2n q3p q3n
+ q4p q4n q5p q5n q6p q6n q7p q7n ib vcc gnd

* FIRST 1:2 ON CK2
* ck4 must toggle on the rise of ck2; a0 and a1 close on that rise.
xa0 d0p d0n ck2n ck2p a0p a0n ib vcc gnd dlatch
xb0 d0p d0n ck2p ck2n b0p b0n ib vcc gnd dlatch
xr0 b0p b0n ck2n ck2p r0p r0n ib vcc gnd dlatch
xa1 d1p d1n ck2n ck2p a1p a1n ib vcc gnd dlatch
xb1 d1p d1n ck2p ck2n b1p b1n ib vcc gnd dlatch
xr1 b1p b1n ck2n ck2p r1p r1n ib vcc gnd dlatch

* SECOND 1:2 ON CK4
* q0 to q3 close on the fall of ck4, q4 to q7 on its rise; q0 is the earliest bit.
xh0 r1p r1n ck4p ck4n q0p q0n ib vcc gnd dlatch
xh1 r0p r0n ck4p ck4n q1p q1n ib vcc gnd dlatch
xh2 a1p a1n ck4p ck4n q2p q2n ib vcc gnd dlatch
xh3 a0p a0n ck4p ck4n q3p q3n ib vcc gnd dlatch
xl4 r1p r1n ck4n ck4p q4p q4n ib vcc gnd dlatch
xl5 r0p r0n ck4n ck4p q5p q5n ib vcc gnd dlatch
xl6 a1p a1n ck4n ck4p q6p q6n ib vcc gnd dlatch
xl7 a0p a0n ck4n ck4p q7p q7n ib vcc gnd dlatch
.ends demux14
