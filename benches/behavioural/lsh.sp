* lsh, behavioural stand-in
.subckt lsh in out vhigh vlow gnd
bo out gnd v = 2.5 * 0.5 * (1 + tanh((v(in) - 1.2 / 2) / 0.05))
.ends lsh
