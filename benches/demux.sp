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

* With Sparse the operating point failed at tt (gmin and source stepping, then the
* transient operating point); KLU finds it there but not at ff_cold. KLU with gmin steps
* of a factor of 2 finds it at every corner, and takes a seventh less CPU.
.options gminfactor=2 klu

.control
set num_threads=1
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
define gate(a, b) (1-(a gt 0.05)*(b gt 0.05))

* HEADROOM LISTS
* Every latch with the nets of its data input and of its output (section HEADROOM)
set lat = ( xsmp.xmr xsmp.xsr xsmp.xmf xsmp.xsf xsmp.xrt xdiv1.xmaster xdiv1.xslave
+ xdiv2.xmaster xdiv2.xslave xdmx.xa0 xdmx.xb0 xdmx.xr0 xdmx.xa1 xdmx.xb1 xdmx.xr1
+ xdmx.xh0 xdmx.xh1 xdmx.xh2 xdmx.xh3 xdmx.xl4 xdmx.xl5 xdmx.xl6 xdmx.xl7 )
set inp = ( dp xsmp.mrp dp xsmp.mfp xsmp.sfp c2n xdiv1.mp c4n xdiv2.mp s0p s0p xdmx.b0p
+ s1p s1p xdmx.b1p xdmx.r1p xdmx.r0p xdmx.a1p xdmx.a0p xdmx.r1p xdmx.r0p xdmx.a1p xdmx.a0p )
set inn = ( dn xsmp.mrn dn xsmp.mfn xsmp.sfn c2p xdiv1.mn c4p xdiv2.mn s0n s0n xdmx.b0n
+ s1n s1n xdmx.b1n xdmx.r1n xdmx.r0n xdmx.a1n xdmx.a0n xdmx.r1n xdmx.r0n xdmx.a1n xdmx.a0n )
set outp = ( xsmp.mrp s0p xsmp.mfp xsmp.sfp s1p xdiv1.mp c2p xdiv2.mp c4p xdmx.a0p xdmx.b0p
+ xdmx.r0p xdmx.a1p xdmx.b1p xdmx.r1p o0p o1p o2p o3p o4p o5p o6p o7p )
set outn = ( xsmp.mrn s0n xsmp.mfn xsmp.sfn s1n xdiv1.mn c2n xdiv2.mn c4n xdmx.a0n xdmx.b0n
+ xdmx.r0n xdmx.a1n xdmx.b1n xdmx.r1n o0n o1n o2n o3n o4n o5n o6n o7n )
* SAVED VECTORS
* Only what the figures read
foreach inst $lat
  save {$inst}.ckbp {$inst}.ckbn {$inst}.sd {$inst}.sh {$inst}.tail {$inst}.et
end
save $inp $inn $outp $outn ck4 i(vccsmp) i(vccdiv1) i(vccdiv2) i(vccdmx) i(vccc2c) i(vddc2c)

* TEN GB/S RUN
* 5 ps largest step, crossings found on a 2 ps grid
tran 2p 17.2n 1.5n 5p
let smp_ma = -1000*mean(i(vccsmp))
let div_ma = -500*(mean(i(vccdiv1))+mean(i(vccdiv2)))
let dmx_ma = -1000*mean(i(vccdmx))
let c2c_ma = -1000*(mean(i(vccc2c))+mean(i(vddc2c)))/9

* HEADROOM
* Each latch of the lists above against its input and output. A pair conducts
* when its clock side and its input are both more than 50 mV on; only then does its
* VCE count towards the least.
let vce_lo = 9
let vce_hi = 0
let tail_lo = 9
let n = 1
foreach inst $lat
  set k = "$&n"
  let ck = v({$inst}.ckbp)-v({$inst}.ckbn)
  let dd = v($inp[$k])-v($inn[$k])
  let hh = v($outp[$k])-v($outn[$k])
  let qp = v($outp[$k])
  let qn = v($outn[$k])
  let sd = v({$inst}.sd)
  let sh = v({$inst}.sh)
  let tl = v({$inst}.tail)
  let vce_lo = least(vce_lo, vecmin(qn-sd+9*gate(ck, dd)))
  let vce_lo = least(vce_lo, vecmin(qp-sd+9*gate(ck, -dd)))
  let vce_lo = least(vce_lo, vecmin(qn-sh+9*gate(-ck, hh)))
  let vce_lo = least(vce_lo, vecmin(qp-sh+9*gate(-ck, -hh)))
  let vce_lo = least(vce_lo, vecmin(sd-tl+9*gate(ck, 1)))
  let vce_lo = least(vce_lo, vecmin(sh-tl+9*gate(-ck, 1)))
  let vce_hi = most(vce_hi, vecmax(qn-sd))
  let vce_hi = most(vce_hi, vecmax(qp-sd))
  let vce_hi = most(vce_hi, vecmax(qn-sh))
  let vce_hi = most(vce_hi, vecmax(qp-sh))
  let vce_hi = most(vce_hi, vecmax(sd-tl))
  let vce_hi = most(vce_hi, vecmax(sh-tl))
  let tail_lo = least(tail_lo, vecmin(tl-v({$inst}.et)))
  let n = n+1
end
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
* A crossing lies between grid points k and k+1 where x changes sign, at the straight
* line's zero. cx holds those instants, and 10 s where x does not cross.
let n1 = length(time)-1
let t1 = time[0,n1-1]
let t2 = time[1,n1]
let ix = vector(n1)+1

* Crossings of ck2, ck4 and the CK/4 converter's output as lists: times tc_*, 1 for a
* rise in sc_*, count n_*
set clk = ( c2 c4 k4 )
set clkp = ( c2p c4p ck4 )
set clkn = ( c2n c4n ck4 )
let n = 1
foreach c $clk
  set k = "$&n"
  let x = v($clkp[$k])-v($clkn[$k])
  if n eq 3
    let x = v(ck4)-0.6
  end
  let x1 = x[0,n1-1]
  let x2 = x[1,n1]
  let cr = (x1 lt 0) ne (x2 lt 0)
  let cx = t1-x1*(t2-t1)/(x2-x1+1-cr)
  let cum = floor(avg(cr)*ix+0.5)
  let tc = vector(400)*0
  let sc = vector(400)*0
  let m = 0
  while m lt cum[n1-1]
    let sel = cr*(cum eq m+1)
    let tc[m] = vecmax(cx*sel-10*(1-sel))
    let sc[m] = vecmax(sel*(x2 ge 0))
    let m = m+1
  end
  let tc_{$c} = tc
  let sc_{$c} = sc
  let n_{$c} = m
  let n = n+1
end

* Stage 1: every ck2 edge against d0 and d1; stage 2: every ck4 edge against a0, a1, r0
* and r1; retime: every ck2 rise against b0 and b1. Setup from the data crossings at or
* before an edge, hold from those after it.
set dat = ( d0 d1 a0 a1 r0 r1 b0 b1 )
set datp = ( s0p s1p xdmx.a0p xdmx.a1p xdmx.r0p xdmx.r1p xdmx.b0p xdmx.b1p )
set datn = ( s0n s1n xdmx.a0n xdmx.a1n xdmx.r0n xdmx.r1n xdmx.b0n xdmx.b1n )
set stage = ( 1 1 2 2 2 2 3 3 )
let setup = vector(3)*0+1
let hold = vector(3)*0+1
let n = 1
foreach d $dat
  set k = "$&n"
  let g = $stage[$k]
  let x = v($datp[$k])-v($datn[$k])
  let x1 = x[0,n1-1]
  let x2 = x[1,n1]
  let cr = (x1 lt 0) ne (x2 lt 0)
  let cx = cr*(t1-x1*(t2-t1)/(x2-x1+1-cr))+10*(1-cr)
  let tc = (g ne 2)*tc_c2+(g eq 2)*tc_c4
  let sc = (g ne 2)*sc_c2+(g eq 2)*sc_c4
  let nedge = (g ne 2)*n_c2+(g eq 2)*n_c4
  let m = 0
  while m lt nedge
    if (tc[m] gt 2.5n)*(tc[m] lt 16.5n)*((g ne 3)+(sc[m] gt 0) gt 0)
      let dt = tc[m]-cx
      let setup[g-1] = least(setup[g-1], vecmin(dt+100*(dt lt 0)))
      let hold[g-1] = least(hold[g-1], vecmin(-dt+100*(dt ge 0)))
    end
    let m = m+1
  end
  let n = n+1
end

* q0 to q3 are read 200 ps before a rise of ck4, q4 to q7 200 ps after it; q7 holds the
* bit sampled by the last rise of ck that precedes the rise of ck4 by more than 100 ps.
let dtl = time[1]-time[0]
let errors = 0
let checked = 0
let k = 0
while k < n_c4
  let t4 = tc_c4[k]
  if (sc_c4[k] gt 0)*(t4 gt 3n)*(t4 lt 16.8n)
    let n7 = 2*floor((t4-150p)/200p)
    let i = 0
    while i < 8
      set q = "$&i"
      let ts = t4-200p+400p*floor(i/4)
      let idx = floor((ts-time[0])/dtl+0.5)
      let nb = n7-7+i
      let want = prbs[nb-127*floor(nb/127)]
      let got = v(o{$q}p)[idx] gt v(o{$q}n)[idx]
      let errors = errors+(got ne want)
      let checked = checked+1
      let i = i+1
    end
  end
  let k = k+1
end

let margin_s1_setup_ps = 1e12*setup[0]
let margin_s1_hold_ps = 1e12*hold[0]
let margin_s2_setup_ps = 1e12*setup[1]
let margin_s2_hold_ps = 1e12*hold[1]
let margin_retime_setup_ps = 1e12*setup[2]
let margin_retime_hold_ps = 1e12*hold[2]
let bit_errors = errors
let bits_checked = checked
print margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps
print margin_retime_setup_ps margin_retime_hold_ps bit_errors bits_checked

* CK/4 CONVERTER: DUTY AND DELAY
* each rise of k4 against the last ck4 rise before it
let rise4 = tc_c4*(sc_c4 gt 0)
let duty_sum = 0
let duty_n = 0
let c2c_delay = 0
let k = 0
while k < n_k4-2
  if (sc_k4[k] gt 0)*(tc_k4[k] gt 3n)*(tc_k4[k+2] lt 16.8n)
    let duty_sum = duty_sum+(tc_k4[k+1]-tc_k4[k])/(tc_k4[k+2]-tc_k4[k])
    let duty_n = duty_n+1
    let tlast = vecmax(rise4*(rise4 lt tc_k4[k]))
    let c2c_delay = most(c2c_delay, tc_k4[k]-tlast)
  end
  let k = k+1
end
let ck_duty_pct = 100*duty_sum/most(duty_n, 1)
let c2c_delay_ps = 1e12*c2c_delay
print ck_duty_pct c2c_delay_ps

* SECOND STAGE CLOCK TO OUTPUT
* From the ck4 edge that opens a latch to its output's crossing, where the output
* moves within 150 ps of the edge (a bit that waited for the opening): q0 to q3 open
* on a rise of ck4, q4 to q7 on a fall.
let tco_min = 1
let tco_max = 0
let i = 0
while i < 8
  set q = "$&i"
  let x = v(o{$q}p)-v(o{$q}n)
  let x1 = x[0,n1-1]
  let x2 = x[1,n1]
  let cr = (x1 lt 0) ne (x2 lt 0)
  let cx = cr*(t1-x1*(t2-t1)/(x2-x1+1-cr))+10*(1-cr)
  let k = 0
  while k < n_c4
    if (tc_c4[k] gt 3n)*(tc_c4[k] lt 16.5n)*(sc_c4[k] eq (i lt 4))
      let dt = cx-tc_c4[k]
      let w = (dt gt 0)*(dt lt 150p)
      let tco_min = least(tco_min, vecmin(dt*w+(1-w)))
      let tco_max = most(tco_max, vecmax(dt*w))
    end
    let k = k+1
  end
  let i = i+1
end
let tco_min_ps = 1e12*tco_min
let tco_max_ps = 1e12*tco_max
print tco_min_ps tco_max_ps
.endc
.end
