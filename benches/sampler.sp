sampler bench: headroom on PRBS7, aperture of both edges, sensitivity
.include ../circuits/sampler.sp

.param mode=0
.param tdat=1050p
.param amp=0.3
.param ckper=200p
.param ckrise=25p

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccsmp vccsmp 0 {vcc}

* BIAS
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_ptat pt pg pd vcc 0 ptat
xbias_ctle ib_ctle pg iref pd vcc 0 bias_line
xbias_mixi ib_mixi pt iref pd vcc 0 bias_line
xbias_mixq ib_mixq pt iref pd vcc 0 bias_line
xbias_bbi ib_bbi pt iref pd vcc 0 bias_line
xbias_bbq ib_bbq pt iref pd vcc 0 bias_line
xbias_vref ib_vref pt iref pd vcc 0 bias_line
xbias_vco ib_vco pg iref pd vcc 0 bias_line
xbias_dac ib_dac pg iref pd vcc 0 bias_line
xbias_clkbuf ib_clkbuf pg iref pd vcc 0 bias_line
xbias_pii ib_pii pg iref pd vcc 0 bias_line
xbias_piq ib_piq pg iref pd vcc 0 bias_line
xbias_pick ib_pick pg iref pd vcc 0 bias_line
xbias_smp ib_smp pg iref pd vcc 0 bias_line
xbias_div ib_div pg iref pd vcc 0 bias_line
xbias_dmx ib_dmx pg iref pd vcc 0 bias_line
xbias_c2c ib_c2c pg iref pd vcc 0 bias_line

* DATA
* mode 0: PRBS7 at 10 Gb/s from t = 0, 100 ps a bit
* mode 1: one rising edge crossing at tdat
* mode 2: full-swing ones with a zero of differential amplitude amp in the bit at 1.0 ns
vdph dph 0 {vcc}
vdnh dnh 0 {vcc}
vdp dps dph pwl(
+ 0p 0 687.5p 0 712.5p -0.3 1287.5p -0.3 1312.5p 0 1387.5p 0 1412.5p -0.3 1887.5p -0.3
+ 1912.5p 0 2087.5p 0 2112.5p -0.3 2487.5p -0.3 2512.5p 0 2587.5p 0 2612.5p -0.3 2687.5p -0.3
+ 2712.5p 0 2787.5p 0 2812.5p -0.3 3087.5p -0.3 3112.5p 0 3487.5p 0 3512.5p -0.3 3687.5p -0.3
+ 3712.5p 0 3787.5p 0 3812.5p -0.3 )
vdn dns dnh pwl(
+ 0p -0.3 687.5p -0.3 712.5p 0 1287.5p 0 1312.5p -0.3 1387.5p -0.3 1412.5p 0 1887.5p 0
+ 1912.5p -0.3 2087.5p -0.3 2112.5p 0 2487.5p 0 2512.5p -0.3 2587.5p -0.3 2612.5p 0 2687.5p 0
+ 2712.5p -0.3 2787.5p -0.3 2812.5p 0 3087.5p 0 3112.5p -0.3 3487.5p -0.3 3512.5p 0 3687.5p 0
+ 3712.5p -0.3 3787.5p -0.3 3812.5p 0 )
vep dpe dph pwl(0 -0.3 {tdat-12.5p} -0.3 {tdat+12.5p} 0)
ven dne dnh pwl(0 0 {tdat-12.5p} 0 {tdat+12.5p} -0.3)
vsp dpa dph pwl(0 0 987.5p 0 1012.5p {-0.15-amp/2} 1087.5p {-0.15-amp/2} 1112.5p 0)
vsn dna dnh pwl(0 -0.3 987.5p -0.3 1012.5p {-0.15+amp/2} 1087.5p {-0.15+amp/2} 1112.5p -0.3)
rdp dps dp {mode == 0 ? 50 : 1e9}
rdn dns dn {mode == 0 ? 50 : 1e9}
rep dpe dp {mode == 1 ? 50 : 1e9}
ren dne dn {mode == 1 ? 50 : 1e9}
rsp dpa dp {mode == 2 ? 50 : 1e9}
rsn dna dn {mode == 2 ? 50 : 1e9}

* CLOCK
* 5 GHz, rising crossings at 50 ps + k 200 ps (centre of every even bit in mode 0)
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

* LOADS
* The first demux14 stage: two dlatch data inputs on each output, clocks held.
vck2p ck2p 0 {vcc}
vck2n ck2n 0 {vcc-0.3}
xa0 s0p s0n ck2n ck2p a0p a0n ib_dmx vcc 0 dlatch
xb0 s0p s0n ck2p ck2n b0p b0n ib_dmx vcc 0 dlatch
xa1 s1p s1n ck2n ck2p a1p a1n ib_dmx vcc 0 dlatch
xb1 s1p s1n ck2p ck2n b1p b1n ib_dmx vcc 0 dlatch
cwa0p a0p 0 10f
cwa0n a0n 0 10f
cwb0p b0p 0 10f
cwb0n b0n 0 10f
cwa1p a1p 0 10f
cwa1n a1n 0 10f
cwb1p b1p 0 10f
cwb1n b1n 0 10f

.control
set num_threads=1
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
define gate(a, b) (1-(a gt 0.05)*(b gt 0.05))

* HEADROOM ON PRBS7
tran 1p 4n 1n
let sampler_ma = -1000*mean(i(vccsmp))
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
let vce_min = vce_lo
let vce_max = vce_hi
let vce_tail_min = tail_lo
print vce_min vce_max vce_tail_min sampler_ma

* APERTURE
* The data edge is moved against the ck crossing at 1050 ps (rise) or 1150 ps (fall)
* until the decision flips; q0 is read 100 ps after the rise, q1 100 ps after the
* next rise, where the retime latch has passed the fall sample.
alterparam mode = 1
foreach edge 1050 1150
  let bound = ($edge - 40)*1e-12
  set lo = "$&bound"
  let bound = ($edge + 40)*1e-12
  set hi = "$&bound"
  repeat 8
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam tdat = $mid
    reset
    tran 1p 1.5n 0.9n
    if $edge eq 1050
      meas tran vp find v(s0p) at=1150p
      meas tran vn find v(s0n) at=1150p
      let dec = vp-vn
    else
      meas tran vp find v(s1p) at=1350p
      meas tran vn find v(s1n) at=1350p
      let dec = vp-vn
    end
    if dec gt 0
      set lo = $mid
    else
      set hi = $mid
    end
  end
  let tstart = ($edge - 50)*1e-12
  meas tran tdata when v(dp)=v(dn) cross=1
  meas tran tclock when v(ckp)=v(ckn) td=$&tstart cross=1
  let aperture = 1e12*(tdata-tclock)
  if $edge eq 1050
    let aperture_rise_ps = aperture
    print aperture_rise_ps
  else
    let aperture_fall_ps = aperture
    print aperture_fall_ps
  end
end

* SENSITIVITY
* Bit 10 (centre at 1050 ps, a rise) is a zero of amplitude amp between full-swing
* ones; the least amplitude read as a zero.
alterparam mode = 2
set lo = 0
set hi = 0.1
repeat 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam amp = $mid
  reset
  tran 1p 1.4n 0.9n
  meas tran vp find v(s0p) at=1150p
  meas tran vn find v(s0n) at=1150p
  let dec = vp-vn
  if dec lt 0
    set hi = $mid
  else
    set lo = $mid
  end
end
let sens_mv = 1000*$hi
print sens_mv
.endc
.end
