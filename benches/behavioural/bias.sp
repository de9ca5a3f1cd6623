* bias, behavioural stand-in: fixed lines, vtt = 0.8 vhigh
.subckt bias iref pd ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf
+ ib_pii ib_piq ib_pick ib_smp ib_div ib_dmx ib_c2c vtt vhigh vlow gnd
rref iref gnd 10k
rt1 vhigh vtt 2k
rt2 vtt gnd 8k
ct vtt gnd 10p
r_ctle ib_ctle gnd 100k
r_mixi ib_mixi gnd 100k
r_mixq ib_mixq gnd 100k
r_bbi ib_bbi gnd 100k
r_bbq ib_bbq gnd 100k
r_vref ib_vref gnd 100k
r_vco ib_vco gnd 100k
r_dac ib_dac gnd 100k
r_clkbuf ib_clkbuf gnd 100k
r_pii ib_pii gnd 100k
r_piq ib_piq gnd 100k
r_pick ib_pick gnd 100k
r_smp ib_smp gnd 100k
r_div ib_div gnd 100k
r_dmx ib_dmx gnd 100k
r_c2c ib_c2c gnd 100k
.ends bias
