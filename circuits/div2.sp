* div2: master-slave CML divide-by-two, toggles on the rise of ckp
.subckt div2 ckp ckn qp qn ib vcc gnd
xmaster qn qp ckn ckp mp mn ib vcc gnd dlatch
xslave mp mn ckp ckn qp qn ib vcc gnd dlatch
.ends div2
