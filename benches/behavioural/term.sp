* term, behavioural stand-in
.subckt term padp padn outp outn vtt vhigh gnd
rtp padp vtt 50
rtn padn vtt 50
cpp padp gnd 200f
cpn padn gnd 200f
rwp padp outp 1
rwn padn outn 1
.ends term
