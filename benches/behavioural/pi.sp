* pi, behavioural stand-in: weights (15 - code) and code of I and Q, limiting output
.subckt pi ip in qp qn c0h c1h c2h c3h ckp ckn ib vhigh gnd
bk k gnd v = (v(c0h) + 2*v(c1h) + 4*v(c2h) + 8*v(c3h)) / 2.5 / 15
bs s gnd v = tanh(((1 - v(k)) * (v(ip) - v(in)) + v(k) * (v(qp) - v(qn))) / 0.05)
rs s s2 10k
cs s2 gnd 1f
bop ckp gnd v = 2.5 - 0.2 + 0.15 * v(s2)
bon ckn gnd v = 2.5 - 0.2 - 0.15 * v(s2)
.ends pi
