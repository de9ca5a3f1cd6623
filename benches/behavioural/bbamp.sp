* bbamp, behavioural stand-in: gain 4, shift to 0.6 V, pole at 200 MHz
.subckt bbamp inp inn outp outn ib vhigh gnd
bg g gnd v = 4 * (v(inp) - v(inn))
r1 g f 1k
c1 f gnd 0.8p
bop outp gnd v = 0.6 + v(f) / 2
bon outn gnd v = 0.6 - v(f) / 2
.ends bbamp
