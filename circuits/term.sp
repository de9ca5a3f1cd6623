* term: input pads, ESD and 50 ohm termination to vtt
.subckt term padp padn outp outn vtt vcc gnd

* PADS
* The kit's bondpad model is empty, so the pad metal is an estimate; with the
* ESD diodes (about 47 fF at 2 V) each pad carries about 200 fF.
cpadp padp gnd 150f ; pad metal est
cpadn padn gnd 150f ; pad metal est
xdup vcc padp gnd diodevdd_2kv
xddp vcc padp gnd diodevss_2kv
xdun vcc padn gnd diodevdd_2kv
xddn vcc padn gnd diodevss_2kv

* ROUTE TO THE CTLE
xrwp padp outp gnd rsil w=10u l=1u ; 1.6 ohm, wire resistance est
xrwn padn outn gnd rsil w=10u l=1u
cwp outp gnd 5f ; wire est
cwn outn gnd 5f ; wire est

* TERMINATION
xrtp outp vtt gnd rppd w=10u l=1.65u ; 50 ohm at tt, heads included
xrtn outn vtt gnd rppd w=10u l=1.65u
xcvtt vtt gnd cap_cmim w=40u l=40u ; 2.4 pF, holds vtt at the pads
cwvtt vtt gnd 5f ; wire est
.ends term
