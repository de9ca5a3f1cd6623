* clkbuf, behavioural stand-in: limiting buffers with a 10 ps pole
.subckt clkbuf ip in qp qn oip oin oqp oqn ib vhigh gnd
bi i gnd v = tanh((v(ip) - v(in)) / 0.05)
bq q gnd v = tanh((v(qp) - v(qn)) / 0.05)
ri i i2 10k
ci i2 gnd 1f
rq q q2 10k
cq q2 gnd 1f
boip oip gnd v = 2.5 - 0.2 + 0.15 * v(i2)
boin oin gnd v = 2.5 - 0.2 - 0.15 * v(i2)
boqp oqp gnd v = 2.5 - 0.2 + 0.15 * v(q2)
boqn oqn gnd v = 2.5 - 0.2 - 0.15 * v(q2)
.ends clkbuf
