* idac, behavioural stand-in: 0 to 100 uA into itune
.subckt idac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itune ib vhigh vlow gnd
bi gnd itune i = 100u / 1023 * (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6)
+ + 128*v(d7) + 256*v(d8) + 512*v(d9)) / 1.2
.ends idac
