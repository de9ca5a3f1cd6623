* vrefgen, behavioural stand-in: 0.6 V common mode, VREF = 4 mV (code + 1)
.subckt vrefgen v0 v1 v2 thp thn ib vhigh vlow gnd
bc c gnd v = 0.004 * (1 + (v(v0) + 2*v(v1) + 4*v(v2)) / 1.2)
bp thp gnd v = 0.6 + v(c) / 2
bn thn gnd v = 0.6 - v(c) / 2
.ends vrefgen
