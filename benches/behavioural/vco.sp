* vco, behavioural stand-in: amplitude-limited quadrature oscillator, Q lagging I
* f = 3.6 GHz * 1.04^band * (0.97 + 0.06 itune / 100 uA)
.subckt vco ip in qp qn s0h s1h s2h s3h itune ib vhigh gnd
rt itune gnd 1k
bw w gnd v = 2 * 3.14159265 * 3.6e9 * pow(1.04, (v(s0h) + 2*v(s1h) + 4*v(s2h) + 8*v(s3h)) / 2.5)
+ * (0.97 + 0.06 * v(itune) / 0.1)
cx x gnd 1p
cy y gnd 1p
bx gnd x i = 1p * (-v(w) * v(y) + 2e9 * v(x) * (1 - v(x)*v(x) - v(y)*v(y)))
by gnd y i = 1p * (v(w) * v(x) + 2e9 * v(y) * (1 - v(x)*v(x) - v(y)*v(y)))
.ic v(x)=1 v(y)=0
bip ip0 gnd v = 2.5 - 0.2 + 0.15 * tanh(3 * v(x))
bin in0 gnd v = 2.5 - 0.2 - 0.15 * tanh(3 * v(x))
bqp qp0 gnd v = 2.5 - 0.2 + 0.15 * tanh(3 * v(y))
bqn qn0 gnd v = 2.5 - 0.2 - 0.15 * tanh(3 * v(y))
* outputs behind 10 ohm, so that a bench may set them with .ic
ro1 ip0 ip 10
ro2 in0 in 10
ro3 qp0 qp 10
ro4 qn0 qn 10
.ends vco
