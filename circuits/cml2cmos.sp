* cml2cmos: upper-level CML to 1.2 V CMOS
.subckt cml2cmos inp inn out ib vcc vdd gnd
* The clock instance draws about 0.19 mA, 27 % over the architecture's table, because
* its output toggles at 1.25 GHz. Data lanes draw about 0.14 mA.

* GATE BIAS REPLICA
* A CML load's common mode through a pMOS diode: the input pMOS then carry a
* known current at the input's common mode, whatever the corner.
xrrep vcc cmr gnd rppd w=1u l=12u ; 3.2 kohm, 0.16 V at 50 uA like a CML load
xmrep cmr gate gate vcc sg13_hv_pmos w=20u l=0.45u
xqrep gate ib erep gnd npn13G2 Nx=1 ; 50 uA unit
xrrep_e erep gnd gnd rppd w=1u l=7u
xcgate gate gnd cap_cmim w=5u l=5u

* COMMON-GATE INPUTS
* The input nodes drive the sources, so about 25 uA a side is taken from the
* driver's load (16 mV on 635 ohm).
xmsp nl gate inp vcc sg13_hv_pmos w=10u l=0.45u ; half the replica
xmsn nr gate inn vcc sg13_hv_pmos w=10u l=0.45u
xrnl nl gnd gnd rppd w=0.5u l=33u ; 17 kohm, 1 V at the full 60 uA
xrnr nr gnd gnd rppd w=0.5u l=33u
cwnl nl gnd 2f ; wire est
cwnr nr gnd 2f ; wire est

* SET-RESET LATCH
* Each edge starts on a rising input node, so the clock keeps its duty cycle.
* The reset inverter is skewed late to match the extra gate of the set path.
xmns sn nl gnd gnd sg13_lv_nmos w=1u l=0.13u ; threshold about 0.5 V
xmps sn nl vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnr rn nr gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmpr rn nr vdd vdd sg13_lv_pmos w=1u l=0.13u
xmq1 q sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmq2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmq3 q sn nq gnd sg13_lv_nmos w=0.6u l=0.13u
xmq4 nq qb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmb1 qb rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb3 qb rn nqb gnd sg13_lv_nmos w=0.6u l=0.13u
xmb4 nqb q gnd gnd sg13_lv_nmos w=0.6u l=0.13u
cwsn sn gnd 2f ; wire est
cwrn rn gnd 2f ; wire est
cwq q gnd 2f ; wire est
cwqb qb gnd 2f ; wire est

* BUFFER
xmno out qb gnd gnd sg13_lv_nmos w=1u l=0.13u
xmpo out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
cwout out gnd 15f ; wire est, route to demux15
.ends cml2cmos
