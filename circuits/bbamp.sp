* bbamp: baseband gain stage, shift to the comparators' common mode, poles 2 and 3
.subckt bbamp inp inn outp outn ib vcc gnd

* INPUT SHIFT
* 0.1 V under the mixer's output, so the pair keeps 0.6 V VCE when it limits hot
xrip inp bp gnd rppd w=1u l=15.9u ; 4.2 kOhm at 24 uA
xrin inn bn gnd rppd w=1u l=15.9u
xcip inp bp cap_cmim w=36.5u l=36.5u ; 2 pF keeps the path flat through the baseband
xcin inn bn cap_cmim w=36.5u l=36.5u
xmip bp gy gnd gnd sg13_hv_nmos w=16u l=4u
xmin bn gy gnd gnd sg13_hv_nmos w=16u l=4u

* INPUT PAIR
* Four instances a side (matching), 30 Ohm a side
xqi1 cn bp ei1 gnd npn13G2 Nx=1
xqi2 cn bp ei2 gnd npn13G2 Nx=1
xqi3 cn bp ei3 gnd npn13G2 Nx=1
xqi4 cn bp ei4 gnd npn13G2 Nx=1
xqi5 cp bn ei5 gnd npn13G2 Nx=1
xqi6 cp bn ei6 gnd npn13G2 Nx=1
xqi7 cp bn ei7 gnd npn13G2 Nx=1
xqi8 cp bn ei8 gnd npn13G2 Nx=1
xre1 ei1 tail gnd rppd w=2u l=0.65u
xre2 ei2 tail gnd rppd w=2u l=0.65u
xre3 ei3 tail gnd rppd w=2u l=0.65u
xre4 ei4 tail gnd rppd w=2u l=0.65u
xre5 ei5 tail gnd rppd w=2u l=0.65u
xre6 ei6 tail gnd rppd w=2u l=0.65u
xre7 ei7 tail gnd rppd w=2u l=0.65u
xre8 ei8 tail gnd rppd w=2u l=0.65u
cwtail tail gnd 3f ; wire est

* TAIL
* six units of the line's current, which follows T (ptat cell), so that gm / VT and the
* gain hold over temperature (VREF at 0.25 to 0.4 of a_rms, design review R20, P1)
xqt tail ib et gnd npn13G2 Nx=6 ; 370 uA at 27 C, 270 at -40 C, 440 at 105 C (ss)
xret et gnd gnd rppd w=1u l=7u m=6

* LOADS AND POLE 3
* 0.27 V drop at 27 C, 0.22 V cold, where the mixer's drop above it is 0.3 V on its own
* line: the pair keeps 0.6 V VCE cold, also when it limits (collector at VCC - 0.5 V)
xrlp vcc cp gnd rppd w=2u l=10.8u ; about 1.47 kOhm
xrln vcc cn gnd rppd w=2u l=10.8u
xclp vcc cp cap_cmim w=12u l=12u ; 216 fF: pole 3 near 450 MHz against the LO ripple
xcln vcc cn cap_cmim w=12u l=12u
cwcp cp gnd 4f ; wire est
cwcn cn gnd 4f ; wire est

* SHIFT AND POLE 2
* A constant-drop shift keeps the gain that a divider would lose. The sinks draw
* (VCC - VGS) / 65 kOhm times six, so the drop over 7.5 kOhm grows with VCC and the
* output sits near 0.35 V at every corner (the loads' drop rises with T as the
* follower's VBE falls); vrefgen copies this half.
xqfp vcc cp efp gnd npn13G2 Nx=2 ; about 140 uA
xqfn vcc cn efn gnd npn13G2 Nx=2
xrsp efp outp gnd rppd w=2u l=57u ; about 7.5 kOhm, wide against mismatch; 55 mV less
xrsn efn outn gnd rppd w=2u l=57u ; than 7.9 kOhm gave, for the loads' larger drop
xcop outp gnd cap_cmim w=7.2u l=7.2u ; 78 fF with the loads: pole 2 near 200 MHz
xcon outn gnd cap_cmim w=7.2u l=7.2u
xry vcc gy gnd rppd w=0.5u l=125u ; about 65 kOhm
xmy gy gy gnd gnd sg13_hv_nmos w=16u l=4u
xmsp outp gy gnd gnd sg13_hv_nmos w=16u l=4u m=6 ; long and large against mismatch
xmsn outn gy gnd gnd sg13_hv_nmos w=16u l=4u m=6
cwefp efp gnd 3f ; wire est
cwefn efn gnd 3f ; wire est
cwoutp outp gnd 15f ; wire est, route to the comparators
cwoutn outn gnd 15f ; wire est, route to the comparators
.ends bbamp
