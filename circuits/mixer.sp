* mixer: RF buffer, Gilbert cell with the LO quad on top, first baseband pole
.subckt mixer rfp rfn lop lon bbp bbn ib vcc gnd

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
xccp efp rbp cap_cmim w=36u l=36u ; 1.9 pF with 50 kOhm: 16 MHz corner, 100 ns sag
xccn efn rbn cap_cmim w=36u l=36u
xrbp rbp rfbias gnd rppd w=0.5u l=95u ; about 50 kOhm
xrbn rbn rfbias gnd rppd w=0.5u l=95u
xrdt vcc rfbias gnd rppd w=1u l=57u ; 0.7 vcc divider, about 50 uA
xrdb rfbias gnd gnd rppd w=1u l=134u
xcdb rfbias gnd cap_cmim w=20u l=20u
cwrbp rbp gnd 4f ; wire est
cwrbn rbn gnd 4f ; wire est

* RF PAIR
* Four instances a side (matching), 150 Ohm each: 38 Ohm a side, linear to about 0.08 V
xqr1 ea rbp er1 gnd npn13G2 Nx=1
xqr2 ea rbp er2 gnd npn13G2 Nx=1
xqr3 ea rbp er3 gnd npn13G2 Nx=1
xqr4 ea rbp er4 gnd npn13G2 Nx=1
xqr5 eb rbn er5 gnd npn13G2 Nx=1
xqr6 eb rbn er6 gnd npn13G2 Nx=1
xqr7 eb rbn er7 gnd npn13G2 Nx=1
xqr8 eb rbn er8 gnd npn13G2 Nx=1
xre1 er1 tail gnd rppd w=2u l=0.9u
xre2 er2 tail gnd rppd w=2u l=0.9u
xre3 er3 tail gnd rppd w=2u l=0.9u
xre4 er4 tail gnd rppd w=2u l=0.9u
xre5 er5 tail gnd rppd w=2u l=0.9u
xre6 er6 tail gnd rppd w=2u l=0.9u
xre7 er7 tail gnd rppd w=2u l=0.9u
xre8 er8 tail gnd rppd w=2u l=0.9u
cwea ea gnd 5f ; wire est
cweb eb gnd 5f ; wire est
cwtail tail gnd 3f ; wire est

* TAIL
xqt1 tail ib et1 gnd npn13G2 Nx=10 ; 4 x 10 units, 2.0 mA
xqt2 tail ib et2 gnd npn13G2 Nx=10
xqt3 tail ib et3 gnd npn13G2 Nx=10
xqt4 tail ib et4 gnd npn13G2 Nx=10
xret1 et1 gnd gnd rppd w=1u l=7u m=10
xret2 et2 gnd gnd rppd w=1u l=7u m=10
xret3 et3 gnd gnd rppd w=1u l=7u m=10
xret4 et4 gnd gnd rppd w=1u l=7u m=10

* LO QUAD
* bbp - bbn follows +(rfp - rfn) while lop > lon
xqa1 bbn lop ea gnd npn13G2 Nx=1
xqa2 bbn lop ea gnd npn13G2 Nx=1
xqa3 bbn lop ea gnd npn13G2 Nx=1
xqa4 bbn lop ea gnd npn13G2 Nx=1
xqb1 bbp lon ea gnd npn13G2 Nx=1
xqb2 bbp lon ea gnd npn13G2 Nx=1
xqb3 bbp lon ea gnd npn13G2 Nx=1
xqb4 bbp lon ea gnd npn13G2 Nx=1
xqc1 bbp lop eb gnd npn13G2 Nx=1
xqc2 bbp lop eb gnd npn13G2 Nx=1
xqc3 bbp lop eb gnd npn13G2 Nx=1
xqc4 bbp lop eb gnd npn13G2 Nx=1
xqd1 bbn lon eb gnd npn13G2 Nx=1
xqd2 bbn lon eb gnd npn13G2 Nx=1
xqd3 bbn lon eb gnd npn13G2 Nx=1
xqd4 bbn lon eb gnd npn13G2 Nx=1
cwlop lop gnd 5f ; wire est
cwlon lon gnd 5f ; wire est

* LOADS AND POLE 1
* 1 mA a side keeps the drop at 0.3 V, so the quad holds 0.6 V VCE cold
xrlp vcc bbp gnd rppd w=2u l=2u ; about 295 Ohm
xrln vcc bbn gnd rppd w=2u l=2u
xclp vcc bbp cap_cmim w=42u l=42u ; 2.65 pF: pole 1 near 200 MHz
xcln vcc bbn cap_cmim w=42u l=42u
cwbbp bbp gnd 15f ; wire est, route to bbamp
cwbbn bbn gnd 15f ; wire est, route to bbamp
.ends mixer
