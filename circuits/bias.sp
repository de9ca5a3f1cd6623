* bias: reference mirror, gate line, termination voltage, power-down; one bias_line a tail line
.subckt bias iref pd pg vtt vcc vdd gnd

* REFERENCE
xmn0 iref iref gnd gnd sg13_hv_nmos w=1u l=1u m=2 ; 50 uA diode, long l for matching
xmnpd iref pd gnd gnd sg13_hv_nmos w=1u l=0.45u ; pd high pulls the reference gate down
xmn1 pg iref gnd gnd sg13_hv_nmos w=1u l=1u ; 25 uA, one finger of xmn0
xmp0 pg pg vcc vcc sg13_hv_pmos w=6u l=2u
cw0 pg gnd 20f ; wire est, gate line to 16 mirrors
xcpg vcc pg cap_cmim w=10u l=10u ; holds the gate line quiet

* TERMINATION VOLTAGE
* vtt = 0.8 vcc, about vcc - 0.5 V, from a 50 uA divider
xrt1 vcc vtt gnd rhigh w=1u l=7.35u ; 10 kOhm
xrt2 vtt gnd gnd rhigh w=1u l=29.4u ; 40 kOhm
xct1 vtt gnd cap_cmim w=60u l=60u ; 5.4 pF
xct2 vtt vcc cap_cmim w=40u l=40u ; 2.4 pF
.ends bias
