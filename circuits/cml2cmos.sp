* cml2cmos: upper-level CML to 1.2 V CMOS
.subckt cml2cmos inp inn out ib vcc vdd gnd
* Draws about 0.31 mA at tt (0.20 mA of it from vdd), twice the architecture's
* 0.15 mA: the two comparators that keep both crossings independent of the input's
* common mode take 60 uA each and their bias 50 uA. At 40 uA each the clock came up to
* 0.68 ns late (ss_cold), close to a whole CK/4 period.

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
* driver's load (14 mV on 552 ohm).
xmsp nl gate inp vcc sg13_hv_pmos w=10u l=0.45u ; half the replica
xmsn nr gate inn vcc sg13_hv_pmos w=10u l=0.45u
xrnl nl gnd gnd rppd w=0.5u l=11.5u ; 6 kohm, 0.15 V at the balance current
xrnr nr gnd gnd rppd w=0.5u l=11.5u
cwnl nl gnd 2f ; wire est
cwnr nr gnd 2f ; wire est

* COMPARATORS
* Set when nl passes nr, reset when nr passes nl. Each compares the two sides, so
* a shift of the input common mode moves neither crossing (single-ended inverters
* on nl and nr never toggled on CK/4 from div2 loaded by demux14 in the lane), and
* both edges take the same path to the set-reset latch.
* An output tops out near ts, that is nl + VSG (0.88 V at ss_hot). A slow mirror makes
* it a ramp that turns before it reaches the next inverter's threshold: keep it short.
xrpb pb gnd gnd rppd w=0.5u l=23u ; 12 kohm, about 50 uA
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ; gm/ID 8 in the sg13_lv pMOS table
xmts ts pb vdd vdd sg13_lv_pmos w=12u l=0.5u ; 60 uA: sa slews 0.6 V into 10 fF in 0.1 ns
xmsa das nl ts vdd sg13_lv_pmos w=1.5u l=0.13u ; narrow: larger VSG lifts ts, and sa's top with it
xmsb sa nr ts vdd sg13_lv_pmos w=1.5u l=0.13u ; half the gate load on nl and nr
xmsd das das gnd gnd sg13_lv_nmos w=1u l=0.13u ; short: mirror pole near 20 ps (2u x 0.5u gave 120)
xmsm sa das gnd gnd sg13_lv_nmos w=1u l=0.13u
xmtr tr pb vdd vdd sg13_lv_pmos w=12u l=0.5u
xmra dar nr tr vdd sg13_lv_pmos w=1.5u l=0.13u
xmrb ra nl tr vdd sg13_lv_pmos w=1.5u l=0.13u
xmrd dar dar gnd gnd sg13_lv_nmos w=1u l=0.13u
xmrm ra dar gnd gnd sg13_lv_nmos w=1u l=0.13u
cwsa sa gnd 2f ; wire est
cwra ra gnd 2f ; wire est

* SET-RESET LATCH
* Each edge starts on a rising input node, so the clock keeps its duty cycle.
* The reset path is held back by a gate's delay to match the extra gate of the set
* path: a load on rn rather than a threshold near the comparators' top, so it holds
* on a weak drive.
xmns sn sa gnd gnd sg13_lv_nmos w=1u l=0.13u ; threshold about 0.5 V
xmps sn sa vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnr rn ra gnd gnd sg13_lv_nmos w=0.7u l=0.13u ; mild skew: switches well below ra's top
xmpr rn ra vdd vdd sg13_lv_pmos w=1u l=0.13u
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
xcrn rn gnd cap_cmim w=1.5u l=1.5u ; about 4 fF, a gate delay: CK/4 duty 46 to 50 % (bench, four corners)
cwq q gnd 2f ; wire est
cwqb qb gnd 2f ; wire est

* BUFFER
xmno out qb gnd gnd sg13_lv_nmos w=1u l=0.13u
xmpo out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
cwout out gnd 15f ; wire est, route to demux15
.ends cml2cmos
