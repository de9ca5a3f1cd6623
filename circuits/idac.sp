* idac: binary-weighted fine-tuning DAC, sources itune into the vco
.subckt idac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 itune ib vcc vdd gnd

* REFERENCE
xqr pr ib er gnd npn13G2 Nx=1 ; one 50 uA unit of the ib line
xrr er gnd gnd rppd w=1u l=7u
xmpr pr pr vcc vcc sg13_hv_pmos w=4u l=1u
xmpa nr pr vcc vcc sg13_hv_pmos w=4u l=1u ; 50 uA into the array diode
xmnr nr nr sr gnd sg13_hv_nmos w=0.5u l=2u m=1024 ; 48.8 nA a unit, gm/ID about 20 (sg13_hv nMOS table)
xmsr sr vdd gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=1024 ; matches the bit switches

* OFFSET
* 128 units always on keep the tuning mirror of the vco biased at code 0.
xmno sum nr so gnd sg13_hv_nmos w=0.5u l=2u m=128
xmso so vdd gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128

* BINARY ARRAY
* The hv unit shields its lv source switch: an open switch's drain rises
* only to the array gate minus a threshold, about 0.1 V.
xmn0 sum nr s0 gnd sg13_hv_nmos w=0.5u l=2u
xms0 s0 d0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmn1 sum nr s1 gnd sg13_hv_nmos w=0.5u l=2u m=2
xms1 s1 d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2
xmn2 sum nr s2 gnd sg13_hv_nmos w=0.5u l=2u m=4
xms2 s2 d2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=4
xmn3 sum nr s3 gnd sg13_hv_nmos w=0.5u l=2u m=8
xms3 s3 d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=8
xmn4 sum nr s4 gnd sg13_hv_nmos w=0.5u l=2u m=16
xms4 s4 d4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=16
xmn5 sum nr s5 gnd sg13_hv_nmos w=0.5u l=2u m=32
xms5 s5 d5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=32
xmn6 sum nr s6 gnd sg13_hv_nmos w=0.5u l=2u m=64
xms6 s6 d6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=64
xmn7 sum nr s7 gnd sg13_hv_nmos w=0.5u l=2u m=128
xms7 s7 d7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128
xmn8 sum nr s8 gnd sg13_hv_nmos w=0.5u l=2u m=256
xms8 s8 d8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=256
xmn9 sum nr s9 gnd sg13_hv_nmos w=0.5u l=2u m=512
xms9 s9 d9 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=512
xmn10 sum nr s10 gnd sg13_hv_nmos w=0.5u l=2u m=1024
xms10 s10 d10 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=1024
xmn11 sum nr s11 gnd sg13_hv_nmos w=0.5u l=2u m=2048
xms11 s11 d11 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2048

* OUTPUT MIRROR
xmps sum sum vcc vcc sg13_hv_pmos w=10u l=1u m=2
xmpo itune sum vcc vcc sg13_hv_pmos w=10u l=1u m=2 ; 6 to 206 uA
cwit itune gnd 10f ; wire est, route to the vco
.ends idac
