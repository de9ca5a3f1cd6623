* dlatch: divider and demultiplexer latch, two-level HBT CML, 0.5 mA
.subckt dlatch dp dn ckp ckn qp qn ib vcc gnd

* LOADS
xrlp vcc qp gnd rppd w=1u l=1.9u ; 552 ohm, 0.28 V swing at 0.5 mA, for VCE headroom
xrln vcc qn gnd rppd w=1u l=1.9u
cwqp qp gnd 10f ; wire est, route to the next latch
cwqn qn gnd 10f ; wire est, route to the next latch

* DATA PAIR
xqdp qn dp sd gnd npn13G2 Nx=1
xqdn qp dn sd gnd npn13G2 Nx=1
cwsd sd gnd 3f ; wire est

* HOLD PAIR
xqhp qn qp sh gnd npn13G2 Nx=1
xqhn qp qn sh gnd npn13G2 Nx=1
cwsh sh gnd 3f ; wire est

* CLOCK PAIR
xqcp sd ckbp tail gnd npn13G2 Nx=1
xqcn sh ckbn tail gnd npn13G2 Nx=1
cwtail tail gnd 3f ; wire est

* CLOCK COUPLING
* The clock pair sits one VBE under the data pair, so its bases are AC-coupled
* and biased from the divider at 0.65 vcc (clock pair and tail share the headroom at ss_cold).
xccp ckp ckbp cap_cmim w=8u l=8u ; 96 fF, about 6x the base input
xccn ckn ckbn cap_cmim w=8u l=8u
xrbp ckbp cm gnd rppd w=1u l=38u ; 10 kohm, high-pass corner about 170 MHz
xrbn ckbn cm gnd rppd w=1u l=38u
xrtop vcc cm gnd rhigh w=0.5u l=22u ; divider, 12 uA
xrbot cm gnd gnd rhigh w=0.5u l=41u
xccm cm gnd cap_cmim w=5u l=5u
cwckbp ckbp gnd 3f ; wire est
cwckbn ckbn gnd 3f ; wire est

* TAIL
xqt tail bt et gnd npn13G2 Nx=10 ; 10 x 50 uA
xret et gnd gnd rppd w=1u l=7u m=10
* The filter keeps the tail's collector kick off the shared bias line, whose
* follower in the bias cell can only source current.
xrbt ib bt gnd rppd w=1u l=3.7u ; 1 kohm
xcbt bt gnd cap_cmim w=12u l=12u ; 216 fF
.ends dlatch
