* combiner, behavioural stand-in: the same resistor network, ideal resistors
.subckt combiner ap an bp bn dp dn sp sn
r1 ap dp 20k
r2 bn dp 20k
r3 an dn 20k
r4 bp dn 20k
r5 ap sp 20k
r6 bp sp 20k
r7 an sn 20k
r8 bn sn 20k
.ends combiner
