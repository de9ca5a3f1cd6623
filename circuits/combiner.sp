* combiner: a - b and a + b for the sign comparators
.subckt combiner ap an bp bn dp dn sp sn

* DIFFERENCE
* 40 kOhm arms load bbamp's 2.2 kOhm output by under 3 %
xrd1 ap dp gnd rppd w=0.5u l=76u
xrd2 bn dp gnd rppd w=0.5u l=76u
xrd3 an dn gnd rppd w=0.5u l=76u
xrd4 bp dn gnd rppd w=0.5u l=76u

* SUM
xrs1 ap sp gnd rppd w=0.5u l=76u
xrs2 bp sp gnd rppd w=0.5u l=76u
xrs3 an sn gnd rppd w=0.5u l=76u
xrs4 bn sn gnd rppd w=0.5u l=76u

cwdp dp gnd 10f ; wire est, route to the comparator
cwdn dn gnd 10f ; wire est, route to the comparator
cwsp sp gnd 10f ; wire est, route to the comparator
cwsn sn gnd 10f ; wire est, route to the comparator
.ends combiner
