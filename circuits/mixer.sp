* mixer: RF buffer, Gilbert cell with the LO quad on top, first baseband pole
.subckt mixer rfp rfn lop lon bbp bbn ib vcc gnd

* The currents and drops written below are per 50 uA of line current. The mixers' line
* comes from the ptat cell and follows T, so that gm / VT and the conversion gain hold
* over temperature: 62 uA at 27 C (load drop 0.42 V), 46 uA at -40 C and 73 uA at
* 105 C (ss; 0.34 and 0.53 V), 54 uA at -40 C (ff). The LO shift grows with it, which
* keeps the quad's VCE hot (0.66 V least at ss_hot, bench mixbb).

* RF BUFFER
* Emitter followers isolate the CTLE node; the RF pair is AC-coupled because a CML
* stage shifting the CTLE's VCC - 0.2 V down to VCC - 0.7 V would itself run at 0.3 V VCE.
xqfp vcc rfp efp gnd npn13G2 Nx=1
xqfn vcc rfn efn gnd npn13G2 Nx=1
* The tails take their collectors 0.3 V below the followers: at full swing cold the
* tails otherwise reach 1.6 V VCE.
xrdfp efp dfp gnd rppd w=0.5u l=5.8u ; 3 kOhm, 0.3 V at 100 uA
xrdfn efn dfn gnd rppd w=0.5u l=5.8u
xqtfp dfp ib etfp gnd npn13G2 Nx=2 ; 100 uA follower tail
xretfp etfp gnd gnd rppd w=1u l=7u m=2
xqtfn dfn ib etfn gnd npn13G2 Nx=2
xretfn etfn gnd gnd rppd w=1u l=7u m=2
cwdfp dfp gnd 2f ; wire est
cwdfn dfn gnd 2f ; wire est
cwefp efp gnd 3f ; wire est
cwefn efn gnd 3f ; wire est

* RF COUPLING AND BIAS
* vb sits one VBE and a quarter of the rest of VCC above ground: the tail keeps about
* 0.3 V at the lowest supply and the RF pair keeps 0.6 V VCE at the LO crossing
xccp efp rbp cap_cmim w=50u l=50u ; 3.75 pF with 7.5 kOhm: 5.7 MHz corner
xccn efn rbn cap_cmim w=50u l=50u
xrbp rbp vb gnd rppd w=0.5u l=14.4u ; about 7.5 kOhm, little base current drop hot
xrbn rbn vb gnd rppd w=0.5u l=14.4u
xrvt vcc vb gnd rppd w=0.5u l=24.9u ; about 13 kOhm
xrvx vb vx gnd rppd w=0.5u l=8.2u ; about 4.3 kOhm
xqvd vx vx gnd gnd npn13G2 Nx=1
xcvb vb gnd cap_cmim w=20u l=20u
cwrbp rbp gnd 4f ; wire est
cwrbn rbn gnd 4f ; wire est

* LO SHIFT
* The quad bases sit about 0.2 V under the LO's common mode and see 0.56 of its swing, so
* the quad keeps 0.6 V VCE under the 0.33 V load drop; the capacitors pass the LO edges.
* The quad's margin shrinks hot (lower VBE) and the RF pair's cold, so the shift is an
* rsil resistor (+3100 ppm/K): about 0.19 V at ss_cold and 0.3 V at ss_hot.
xrlsp lop lbp gnd rsil w=0.5u l=150u ; 2.1 kOhm at 27 C, 100 uA
xrlsn lon lbn gnd rsil w=0.5u l=150u
xclsp lop lbp cap_cmim w=14u l=14u ; 0.3 pF, settling in about 1 ns with 2.1 kOhm
xclsn lon lbn cap_cmim w=14u l=14u
xcgsp lbp gnd cap_cmim w=10u l=10u ; 0.15 pF: about 0.56 of the LO swing reaches the quad
xcgsn lbn gnd cap_cmim w=10u l=10u
xmlsp lbp gt gnd gnd sg13_hv_nmos w=20u l=1u m=2 ; 100 uA
xmlsn lbn gt gnd gnd sg13_hv_nmos w=20u l=1u m=2

* RF PAIR
* Four instances a side (matching), 100 Ohm each: 25 Ohm a side
xqr1 ea rbp er1 gnd npn13G2 Nx=1
xqr2 ea rbp er2 gnd npn13G2 Nx=1
xqr3 ea rbp er3 gnd npn13G2 Nx=1
xqr4 ea rbp er4 gnd npn13G2 Nx=1
xqr5 eb rbn er5 gnd npn13G2 Nx=1
xqr6 eb rbn er6 gnd npn13G2 Nx=1
xqr7 eb rbn er7 gnd npn13G2 Nx=1
xqr8 eb rbn er8 gnd npn13G2 Nx=1
xre1 er1 tail gnd rppd w=2u l=0.5u
xre2 er2 tail gnd rppd w=2u l=0.5u
xre3 er3 tail gnd rppd w=2u l=0.5u
xre4 er4 tail gnd rppd w=2u l=0.5u
xre5 er5 tail gnd rppd w=2u l=0.5u
xre6 er6 tail gnd rppd w=2u l=0.5u
xre7 er7 tail gnd rppd w=2u l=0.5u
xre8 er8 tail gnd rppd w=2u l=0.5u
cwea ea gnd 5f ; wire est
cweb eb gnd 5f ; wire est
cwtail tail gnd 3f ; wire est

* TAIL
* An nMOS tail needs about 0.3 V where an HBT tail over the bias line's degeneration
* needs 0.54 V; the headroom goes to the RF pair and the quad.
xqtr ctr ib etr gnd npn13G2 Nx=1 ; 50 uA reference
xretr etr gnd gnd rppd w=1u l=7u
xrctr gp ctr gnd rppd w=0.5u l=12u ; 6 kOhm keeps the reference under 1.6 V VCE
xmpd gp gp vcc vcc sg13_hv_pmos w=10u l=1u m=2
xmpm gt gp vcc vcc sg13_hv_pmos w=10u l=1u m=2
xmnd gt gt gnd gnd sg13_hv_nmos w=20u l=1u ; 50 uA
xmt tail gt gnd gnd sg13_hv_nmos w=20u l=1u m=43 ; 2.0 mA at 0.4 V against the diode's 0.8 V, about 0.2 V of saturation
cwgt gt gnd 5f ; wire est

* LO QUAD
* bbp - bbn follows +(rfp - rfn) while lop > lon
xqa1 bbn lbp ea gnd npn13G2 Nx=1
xqa2 bbn lbp ea gnd npn13G2 Nx=1
xqa3 bbn lbp ea gnd npn13G2 Nx=1
xqa4 bbn lbp ea gnd npn13G2 Nx=1
xqb1 bbp lbn ea gnd npn13G2 Nx=1
xqb2 bbp lbn ea gnd npn13G2 Nx=1
xqb3 bbp lbn ea gnd npn13G2 Nx=1
xqb4 bbp lbn ea gnd npn13G2 Nx=1
xqc1 bbp lbp eb gnd npn13G2 Nx=1
xqc2 bbp lbp eb gnd npn13G2 Nx=1
xqc3 bbp lbp eb gnd npn13G2 Nx=1
xqc4 bbp lbp eb gnd npn13G2 Nx=1
xqd1 bbn lbn eb gnd npn13G2 Nx=1
xqd2 bbn lbn eb gnd npn13G2 Nx=1
xqd3 bbn lbn eb gnd npn13G2 Nx=1
xqd4 bbn lbn eb gnd npn13G2 Nx=1
cwlbp lbp gnd 5f ; wire est
cwlbn lbn gnd 5f ; wire est

* LOADS AND POLE 1
* 1 mA a side, 0.33 V drop; wide loads against mismatch, which bbamp's gain carries to a and b
xrlp vcc bbp gnd rppd w=6u l=6.9u ; about 335 Ohm
xrln vcc bbn gnd rppd w=6u l=6.9u
xclp vcc bbp cap_cmim w=39.5u l=39.5u ; 2.34 pF: pole 1 near 200 MHz
xcln vcc bbn cap_cmim w=39.5u l=39.5u
cwbbp bbp gnd 15f ; wire est, route to bbamp
cwbbn bbn gnd 15f ; wire est, route to bbamp
.ends mixer
