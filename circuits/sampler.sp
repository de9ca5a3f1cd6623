* sampler: half-rate data sampler, both outputs change on the rise of ck
.subckt sampler dp dn ckp ckn q0p q0n q1p q1n ib vcc gnd

* RISE FLIP-FLOP
xmr dp dn ckn ckp mrp mrn ib vcc gnd slatch
xsr mrp mrn ckp ckn q0p q0n ib vcc gnd rlatch

* FALL FLIP-FLOP
xmf dp dn ckp ckn mfp mfn ib vcc gnd slatch
xsf mfp mfn ckn ckp sfp sfn ib vcc gnd rlatch

* RETIME
* Moves the fall sample onto the rise of ck, so that q0 and q1 change together.
xrt sfp sfn ckp ckn q1p q1n ib vcc gnd rlatch
.ends sampler
