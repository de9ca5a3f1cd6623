* bbamp: baseband gain stage, shift to the comparators' 0.6 V common mode, pole 2
.subckt bbamp inp inn outp outn ib vcc gnd

* INPUT PAIR
* Four instances a side (matching), 60 Ohm a side
xqi1 cn inp ei1 gnd npn13G2 Nx=1
xqi2 cn inp ei2 gnd npn13G2 Nx=1
xqi3 cn inp ei3 gnd npn13G2 Nx=1
xqi4 cn inp ei4 gnd npn13G2 Nx=1
xqi5 cp inn ei5 gnd npn13G2 Nx=1
xqi6 cp inn ei6 gnd npn13G2 Nx=1
xqi7 cp inn ei7 gnd npn13G2 Nx=1
xqi8 cp inn ei8 gnd npn13G2 Nx=1
xre1 ei1 tail gnd rppd w=1u l=0.65u
xre2 ei2 tail gnd rppd w=1u l=0.65u
xre3 ei3 tail gnd rppd w=1u l=0.65u
xre4 ei4 tail gnd rppd w=1u l=0.65u
xre5 ei5 tail gnd rppd w=1u l=0.65u
xre6 ei6 tail gnd rppd w=1u l=0.65u
xre7 ei7 tail gnd rppd w=1u l=0.65u
xre8 ei8 tail gnd rppd w=1u l=0.65u
cwtail tail gnd 3f ; wire est

* TAIL
xqt tail ib et gnd npn13G2 Nx=6 ; 300 uA
xret et gnd gnd rppd w=1u l=7u m=6

* LOADS
* 0.4 V drop: the gain is 15 before the shift, the pair keeps 0.6 V VCE
xrlp vcc cp gnd rppd w=1u l=10u ; about 2.67 kOhm
xrln vcc cn gnd rppd w=1u l=10u
xclp vcc cp cap_cmim w=8u l=8u ; 96 fF: third pole near 600 MHz against LO ripple
xcln vcc cn cap_cmim w=8u l=8u
cwcp cp gnd 4f ; wire est
cwcn cn gnd 4f ; wire est

* SHIFT TO 0.6 V AND POLE 2
* The divider sets the common mode as 0.45 of (VCC - 0.4 V - VBE); vrefgen copies it
xqfp vcc cp efp gnd npn13G2 Nx=3 ; 150 uA through the divider
xqfn vcc cn efn gnd npn13G2 Nx=3
xrtp efp outp gnd rppd w=1u l=18.5u ; about 4.9 kOhm
xrtn efn outn gnd rppd w=1u l=18.5u
xrbp outp gnd gnd rppd w=1u l=15.1u ; about 4.0 kOhm
xrbn outn gnd gnd rppd w=1u l=15.1u
xcfp outp gnd cap_cmim w=15.5u l=15.5u ; 360 fF with 2.2 kOhm: pole 2 near 200 MHz
xcfn outn gnd cap_cmim w=15.5u l=15.5u
cwefp efp gnd 3f ; wire est
cwefn efn gnd 3f ; wire est
cwoutp outp gnd 15f ; wire est, route to the comparators
cwoutn outn gnd 15f ; wire est, route to the comparators
.ends bbamp
