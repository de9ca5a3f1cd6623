* lsh: 1.2 V to 2.5 V level shifter for static control bits
.subckt lsh in out vcc vdd gnd

* INPUT INVERTER
xmni inb in gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmpi inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* CROSS-COUPLED STAGE
* The pull-downs see only 1.2 V of gate drive, so the pMOS are kept long and narrow
xmn1 outb in gnd gnd sg13_hv_nmos w=1u l=0.45u
xmn2 out inb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmp1 outb out vcc vcc sg13_hv_pmos w=0.3u l=1u
xmp2 out outb vcc vcc sg13_hv_pmos w=0.3u l=1u
cwout out gnd 10f ; wire est, route to the 2.5 V block
.ends lsh
