demux bench: sampler, two dividers, demux14 and its nine cml2cmos on PRBS7 at 10 Gb/s
.include ../circuits/sampler.sp
.include ../circuits/div2.sp
.include ../circuits/demux14.sp

.param ckper=200p
.param ckrise=25p

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccsmp vccsmp 0 {vcc}
vccdiv1 vccdiv1 0 {vcc}
vccdiv2 vccdiv2 0 {vcc}
vccdmx vccdmx 0 {vcc}
vccc2c vccc2c 0 {vcc}
vddc2c vddc2c 0 {vdd}

* BIAS
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_smp ib_smp pg iref pd vcc 0 bias_line
xbias_div ib_div pg iref pd vcc 0 bias_line
xbias_dmx ib_dmx pg iref pd vcc 0 bias_line
xbias_c2c ib_c2c pg iref pd vcc 0 bias_line

* DATA
* PRBS7 from bit 0 at t = 0, 100 ps a bit, 25 ps edges, 0.3 V a side below vcc
vdph dph 0 {vcc}
vdnh dnh 0 {vcc}
vdp dps dph pwl(
+ 0p 0 687.5p 0 712.5p -0.3 1287.5p -0.3 1312.5p 0 1387.5p 0 1412.5p -0.3 1887.5p -0.3
+ 1912.5p 0 2087.5p 0 2112.5p -0.3 2487.5p -0.3 2512.5p 0 2587.5p 0 2612.5p -0.3 2687.5p -0.3
+ 2712.5p 0 2787.5p 0 2812.5p -0.3 3087.5p -0.3 3112.5p 0 3487.5p 0 3512.5p -0.3 3687.5p -0.3
+ 3712.5p 0 3787.5p 0 3812.5p -0.3 4087.5p -0.3 4112.5p 0 4187.5p 0 4212.5p -0.3 4287.5p -0.3
+ 4312.5p 0 4487.5p 0 4512.5p -0.3 4687.5p -0.3 4712.5p 0 4987.5p 0 5012.5p -0.3 5087.5p -0.3
+ 5112.5p 0 5187.5p 0 5212.5p -0.3 5287.5p -0.3 5312.5p 0 5387.5p 0 5412.5p -0.3 5587.5p -0.3
+ 5612.5p 0 6087.5p 0 6112.5p -0.3 6187.5p -0.3 6212.5p 0 6287.5p 0 6312.5p -0.3 6687.5p -0.3
+ 6712.5p 0 6987.5p 0 7012.5p -0.3 7287.5p -0.3 7312.5p 0 7387.5p 0 7412.5p -0.3 7587.5p -0.3
+ 7612.5p 0 7687.5p 0 7712.5p -0.3 7887.5p -0.3 7912.5p 0 8087.5p 0 8112.5p -0.3 8187.5p -0.3
+ 8212.5p 0 8387.5p 0 8412.5p -0.3 8487.5p -0.3 8512.5p 0 8587.5p 0 8612.5p -0.3 8687.5p -0.3
+ 8712.5p 0 8887.5p 0 8912.5p -0.3 8987.5p -0.3 9012.5p 0 9387.5p 0 9412.5p -0.3 9487.5p -0.3
+ 9512.5p 0 9687.5p 0 9712.5p -0.3 9987.5p -0.3 10012.5p 0 10187.5p 0 10212.5p -0.3
+ 10287.5p -0.3 10312.5p 0 10387.5p 0 10412.5p -0.3 10587.5p -0.3 10612.5p 0 10687.5p 0
+ 10712.5p -0.3 10787.5p -0.3 10812.5p 0 11087.5p 0 11112.5p -0.3 11187.5p -0.3 11212.5p 0
+ 11487.5p 0 11512.5p -0.3 11687.5p -0.3 11712.5p 0 11887.5p 0 11912.5p -0.3 12087.5p -0.3
+ 12112.5p 0 12187.5p 0 12212.5p -0.3 12287.5p -0.3 12312.5p 0 12387.5p 0 12412.5p -0.3
+ 12487.5p -0.3 12512.5p 0 12587.5p 0 12612.5p -0.3 12687.5p -0.3 12712.5p 0 13387.5p 0
+ 13412.5p -0.3 13987.5p -0.3 14012.5p 0 14087.5p 0 14112.5p -0.3 14587.5p -0.3 14612.5p 0
+ 14787.5p 0 14812.5p -0.3 15187.5p -0.3 15212.5p 0 15287.5p 0 15312.5p -0.3 15387.5p -0.3
+ 15412.5p 0 15487.5p 0 15512.5p -0.3 15787.5p -0.3 15812.5p 0 16187.5p 0 16212.5p -0.3
+ 16387.5p -0.3 16412.5p 0 16487.5p 0 16512.5p -0.3 16787.5p -0.3 16812.5p 0 16887.5p 0
+ 16912.5p -0.3 16987.5p -0.3 17012.5p 0 17187.5p 0 17212.5p -0.3 17387.5p -0.3 17412.5p 0 )
vdn dns dnh pwl(
+ 0p -0.3 687.5p -0.3 712.5p 0 1287.5p 0 1312.5p -0.3 1387.5p -0.3 1412.5p 0 1887.5p 0
+ 1912.5p -0.3 2087.5p -0.3 2112.5p 0 2487.5p 0 2512.5p -0.3 2587.5p -0.3 2612.5p 0 2687.5p 0
+ 2712.5p -0.3 2787.5p -0.3 2812.5p 0 3087.5p 0 3112.5p -0.3 3487.5p -0.3 3512.5p 0 3687.5p 0
+ 3712.5p -0.3 3787.5p -0.3 3812.5p 0 4087.5p 0 4112.5p -0.3 4187.5p -0.3 4212.5p 0 4287.5p 0
+ 4312.5p -0.3 4487.5p -0.3 4512.5p 0 4687.5p 0 4712.5p -0.3 4987.5p -0.3 5012.5p 0 5087.5p 0
+ 5112.5p -0.3 5187.5p -0.3 5212.5p 0 5287.5p 0 5312.5p -0.3 5387.5p -0.3 5412.5p 0 5587.5p 0
+ 5612.5p -0.3 6087.5p -0.3 6112.5p 0 6187.5p 0 6212.5p -0.3 6287.5p -0.3 6312.5p 0 6687.5p 0
+ 6712.5p -0.3 6987.5p -0.3 7012.5p 0 7287.5p 0 7312.5p -0.3 7387.5p -0.3 7412.5p 0 7587.5p 0
+ 7612.5p -0.3 7687.5p -0.3 7712.5p 0 7887.5p 0 7912.5p -0.3 8087.5p -0.3 8112.5p 0 8187.5p 0
+ 8212.5p -0.3 8387.5p -0.3 8412.5p 0 8487.5p 0 8512.5p -0.3 8587.5p -0.3 8612.5p 0 8687.5p 0
+ 8712.5p -0.3 8887.5p -0.3 8912.5p 0 8987.5p 0 9012.5p -0.3 9387.5p -0.3 9412.5p 0 9487.5p 0
+ 9512.5p -0.3 9687.5p -0.3 9712.5p 0 9987.5p 0 10012.5p -0.3 10187.5p -0.3 10212.5p 0
+ 10287.5p 0 10312.5p -0.3 10387.5p -0.3 10412.5p 0 10587.5p 0 10612.5p -0.3 10687.5p -0.3
+ 10712.5p 0 10787.5p 0 10812.5p -0.3 11087.5p -0.3 11112.5p 0 11187.5p 0 11212.5p -0.3
+ 11487.5p -0.3 11512.5p 0 11687.5p 0 11712.5p -0.3 11887.5p -0.3 11912.5p 0 12087.5p 0
+ 12112.5p -0.3 12187.5p -0.3 12212.5p 0 12287.5p 0 12312.5p -0.3 12387.5p -0.3 12412.5p 0
+ 12487.5p 0 12512.5p -0.3 12587.5p -0.3 12612.5p 0 12687.5p 0 12712.5p -0.3 13387.5p -0.3
+ 13412.5p 0 13987.5p 0 14012.5p -0.3 14087.5p -0.3 14112.5p 0 14587.5p 0 14612.5p -0.3
+ 14787.5p -0.3 14812.5p 0 15187.5p 0 15212.5p -0.3 15287.5p -0.3 15312.5p 0 15387.5p 0
+ 15412.5p -0.3 15487.5p -0.3 15512.5p 0 15787.5p 0 15812.5p -0.3 16187.5p -0.3 16212.5p 0
+ 16387.5p 0 16412.5p -0.3 16487.5p -0.3 16512.5p 0 16787.5p 0 16812.5p -0.3 16887.5p -0.3
+ 16912.5p 0 16987.5p 0 17012.5p -0.3 17187.5p -0.3 17212.5p 0 17387.5p 0 17412.5p -0.3 )
rdp dps dp 50
rdn dns dn 50

* CLOCK
* CK rises at the centre of every even bit; it starts at its mid level for a settled .op.
vckp ckps 0 pwl(0 {vcc-0.15} {50p-ckrise/2} {vcc-0.15} {50p+ckrise/2} {vcc}
+ {50p+ckper/2-ckrise/2} {vcc} {50p+ckper/2+ckrise/2} {vcc-0.3} {50p+ckper-ckrise/2} {vcc-0.3}
+ {50p+ckper+ckrise/2} {vcc} r={50p+ckrise/2})
vckn ckns 0 pwl(0 {vcc-0.15} {50p-ckrise/2} {vcc-0.15} {50p+ckrise/2} {vcc-0.3}
+ {50p+ckper/2-ckrise/2} {vcc-0.3} {50p+ckper/2+ckrise/2} {vcc} {50p+ckper-ckrise/2} {vcc}
+ {50p+ckper+ckrise/2} {vcc-0.3} r={50p+ckrise/2})
rckp ckps ckp 50
rckn ckns ckn 50

* DEVICE UNDER TEST
xsmp dp dn ckp ckn s0p s0n s1p s1n ib_smp vccsmp 0 sampler
xdiv1 ckn ckp c2p c2n ib_div vccdiv1 0 div2
xdiv2 c2p c2n c4p c4n ib_div vccdiv2 0 div2
xdmx s0p s0n s1p s1n c2p c2n c4p c4n o0p o0n o1p o1n o2p o2n o3p o3n
+ o4p o4n o5p o5n o6p o6n o7p o7n ib_dmx vccdmx 0 demux14

* CONVERTERS
xc2c0 o0p o0n dd0 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c1 o1p o1n dd1 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c2 o2p o2n dd2 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c3 o3p o3n dd3 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c4 o4p o4n dd4 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c5 o5p o5n dd5 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c6 o6p o6n dd6 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2c7 o7p o7n dd7 ib_c2c vccc2c vddc2c 0 cml2cmos
xc2cck c4p c4n ck4 ib_c2c vccc2c vddc2c 0 cml2cmos

* LOADS
* demux15's inputs: the first flip-flop's data gates, and the CK buffer's first inverter
xld0n ld0 dd0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld0p ld0 dd0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld1n ld1 dd1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld1p ld1 dd1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld2n ld2 dd2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld2p ld2 dd2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld3n ld3 dd3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld3p ld3 dd3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld4n ld4 dd4 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld4p ld4 dd4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld5n ld5 dd5 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld5p ld5 dd5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld6n ld6 dd6 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld6p ld6 dd6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xld7n ld7 dd7 0 0 sg13_lv_nmos w=0.3u l=0.13u
xld7p ld7 dd7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xldckn ldck ck4 0 0 sg13_lv_nmos w=2u l=0.13u
xldckp ldck ck4 vdd vdd sg13_lv_pmos w=4u l=0.13u
cldck ldck 0 5f

.control
set num_threads=1
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
define gate(a, b) (1-(a gt 0.05)*(b gt 0.05))

* TEN GB/S RUN
* 5 ps largest step, crossings found on a 2 ps grid
tran 2p 17.2n 1.5n 5p
let smp_ma = -1000*mean(i(vccsmp))
let div_ma = -500*(mean(i(vccdiv1))+mean(i(vccdiv2)))
let dmx_ma = -1000*mean(i(vccdmx))
let c2c_ma = -1000*(mean(i(vccc2c))+mean(i(vddc2c)))/9

* HEADROOM
let vce_lo = 9
let vce_hi = 0
let tail_lo = 9
let ck = v(xsmp.xmr.ckbp)-v(xsmp.xmr.ckbn)
let dd = v(dp)-v(dn)
let hh = v(xsmp.mrp)-v(xsmp.mrn)
let vce_lo = least(vce_lo, vecmin(v(xsmp.mrn)-v(xsmp.xmr.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mrp)-v(xsmp.xmr.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mrn)-v(xsmp.xmr.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mrp)-v(xsmp.xmr.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xmr.sd)-v(xsmp.xmr.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xmr.sh)-v(xsmp.xmr.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mrn)-v(xsmp.xmr.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mrp)-v(xsmp.xmr.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mrn)-v(xsmp.xmr.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mrp)-v(xsmp.xmr.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xmr.sd)-v(xsmp.xmr.tail)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xmr.sh)-v(xsmp.xmr.tail)))
let tail_lo = least(tail_lo, vecmin(v(xsmp.xmr.tail)-v(xsmp.xmr.et)))
let ck = v(xsmp.xsr.ckbp)-v(xsmp.xsr.ckbn)
let dd = v(xsmp.mrp)-v(xsmp.mrn)
let hh = v(s0p)-v(s0n)
let vce_lo = least(vce_lo, vecmin(v(s0n)-v(xsmp.xsr.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(s0p)-v(xsmp.xsr.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(s0n)-v(xsmp.xsr.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(s0p)-v(xsmp.xsr.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xsr.sd)-v(xsmp.xsr.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xsr.sh)-v(xsmp.xsr.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(s0n)-v(xsmp.xsr.sd)))
let vce_hi = most(vce_hi, vecmax(v(s0p)-v(xsmp.xsr.sd)))
let vce_hi = most(vce_hi, vecmax(v(s0n)-v(xsmp.xsr.sh)))
let vce_hi = most(vce_hi, vecmax(v(s0p)-v(xsmp.xsr.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xsr.sd)-v(xsmp.xsr.tail)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xsr.sh)-v(xsmp.xsr.tail)))
let tail_lo = least(tail_lo, vecmin(v(xsmp.xsr.tail)-v(xsmp.xsr.et)))
let ck = v(xsmp.xmf.ckbp)-v(xsmp.xmf.ckbn)
let dd = v(dp)-v(dn)
let hh = v(xsmp.mfp)-v(xsmp.mfn)
let vce_lo = least(vce_lo, vecmin(v(xsmp.mfn)-v(xsmp.xmf.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mfp)-v(xsmp.xmf.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mfn)-v(xsmp.xmf.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.mfp)-v(xsmp.xmf.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xmf.sd)-v(xsmp.xmf.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xmf.sh)-v(xsmp.xmf.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mfn)-v(xsmp.xmf.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mfp)-v(xsmp.xmf.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mfn)-v(xsmp.xmf.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.mfp)-v(xsmp.xmf.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xmf.sd)-v(xsmp.xmf.tail)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xmf.sh)-v(xsmp.xmf.tail)))
let tail_lo = least(tail_lo, vecmin(v(xsmp.xmf.tail)-v(xsmp.xmf.et)))
let ck = v(xsmp.xsf.ckbp)-v(xsmp.xsf.ckbn)
let dd = v(xsmp.mfp)-v(xsmp.mfn)
let hh = v(xsmp.sfp)-v(xsmp.sfn)
let vce_lo = least(vce_lo, vecmin(v(xsmp.sfn)-v(xsmp.xsf.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.sfp)-v(xsmp.xsf.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.sfn)-v(xsmp.xsf.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.sfp)-v(xsmp.xsf.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xsf.sd)-v(xsmp.xsf.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xsf.sh)-v(xsmp.xsf.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.sfn)-v(xsmp.xsf.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.sfp)-v(xsmp.xsf.sd)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.sfn)-v(xsmp.xsf.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.sfp)-v(xsmp.xsf.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xsf.sd)-v(xsmp.xsf.tail)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xsf.sh)-v(xsmp.xsf.tail)))
let tail_lo = least(tail_lo, vecmin(v(xsmp.xsf.tail)-v(xsmp.xsf.et)))
let ck = v(xsmp.xrt.ckbp)-v(xsmp.xrt.ckbn)
let dd = v(xsmp.sfp)-v(xsmp.sfn)
let hh = v(s1p)-v(s1n)
let vce_lo = least(vce_lo, vecmin(v(s1n)-v(xsmp.xrt.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(s1p)-v(xsmp.xrt.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(s1n)-v(xsmp.xrt.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(s1p)-v(xsmp.xrt.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xrt.sd)-v(xsmp.xrt.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xsmp.xrt.sh)-v(xsmp.xrt.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(s1n)-v(xsmp.xrt.sd)))
let vce_hi = most(vce_hi, vecmax(v(s1p)-v(xsmp.xrt.sd)))
let vce_hi = most(vce_hi, vecmax(v(s1n)-v(xsmp.xrt.sh)))
let vce_hi = most(vce_hi, vecmax(v(s1p)-v(xsmp.xrt.sh)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xrt.sd)-v(xsmp.xrt.tail)))
let vce_hi = most(vce_hi, vecmax(v(xsmp.xrt.sh)-v(xsmp.xrt.tail)))
let tail_lo = least(tail_lo, vecmin(v(xsmp.xrt.tail)-v(xsmp.xrt.et)))
let ck = v(xdiv1.xmaster.ckbp)-v(xdiv1.xmaster.ckbn)
let dd = v(c2n)-v(c2p)
let hh = v(xdiv1.mp)-v(xdiv1.mn)
let vce_lo = least(vce_lo, vecmin(v(xdiv1.mn)-v(xdiv1.xmaster.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.mp)-v(xdiv1.xmaster.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.mn)-v(xdiv1.xmaster.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.mp)-v(xdiv1.xmaster.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.xmaster.sd)-v(xdiv1.xmaster.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.xmaster.sh)-v(xdiv1.xmaster.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.mn)-v(xdiv1.xmaster.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.mp)-v(xdiv1.xmaster.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.mn)-v(xdiv1.xmaster.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.mp)-v(xdiv1.xmaster.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.xmaster.sd)-v(xdiv1.xmaster.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.xmaster.sh)-v(xdiv1.xmaster.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdiv1.xmaster.tail)-v(xdiv1.xmaster.et)))
let ck = v(xdiv1.xslave.ckbp)-v(xdiv1.xslave.ckbn)
let dd = v(xdiv1.mp)-v(xdiv1.mn)
let hh = v(c2p)-v(c2n)
let vce_lo = least(vce_lo, vecmin(v(c2n)-v(xdiv1.xslave.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(c2p)-v(xdiv1.xslave.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(c2n)-v(xdiv1.xslave.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(c2p)-v(xdiv1.xslave.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.xslave.sd)-v(xdiv1.xslave.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdiv1.xslave.sh)-v(xdiv1.xslave.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(c2n)-v(xdiv1.xslave.sd)))
let vce_hi = most(vce_hi, vecmax(v(c2p)-v(xdiv1.xslave.sd)))
let vce_hi = most(vce_hi, vecmax(v(c2n)-v(xdiv1.xslave.sh)))
let vce_hi = most(vce_hi, vecmax(v(c2p)-v(xdiv1.xslave.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.xslave.sd)-v(xdiv1.xslave.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdiv1.xslave.sh)-v(xdiv1.xslave.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdiv1.xslave.tail)-v(xdiv1.xslave.et)))
let ck = v(xdiv2.xmaster.ckbp)-v(xdiv2.xmaster.ckbn)
let dd = v(c4n)-v(c4p)
let hh = v(xdiv2.mp)-v(xdiv2.mn)
let vce_lo = least(vce_lo, vecmin(v(xdiv2.mn)-v(xdiv2.xmaster.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.mp)-v(xdiv2.xmaster.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.mn)-v(xdiv2.xmaster.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.mp)-v(xdiv2.xmaster.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.xmaster.sd)-v(xdiv2.xmaster.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.xmaster.sh)-v(xdiv2.xmaster.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.mn)-v(xdiv2.xmaster.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.mp)-v(xdiv2.xmaster.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.mn)-v(xdiv2.xmaster.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.mp)-v(xdiv2.xmaster.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.xmaster.sd)-v(xdiv2.xmaster.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.xmaster.sh)-v(xdiv2.xmaster.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdiv2.xmaster.tail)-v(xdiv2.xmaster.et)))
let ck = v(xdiv2.xslave.ckbp)-v(xdiv2.xslave.ckbn)
let dd = v(xdiv2.mp)-v(xdiv2.mn)
let hh = v(c4p)-v(c4n)
let vce_lo = least(vce_lo, vecmin(v(c4n)-v(xdiv2.xslave.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(c4p)-v(xdiv2.xslave.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(c4n)-v(xdiv2.xslave.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(c4p)-v(xdiv2.xslave.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.xslave.sd)-v(xdiv2.xslave.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdiv2.xslave.sh)-v(xdiv2.xslave.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(c4n)-v(xdiv2.xslave.sd)))
let vce_hi = most(vce_hi, vecmax(v(c4p)-v(xdiv2.xslave.sd)))
let vce_hi = most(vce_hi, vecmax(v(c4n)-v(xdiv2.xslave.sh)))
let vce_hi = most(vce_hi, vecmax(v(c4p)-v(xdiv2.xslave.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.xslave.sd)-v(xdiv2.xslave.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdiv2.xslave.sh)-v(xdiv2.xslave.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdiv2.xslave.tail)-v(xdiv2.xslave.et)))
let ck = v(xdmx.xa0.ckbp)-v(xdmx.xa0.ckbn)
let dd = v(s0p)-v(s0n)
let hh = v(xdmx.a0p)-v(xdmx.a0n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.a0n)-v(xdmx.xa0.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a0p)-v(xdmx.xa0.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a0n)-v(xdmx.xa0.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a0p)-v(xdmx.xa0.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xa0.sd)-v(xdmx.xa0.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xa0.sh)-v(xdmx.xa0.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a0n)-v(xdmx.xa0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a0p)-v(xdmx.xa0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a0n)-v(xdmx.xa0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a0p)-v(xdmx.xa0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xa0.sd)-v(xdmx.xa0.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xa0.sh)-v(xdmx.xa0.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xa0.tail)-v(xdmx.xa0.et)))
let ck = v(xdmx.xb0.ckbp)-v(xdmx.xb0.ckbn)
let dd = v(s0p)-v(s0n)
let hh = v(xdmx.b0p)-v(xdmx.b0n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.b0n)-v(xdmx.xb0.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b0p)-v(xdmx.xb0.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b0n)-v(xdmx.xb0.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b0p)-v(xdmx.xb0.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xb0.sd)-v(xdmx.xb0.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xb0.sh)-v(xdmx.xb0.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b0n)-v(xdmx.xb0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b0p)-v(xdmx.xb0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b0n)-v(xdmx.xb0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b0p)-v(xdmx.xb0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xb0.sd)-v(xdmx.xb0.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xb0.sh)-v(xdmx.xb0.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xb0.tail)-v(xdmx.xb0.et)))
let ck = v(xdmx.xr0.ckbp)-v(xdmx.xr0.ckbn)
let dd = v(xdmx.b0p)-v(xdmx.b0n)
let hh = v(xdmx.r0p)-v(xdmx.r0n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.r0n)-v(xdmx.xr0.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r0p)-v(xdmx.xr0.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r0n)-v(xdmx.xr0.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r0p)-v(xdmx.xr0.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xr0.sd)-v(xdmx.xr0.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xr0.sh)-v(xdmx.xr0.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r0n)-v(xdmx.xr0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r0p)-v(xdmx.xr0.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r0n)-v(xdmx.xr0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r0p)-v(xdmx.xr0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xr0.sd)-v(xdmx.xr0.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xr0.sh)-v(xdmx.xr0.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xr0.tail)-v(xdmx.xr0.et)))
let ck = v(xdmx.xa1.ckbp)-v(xdmx.xa1.ckbn)
let dd = v(s1p)-v(s1n)
let hh = v(xdmx.a1p)-v(xdmx.a1n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.a1n)-v(xdmx.xa1.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a1p)-v(xdmx.xa1.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a1n)-v(xdmx.xa1.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.a1p)-v(xdmx.xa1.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xa1.sd)-v(xdmx.xa1.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xa1.sh)-v(xdmx.xa1.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a1n)-v(xdmx.xa1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a1p)-v(xdmx.xa1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a1n)-v(xdmx.xa1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.a1p)-v(xdmx.xa1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xa1.sd)-v(xdmx.xa1.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xa1.sh)-v(xdmx.xa1.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xa1.tail)-v(xdmx.xa1.et)))
let ck = v(xdmx.xb1.ckbp)-v(xdmx.xb1.ckbn)
let dd = v(s1p)-v(s1n)
let hh = v(xdmx.b1p)-v(xdmx.b1n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.b1n)-v(xdmx.xb1.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b1p)-v(xdmx.xb1.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b1n)-v(xdmx.xb1.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.b1p)-v(xdmx.xb1.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xb1.sd)-v(xdmx.xb1.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xb1.sh)-v(xdmx.xb1.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b1n)-v(xdmx.xb1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b1p)-v(xdmx.xb1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b1n)-v(xdmx.xb1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.b1p)-v(xdmx.xb1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xb1.sd)-v(xdmx.xb1.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xb1.sh)-v(xdmx.xb1.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xb1.tail)-v(xdmx.xb1.et)))
let ck = v(xdmx.xr1.ckbp)-v(xdmx.xr1.ckbn)
let dd = v(xdmx.b1p)-v(xdmx.b1n)
let hh = v(xdmx.r1p)-v(xdmx.r1n)
let vce_lo = least(vce_lo, vecmin(v(xdmx.r1n)-v(xdmx.xr1.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r1p)-v(xdmx.xr1.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r1n)-v(xdmx.xr1.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.r1p)-v(xdmx.xr1.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xr1.sd)-v(xdmx.xr1.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xr1.sh)-v(xdmx.xr1.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r1n)-v(xdmx.xr1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r1p)-v(xdmx.xr1.sd)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r1n)-v(xdmx.xr1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.r1p)-v(xdmx.xr1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xr1.sd)-v(xdmx.xr1.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xr1.sh)-v(xdmx.xr1.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xr1.tail)-v(xdmx.xr1.et)))
let ck = v(xdmx.xh0.ckbp)-v(xdmx.xh0.ckbn)
let dd = v(xdmx.r1p)-v(xdmx.r1n)
let hh = v(o0p)-v(o0n)
let vce_lo = least(vce_lo, vecmin(v(o0n)-v(xdmx.xh0.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o0p)-v(xdmx.xh0.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o0n)-v(xdmx.xh0.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o0p)-v(xdmx.xh0.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh0.sd)-v(xdmx.xh0.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh0.sh)-v(xdmx.xh0.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o0n)-v(xdmx.xh0.sd)))
let vce_hi = most(vce_hi, vecmax(v(o0p)-v(xdmx.xh0.sd)))
let vce_hi = most(vce_hi, vecmax(v(o0n)-v(xdmx.xh0.sh)))
let vce_hi = most(vce_hi, vecmax(v(o0p)-v(xdmx.xh0.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh0.sd)-v(xdmx.xh0.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh0.sh)-v(xdmx.xh0.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xh0.tail)-v(xdmx.xh0.et)))
let ck = v(xdmx.xh1.ckbp)-v(xdmx.xh1.ckbn)
let dd = v(xdmx.r0p)-v(xdmx.r0n)
let hh = v(o1p)-v(o1n)
let vce_lo = least(vce_lo, vecmin(v(o1n)-v(xdmx.xh1.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o1p)-v(xdmx.xh1.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o1n)-v(xdmx.xh1.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o1p)-v(xdmx.xh1.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh1.sd)-v(xdmx.xh1.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh1.sh)-v(xdmx.xh1.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o1n)-v(xdmx.xh1.sd)))
let vce_hi = most(vce_hi, vecmax(v(o1p)-v(xdmx.xh1.sd)))
let vce_hi = most(vce_hi, vecmax(v(o1n)-v(xdmx.xh1.sh)))
let vce_hi = most(vce_hi, vecmax(v(o1p)-v(xdmx.xh1.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh1.sd)-v(xdmx.xh1.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh1.sh)-v(xdmx.xh1.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xh1.tail)-v(xdmx.xh1.et)))
let ck = v(xdmx.xh2.ckbp)-v(xdmx.xh2.ckbn)
let dd = v(xdmx.a1p)-v(xdmx.a1n)
let hh = v(o2p)-v(o2n)
let vce_lo = least(vce_lo, vecmin(v(o2n)-v(xdmx.xh2.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o2p)-v(xdmx.xh2.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o2n)-v(xdmx.xh2.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o2p)-v(xdmx.xh2.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh2.sd)-v(xdmx.xh2.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh2.sh)-v(xdmx.xh2.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o2n)-v(xdmx.xh2.sd)))
let vce_hi = most(vce_hi, vecmax(v(o2p)-v(xdmx.xh2.sd)))
let vce_hi = most(vce_hi, vecmax(v(o2n)-v(xdmx.xh2.sh)))
let vce_hi = most(vce_hi, vecmax(v(o2p)-v(xdmx.xh2.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh2.sd)-v(xdmx.xh2.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh2.sh)-v(xdmx.xh2.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xh2.tail)-v(xdmx.xh2.et)))
let ck = v(xdmx.xh3.ckbp)-v(xdmx.xh3.ckbn)
let dd = v(xdmx.a0p)-v(xdmx.a0n)
let hh = v(o3p)-v(o3n)
let vce_lo = least(vce_lo, vecmin(v(o3n)-v(xdmx.xh3.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o3p)-v(xdmx.xh3.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o3n)-v(xdmx.xh3.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o3p)-v(xdmx.xh3.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh3.sd)-v(xdmx.xh3.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xh3.sh)-v(xdmx.xh3.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o3n)-v(xdmx.xh3.sd)))
let vce_hi = most(vce_hi, vecmax(v(o3p)-v(xdmx.xh3.sd)))
let vce_hi = most(vce_hi, vecmax(v(o3n)-v(xdmx.xh3.sh)))
let vce_hi = most(vce_hi, vecmax(v(o3p)-v(xdmx.xh3.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh3.sd)-v(xdmx.xh3.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xh3.sh)-v(xdmx.xh3.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xh3.tail)-v(xdmx.xh3.et)))
let ck = v(xdmx.xl4.ckbp)-v(xdmx.xl4.ckbn)
let dd = v(xdmx.r1p)-v(xdmx.r1n)
let hh = v(o4p)-v(o4n)
let vce_lo = least(vce_lo, vecmin(v(o4n)-v(xdmx.xl4.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o4p)-v(xdmx.xl4.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o4n)-v(xdmx.xl4.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o4p)-v(xdmx.xl4.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl4.sd)-v(xdmx.xl4.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl4.sh)-v(xdmx.xl4.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o4n)-v(xdmx.xl4.sd)))
let vce_hi = most(vce_hi, vecmax(v(o4p)-v(xdmx.xl4.sd)))
let vce_hi = most(vce_hi, vecmax(v(o4n)-v(xdmx.xl4.sh)))
let vce_hi = most(vce_hi, vecmax(v(o4p)-v(xdmx.xl4.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl4.sd)-v(xdmx.xl4.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl4.sh)-v(xdmx.xl4.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xl4.tail)-v(xdmx.xl4.et)))
let ck = v(xdmx.xl5.ckbp)-v(xdmx.xl5.ckbn)
let dd = v(xdmx.r0p)-v(xdmx.r0n)
let hh = v(o5p)-v(o5n)
let vce_lo = least(vce_lo, vecmin(v(o5n)-v(xdmx.xl5.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o5p)-v(xdmx.xl5.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o5n)-v(xdmx.xl5.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o5p)-v(xdmx.xl5.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl5.sd)-v(xdmx.xl5.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl5.sh)-v(xdmx.xl5.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o5n)-v(xdmx.xl5.sd)))
let vce_hi = most(vce_hi, vecmax(v(o5p)-v(xdmx.xl5.sd)))
let vce_hi = most(vce_hi, vecmax(v(o5n)-v(xdmx.xl5.sh)))
let vce_hi = most(vce_hi, vecmax(v(o5p)-v(xdmx.xl5.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl5.sd)-v(xdmx.xl5.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl5.sh)-v(xdmx.xl5.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xl5.tail)-v(xdmx.xl5.et)))
let ck = v(xdmx.xl6.ckbp)-v(xdmx.xl6.ckbn)
let dd = v(xdmx.a1p)-v(xdmx.a1n)
let hh = v(o6p)-v(o6n)
let vce_lo = least(vce_lo, vecmin(v(o6n)-v(xdmx.xl6.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o6p)-v(xdmx.xl6.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o6n)-v(xdmx.xl6.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o6p)-v(xdmx.xl6.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl6.sd)-v(xdmx.xl6.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl6.sh)-v(xdmx.xl6.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o6n)-v(xdmx.xl6.sd)))
let vce_hi = most(vce_hi, vecmax(v(o6p)-v(xdmx.xl6.sd)))
let vce_hi = most(vce_hi, vecmax(v(o6n)-v(xdmx.xl6.sh)))
let vce_hi = most(vce_hi, vecmax(v(o6p)-v(xdmx.xl6.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl6.sd)-v(xdmx.xl6.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl6.sh)-v(xdmx.xl6.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xl6.tail)-v(xdmx.xl6.et)))
let ck = v(xdmx.xl7.ckbp)-v(xdmx.xl7.ckbn)
let dd = v(xdmx.a0p)-v(xdmx.a0n)
let hh = v(o7p)-v(o7n)
let vce_lo = least(vce_lo, vecmin(v(o7n)-v(xdmx.xl7.sd)+9*gate(ck, dd)))
let vce_lo = least(vce_lo, vecmin(v(o7p)-v(xdmx.xl7.sd)+9*gate(ck, -dd)))
let vce_lo = least(vce_lo, vecmin(v(o7n)-v(xdmx.xl7.sh)+9*gate(-ck, hh)))
let vce_lo = least(vce_lo, vecmin(v(o7p)-v(xdmx.xl7.sh)+9*gate(-ck, -hh)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl7.sd)-v(xdmx.xl7.tail)+9*gate(ck, 1)))
let vce_lo = least(vce_lo, vecmin(v(xdmx.xl7.sh)-v(xdmx.xl7.tail)+9*gate(-ck, 1)))
let vce_hi = most(vce_hi, vecmax(v(o7n)-v(xdmx.xl7.sd)))
let vce_hi = most(vce_hi, vecmax(v(o7p)-v(xdmx.xl7.sd)))
let vce_hi = most(vce_hi, vecmax(v(o7n)-v(xdmx.xl7.sh)))
let vce_hi = most(vce_hi, vecmax(v(o7p)-v(xdmx.xl7.sh)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl7.sd)-v(xdmx.xl7.tail)))
let vce_hi = most(vce_hi, vecmax(v(xdmx.xl7.sh)-v(xdmx.xl7.tail)))
let tail_lo = least(tail_lo, vecmin(v(xdmx.xl7.tail)-v(xdmx.xl7.et)))
let vce_min = vce_lo
let vce_max = vce_hi
let vce_tail_min = tail_lo
let sampler_ma = smp_ma
let div2_ma = div_ma
let demux14_ma = dmx_ma
* the converters' input current is in demux14_ma and div2_ma
let cml2cmos_ma = c2c_ma
print vce_min vce_max vce_tail_min sampler_ma div2_ma demux14_ma cml2cmos_ma

* MARGINS AND BITS
linearize v(s0p) v(s0n) v(s1p) v(s1n) v(c2p) v(c2n) v(c4p) v(c4n) v(xdmx.a0p) v(xdmx.a0n)
+ v(xdmx.a1p) v(xdmx.a1n) v(xdmx.b0p) v(xdmx.b0n) v(xdmx.b1p) v(xdmx.b1n) v(xdmx.r0p)
+ v(xdmx.r0n) v(xdmx.r1p) v(xdmx.r1n) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p)
+ v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n) v(o7p) v(o7n) v(ck4)
let npts = length(time)
* crossings of ck2
let x = v(c2p)-v(c2n)
let tc2 = vector(400)*0
let sc2 = vector(400)*0
let n_tc2 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tc2[n_tc2] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sc2[n_tc2] = x[k] ge 0
    let n_tc2 = n_tc2+1
  end
  let k = k+1
end
* crossings of ck4
let x = v(c4p)-v(c4n)
let tc4 = vector(400)*0
let sc4 = vector(400)*0
let n_tc4 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tc4[n_tc4] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sc4[n_tc4] = x[k] ge 0
    let n_tc4 = n_tc4+1
  end
  let k = k+1
end
* crossings of d0
let x = v(s0p)-v(s0n)
let td0 = vector(400)*0
let sd0 = vector(400)*0
let n_td0 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let td0[n_td0] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sd0[n_td0] = x[k] ge 0
    let n_td0 = n_td0+1
  end
  let k = k+1
end
* crossings of d1
let x = v(s1p)-v(s1n)
let td1 = vector(400)*0
let sd1 = vector(400)*0
let n_td1 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let td1[n_td1] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sd1[n_td1] = x[k] ge 0
    let n_td1 = n_td1+1
  end
  let k = k+1
end
* crossings of a0
let x = v(xdmx.a0p)-v(xdmx.a0n)
let ta0 = vector(400)*0
let sa0 = vector(400)*0
let n_ta0 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let ta0[n_ta0] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sa0[n_ta0] = x[k] ge 0
    let n_ta0 = n_ta0+1
  end
  let k = k+1
end
* crossings of a1
let x = v(xdmx.a1p)-v(xdmx.a1n)
let ta1 = vector(400)*0
let sa1 = vector(400)*0
let n_ta1 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let ta1[n_ta1] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sa1[n_ta1] = x[k] ge 0
    let n_ta1 = n_ta1+1
  end
  let k = k+1
end
* crossings of r0
let x = v(xdmx.r0p)-v(xdmx.r0n)
let tr0 = vector(400)*0
let sr0 = vector(400)*0
let n_tr0 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tr0[n_tr0] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sr0[n_tr0] = x[k] ge 0
    let n_tr0 = n_tr0+1
  end
  let k = k+1
end
* crossings of r1
let x = v(xdmx.r1p)-v(xdmx.r1n)
let tr1 = vector(400)*0
let sr1 = vector(400)*0
let n_tr1 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tr1[n_tr1] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sr1[n_tr1] = x[k] ge 0
    let n_tr1 = n_tr1+1
  end
  let k = k+1
end
* crossings of b0
let x = v(xdmx.b0p)-v(xdmx.b0n)
let tb0 = vector(400)*0
let sb0 = vector(400)*0
let n_tb0 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tb0[n_tb0] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sb0[n_tb0] = x[k] ge 0
    let n_tb0 = n_tb0+1
  end
  let k = k+1
end
* crossings of b1
let x = v(xdmx.b1p)-v(xdmx.b1n)
let tb1 = vector(400)*0
let sb1 = vector(400)*0
let n_tb1 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tb1[n_tb1] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sb1[n_tb1] = x[k] ge 0
    let n_tb1 = n_tb1+1
  end
  let k = k+1
end

let s1_setup = 1
let s1_hold = 1
let s2_setup = 1
let s2_hold = 1
let rt_setup = 1
let rt_hold = 1
* c2 edges against d0
let k = 0
while k < n_tc2
  if (tc2[k] gt 2.5n)*(tc2[k] lt 16.5n)
    let j = 0
    while j < n_td0
      let dt = tc2[k]-td0[j]
      if dt ge 0
        let s1_setup = least(s1_setup, dt)
      else
        let s1_hold = least(s1_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c2 edges against d1
let k = 0
while k < n_tc2
  if (tc2[k] gt 2.5n)*(tc2[k] lt 16.5n)
    let j = 0
    while j < n_td1
      let dt = tc2[k]-td1[j]
      if dt ge 0
        let s1_setup = least(s1_setup, dt)
      else
        let s1_hold = least(s1_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c4 edges against a0
let k = 0
while k < n_tc4
  if (tc4[k] gt 2.5n)*(tc4[k] lt 16.5n)
    let j = 0
    while j < n_ta0
      let dt = tc4[k]-ta0[j]
      if dt ge 0
        let s2_setup = least(s2_setup, dt)
      else
        let s2_hold = least(s2_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c4 edges against a1
let k = 0
while k < n_tc4
  if (tc4[k] gt 2.5n)*(tc4[k] lt 16.5n)
    let j = 0
    while j < n_ta1
      let dt = tc4[k]-ta1[j]
      if dt ge 0
        let s2_setup = least(s2_setup, dt)
      else
        let s2_hold = least(s2_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c4 edges against r0
let k = 0
while k < n_tc4
  if (tc4[k] gt 2.5n)*(tc4[k] lt 16.5n)
    let j = 0
    while j < n_tr0
      let dt = tc4[k]-tr0[j]
      if dt ge 0
        let s2_setup = least(s2_setup, dt)
      else
        let s2_hold = least(s2_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c4 edges against r1
let k = 0
while k < n_tc4
  if (tc4[k] gt 2.5n)*(tc4[k] lt 16.5n)
    let j = 0
    while j < n_tr1
      let dt = tc4[k]-tr1[j]
      if dt ge 0
        let s2_setup = least(s2_setup, dt)
      else
        let s2_hold = least(s2_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c2 edges against b0
let k = 0
while k < n_tc2
  if (tc2[k] gt 2.5n)*(tc2[k] lt 16.5n)*(sc2[k] gt 0)
    let j = 0
    while j < n_tb0
      let dt = tc2[k]-tb0[j]
      if dt ge 0
        let rt_setup = least(rt_setup, dt)
      else
        let rt_hold = least(rt_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* c2 edges against b1
let k = 0
while k < n_tc2
  if (tc2[k] gt 2.5n)*(tc2[k] lt 16.5n)*(sc2[k] gt 0)
    let j = 0
    while j < n_tb1
      let dt = tc2[k]-tb1[j]
      if dt ge 0
        let rt_setup = least(rt_setup, dt)
      else
        let rt_hold = least(rt_hold, -dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end

* q0 to q3 are read 200 ps before a rise of ck4, q4 to q7 200 ps after it; q7 holds the
* bit sampled by the last rise of ck that precedes the rise of ck4 by more than 100 ps.
let dtl = time[1]-time[0]
let errors = 0
let checked = 0
let k = 0
while k < n_tc4
  let t4 = tc4[k]
  if (sc4[k] gt 0)*(t4 gt 3n)*(t4 lt 16.8n)
    let n7 = 2*floor((t4-150p)/200p)
    let i = 0
    while i < 8
      let ts = t4-200p+400p*floor(i/4)
      let idx = floor((ts-time[0])/dtl+0.5)
      let nb = n7-7+i
      let want = prbs[nb-127*floor(nb/127)]
      if i eq 0
        let got = v(o0p)[idx] gt v(o0n)[idx]
      end
      if i eq 1
        let got = v(o1p)[idx] gt v(o1n)[idx]
      end
      if i eq 2
        let got = v(o2p)[idx] gt v(o2n)[idx]
      end
      if i eq 3
        let got = v(o3p)[idx] gt v(o3n)[idx]
      end
      if i eq 4
        let got = v(o4p)[idx] gt v(o4n)[idx]
      end
      if i eq 5
        let got = v(o5p)[idx] gt v(o5n)[idx]
      end
      if i eq 6
        let got = v(o6p)[idx] gt v(o6n)[idx]
      end
      if i eq 7
        let got = v(o7p)[idx] gt v(o7n)[idx]
      end
      let errors = errors+(got ne want)
      let checked = checked+1
      let i = i+1
    end
  end
  let k = k+1
end

let margin_s1_setup_ps = 1e12*s1_setup
let margin_s1_hold_ps = 1e12*s1_hold
let margin_s2_setup_ps = 1e12*s2_setup
let margin_s2_hold_ps = 1e12*s2_hold
let margin_retime_setup_ps = 1e12*rt_setup
let margin_retime_hold_ps = 1e12*rt_hold
let bit_errors = errors
let bits_checked = checked
print margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps
print margin_retime_setup_ps margin_retime_hold_ps bit_errors bits_checked

* CK/4 CONVERTER: DUTY AND DELAY
* crossings of k4
let x = v(ck4)-0.6
let tk4 = vector(400)*0
let sk4 = vector(400)*0
let n_tk4 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tk4[n_tk4] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sk4[n_tk4] = x[k] ge 0
    let n_tk4 = n_tk4+1
  end
  let k = k+1
end
let duty_sum = 0
let duty_n = 0
let c2c_delay = 0
let k = 0
while k < n_tk4-2
  if (sk4[k] gt 0)*(tk4[k] gt 3n)*(tk4[k+2] lt 16.8n)
    let duty_sum = duty_sum+(tk4[k+1]-tk4[k])/(tk4[k+2]-tk4[k])
    let duty_n = duty_n+1
    let j = 0
    let tlast = 0
    while j < n_tc4
      if (sc4[j] gt 0)*(tc4[j] lt tk4[k])
        let tlast = tc4[j]
      end
      let j = j+1
    end
    let c2c_delay = most(c2c_delay, tk4[k]-tlast)
  end
  let k = k+1
end
let ck_duty_pct = 100*duty_sum/most(duty_n, 1)
let c2c_delay_ps = 1e12*c2c_delay
print ck_duty_pct c2c_delay_ps

* SECOND STAGE CLOCK TO OUTPUT
* From the ck4 edge that opens a latch to its output's crossing, where the output
* moves within 150 ps of the edge (a bit that waited for the opening).
let tco_min = 1
let tco_max = 0
* crossings of q0
let x = v(o0p)-v(o0n)
let tq0 = vector(400)*0
let sq0 = vector(400)*0
let n_tq0 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq0[n_tq0] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq0[n_tq0] = x[k] ge 0
    let n_tq0 = n_tq0+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 1)
    let j = 0
    while j < n_tq0
      let dt = tq0[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q1
let x = v(o1p)-v(o1n)
let tq1 = vector(400)*0
let sq1 = vector(400)*0
let n_tq1 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq1[n_tq1] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq1[n_tq1] = x[k] ge 0
    let n_tq1 = n_tq1+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 1)
    let j = 0
    while j < n_tq1
      let dt = tq1[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q2
let x = v(o2p)-v(o2n)
let tq2 = vector(400)*0
let sq2 = vector(400)*0
let n_tq2 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq2[n_tq2] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq2[n_tq2] = x[k] ge 0
    let n_tq2 = n_tq2+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 1)
    let j = 0
    while j < n_tq2
      let dt = tq2[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q3
let x = v(o3p)-v(o3n)
let tq3 = vector(400)*0
let sq3 = vector(400)*0
let n_tq3 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq3[n_tq3] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq3[n_tq3] = x[k] ge 0
    let n_tq3 = n_tq3+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 1)
    let j = 0
    while j < n_tq3
      let dt = tq3[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q4
let x = v(o4p)-v(o4n)
let tq4 = vector(400)*0
let sq4 = vector(400)*0
let n_tq4 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq4[n_tq4] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq4[n_tq4] = x[k] ge 0
    let n_tq4 = n_tq4+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 0)
    let j = 0
    while j < n_tq4
      let dt = tq4[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q5
let x = v(o5p)-v(o5n)
let tq5 = vector(400)*0
let sq5 = vector(400)*0
let n_tq5 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq5[n_tq5] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq5[n_tq5] = x[k] ge 0
    let n_tq5 = n_tq5+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 0)
    let j = 0
    while j < n_tq5
      let dt = tq5[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q6
let x = v(o6p)-v(o6n)
let tq6 = vector(400)*0
let sq6 = vector(400)*0
let n_tq6 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq6[n_tq6] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq6[n_tq6] = x[k] ge 0
    let n_tq6 = n_tq6+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 0)
    let j = 0
    while j < n_tq6
      let dt = tq6[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
* crossings of q7
let x = v(o7p)-v(o7n)
let tq7 = vector(400)*0
let sq7 = vector(400)*0
let n_tq7 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tq7[n_tq7] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sq7[n_tq7] = x[k] ge 0
    let n_tq7 = n_tq7+1
  end
  let k = k+1
end
let k = 0
while k < n_tc4
  if (tc4[k] gt 3n)*(tc4[k] lt 16.5n)*(sc4[k] eq 0)
    let j = 0
    while j < n_tq7
      let dt = tq7[j]-tc4[k]
      if (dt gt 0)*(dt lt 150p)
        let tco_min = least(tco_min, dt)
        let tco_max = most(tco_max, dt)
      end
      let j = j+1
    end
  end
  let k = k+1
end
let tco_min_ps = 1e12*tco_min
let tco_max_ps = 1e12*tco_max
print tco_min_ps tco_max_ps

* DIVIDERS AT THE TOP BAND
* Every crossing of ck2 must follow one ck period after the last, and of ck4 two.
set divides = 1
foreach per 149.25p 119.05p
  alterparam ckper = $per
  reset
  tran 2p 3n 1.2n 5p
  linearize v(c2p) v(c2n) v(c4p) v(c4n)
  let npts = length(time)
* crossings of ck2
let x = v(c2p)-v(c2n)
let tc2 = vector(400)*0
let sc2 = vector(400)*0
let n_tc2 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tc2[n_tc2] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sc2[n_tc2] = x[k] ge 0
    let n_tc2 = n_tc2+1
  end
  let k = k+1
end
* crossings of ck4
let x = v(c4p)-v(c4n)
let tc4 = vector(400)*0
let sc4 = vector(400)*0
let n_tc4 = 0
let k = 1
while k < npts
  if (x[k-1] lt 0) ne (x[k] lt 0)
    let tc4[n_tc4] = time[k-1]-x[k-1]*(time[k]-time[k-1])/(x[k]-x[k-1])
    let sc4[n_tc4] = x[k] ge 0
    let n_tc4 = n_tc4+1
  end
  let k = k+1
end
* a run that fails leaves the first product unset, so div_ok stays 0
  let div_ok = 0
  let div_ok = $divides*(n_tc4 ge 3)*(vecmax(v(c4p)-v(c4n)) gt 0.1)
  let k = 1
  while k < n_tc2
    let dt = (tc2[k]-tc2[k-1])/$per
    let div_ok = div_ok*(dt gt 0.8)*(dt lt 1.2)
    let k = k+1
  end
  let k = 1
  while k < n_tc4
    let dt = (tc4[k]-tc4[k-1])/$per
    let div_ok = div_ok*(dt gt 1.6)*(dt lt 2.4)
    let k = k+1
  end
  set divides = "$&div_ok"
end
let div_fmax_ok = $divides
print div_fmax_ok

.endc
.end
