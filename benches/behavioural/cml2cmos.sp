* cml2cmos, behavioural stand-in
.subckt cml2cmos inp inn out ib vhigh vlow gnd
bo o gnd v = 1.2 * 0.5 * (1 + tanh((v(inp) - v(inn)) / 0.02))
ro o out 1k
co out gnd 10f
.ends cml2cmos
