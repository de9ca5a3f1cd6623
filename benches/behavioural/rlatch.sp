* rlatch, behavioural stand-in: tracks while ckp > ckn, regenerates while holding
.subckt rlatch dp dn ckp ckn qp qn ib vhigh gnd
bt t gnd v = 0.5 * (1 + tanh((v(ckp) - v(ckn)) / 0.02))
bs gnd s i = 1m * (v(t) * (0.15 * tanh((v(dp) - v(dn)) / 0.03) - v(s)) + (1 - v(t)) * (0.15 * tanh(v(s) / 0.02) - v(s)))
cs s gnd 8f
bqp qp0 gnd v = 2.5 - 0.2 + v(s)
bqn qn0 gnd v = 2.5 - 0.2 - v(s)
rqp qp0 qp 10
rqn qn0 qn 10
.ends rlatch
