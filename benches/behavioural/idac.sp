* idac, behavioural stand-in: 0 to 100 uA into itune
.subckt idac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 itune ib vhigh vlow gnd
bi gnd itune i = 100u / 4095 / 1.2 * (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6)
+ + 128*v(d7) + 256*v(d8) + 512*v(d9) + 1024*v(d10) + 2048*v(d11))
.ends idac
