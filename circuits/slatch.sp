* slatch: data sampler latch, two-level HBT CML, 1.2 mA
.subckt slatch dp dn ckp ckn qp qn ib vcc gnd

* LOADS
xrlp vcc qp gnd rppd w=2u l=1.5u ; 229 ohm, 0.27 V swing at 1.2 mA, for VCE headroom
xrln vcc qn gnd rppd w=2u l=1.5u
cwqp qp gnd 10f ; wire est, route to the next latch
cwqn qn gnd 10f ; wire est, route to the next latch

* DATA PAIR
* Four instances a side: the kit draws mismatch per instance.
xqdp1 qn dp sd gnd npn13G2 Nx=1 ; 0.3 mA each, near the fT knee of the npn13G2 Nx 1 table
xqdp2 qn dp sd gnd npn13G2 Nx=1
xqdp3 qn dp sd gnd npn13G2 Nx=1
xqdp4 qn dp sd gnd npn13G2 Nx=1
xqdn1 qp dn sd gnd npn13G2 Nx=1
xqdn2 qp dn sd gnd npn13G2 Nx=1
xqdn3 qp dn sd gnd npn13G2 Nx=1
xqdn4 qp dn sd gnd npn13G2 Nx=1
cwsd sd gnd 4f ; wire est

* HOLD PAIR
xqhp qn qp sh gnd npn13G2 Nx=1 ; loop gain gm R about 10
xqhn qp qn sh gnd npn13G2 Nx=1
cwsh sh gnd 3f ; wire est

* CLOCK PAIR
xqcp sd ckbp tail gnd npn13G2 Nx=2 ; 0.6 mA per emitter
xqcn sh ckbn tail gnd npn13G2 Nx=2
cwtail tail gnd 3f ; wire est

* CLOCK COUPLING
* The clock pair sits one VBE under the data pair, so its bases are AC-coupled
* and biased from a divider at about 0.63 vcc. The coupling capacitor and the
* capacitor across the bases pass two thirds of the clock: the tail node dips less
* at each crossing, and the charge that refills it afterwards (through the pair
* turning on, out of its load) pulls the low output less far.
xccp ckp ckbp cap_cmim w=4.47u l=4.47u ; 30 fF, with xcd and the base a divider of two thirds
xccn ckn ckbn cap_cmim w=4.47u l=4.47u
xcd ckbp ckbn cap_cmim w=1.69u l=1.69u ; 4.3 fF
xrbp ckbp cm gnd rppd w=1u l=57u ; 15 kohm, high-pass corner about 200 MHz
xrbn ckbn cm gnd rppd w=1u l=57u
xrtop vcc cm gnd rhigh w=0.5u l=9u ; divider, 17 uA, stiff against the clock pair's base current
xrbot cm gnd gnd rhigh w=0.5u l=16.5u
xccm cm gnd cap_cmim w=5u l=5u
cwckbp ckbp gnd 3f ; wire est
cwckbn ckbn gnd 3f ; wire est

* TAIL
xqt tail bt et gnd npn13G2 Nx=8 m=3 ; 24 x 50 uA
xret et gnd gnd rppd w=1u l=7u m=24
* The filter keeps the tail's collector kick off the shared bias line, whose
* follower in the bias cell can only source current.
xrbt ib bt gnd rppd w=1u l=3.7u ; 1 kohm
xcbt bt gnd cap_cmim w=12u l=12u ; 216 fF
.ends slatch
