* mixer, behavioural stand-in: multiplier by the LO's sign, gain 2, pole at 200 MHz
.subckt mixer rfp rfn lop lon bbp bbn ib vhigh gnd
bm m gnd v = 2 * (v(rfp) - v(rfn)) * tanh((v(lop) - v(lon)) / 0.03)
r1 m f 1k
c1 f gnd 0.8p
bop bbp gnd v = 2.5 - 0.5 + v(f) / 2
bon bbn gnd v = 2.5 - 0.5 - v(f) / 2
.ends mixer
