* ctle, behavioural stand-in: flat gain 1.2 plus a boosted high-pass branch, 25 GHz output pole
.subckt ctle inp inn outp outn b0h b1h b2h sqh ib vhigh gnd
bin x gnd v = (1 - v(sqh)/2.5) * (v(inp) - v(inn))
c1 x h 0.5p
r1 h gnd 100
bsum y gnd v = 1.2 * v(x) + (v(b0h) + 2*v(b1h) + 4*v(b2h)) / 2.5 / 7 * 3 * v(h)
r2 y z 100
c2 z gnd 64f
bop outp gnd v = 2.5 - 0.2 + 0.2 * tanh(v(z) / 0.4)
bon outn gnd v = 2.5 - 0.2 - 0.2 * tanh(v(z) / 0.4)
.ends ctle
