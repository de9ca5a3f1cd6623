ALFIQ vco bench: every band at both DAC ends, I/Q error at mid band

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvco vcc vccvco 0 ; ammeter of the vco
vdac vcc vccdac 0 ; ammeter of the idac
iiref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_vco ib_vco pg iref pd vcc 0 bias_line
xbias_dac ib_dac pg iref pd vcc 0 bias_line
xbias_clkbuf ib_clkbuf pg iref pd vcc 0 bias_line

* BAND BITS, 0 OR VCC
.param band=8 dac=2048
vs0 src_s0 0 {vcc*(floor(band/1)%2)}
vs1 src_s1 0 {vcc*(floor(band/2)%2)}
vs2 src_s2 0 {vcc*(floor(band/4)%2)}
vs3 src_s3 0 {vcc*(floor(band/8)%2)}
rs0 src_s0 s0h 1k
rs1 src_s1 s1h 1k
rs2 src_s2 s2h 1k
rs3 src_s3 s3h 1k

* DAC BITS, 0 OR VDD
vd0 src_d0 0 {vdd*(floor(dac/1)%2)}
vd1 src_d1 0 {vdd*(floor(dac/2)%2)}
vd2 src_d2 0 {vdd*(floor(dac/4)%2)}
vd3 src_d3 0 {vdd*(floor(dac/8)%2)}
vd4 src_d4 0 {vdd*(floor(dac/16)%2)}
vd5 src_d5 0 {vdd*(floor(dac/32)%2)}
vd6 src_d6 0 {vdd*(floor(dac/64)%2)}
vd7 src_d7 0 {vdd*(floor(dac/128)%2)}
vd8 src_d8 0 {vdd*(floor(dac/256)%2)}
vd9 src_d9 0 {vdd*(floor(dac/512)%2)}
vd10 src_d10 0 {vdd*(floor(dac/1024)%2)}
vd11 src_d11 0 {vdd*(floor(dac/2048)%2)}
rd0 src_d0 d0 1k
rd1 src_d1 d1 1k
rd2 src_d2 d2 1k
rd3 src_d3 d3 1k
rd4 src_d4 d4 1k
rd5 src_d5 d5 1k
rd6 src_d6 d6 1k
rd7 src_d7 d7 1k
rd8 src_d8 d8 1k
rd9 src_d9 d9 1k
rd10 src_d10 d10 1k
rd11 src_d11 d11 1k

* DEVICE UNDER TEST
xidac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 itune ib_dac vccdac vdd 0 idac
xvco ip in qp qn s0h s1h s2h s3h itune ib_vco vccvco 0 vco

* LOAD: THE CLOCK BUFFER
xclkbuf ip in qp qn oip oin oqp oqn ib_clkbuf vcc 0 clkbuf

* START STATES
* start=0: the operating point, kicked by a 50 ps pulse into I. start=1: I and Q
* both held high for 1 ns, the state a latch-dominated ring would keep, then let go.
* Currents that are zero at time 0 stand in for .ic: a forced .ic on the outputs
* leaves the operating point to gmin stepping, which costs about 20 s a run.
.param start=0
ikick ip in pulse(0 {0.3m*(1-start)} 10p 20p 20p 50p 1)
iholdi in 0 pulse(0 {0.8m*start} 10p 20p 20p 1n 1)
iholdq qn 0 pulse(0 {0.8m*start} 10p 20p 20p 1n 1)

.control
set num_threads=1
let tset = 0.8e-9
let vce_lo = 10
let vce_hi = 0
let tail_lo = 10
let tail_hi = 0
let vco_ma = 0
let idac_ma = 0
let swing_i_mv = 0
let swing_q_mv = 0
let cm_i_v = 0
let startup_ns = 0
let iq_worst = 0
let f_start = vector(2)
let f_lo = vector(16)
let f_hi = vector(16)
let bnd = 0

* BANDS AT BOTH DAC ENDS
while bnd < 16
  let side = 0
  while side < 2
    let code = side*4095
    alterparam band = $&bnd
    alterparam dac = $&code
    reset
    let tstop = tset + 8/(2.9e9*1.033^bnd)
    tran 4p $&tstop
    meas tran t1 when v(ip)=v(in) rise=1 td=$&tset
    meas tran t2 when v(ip)=v(in) rise=7 td=$&tset
    if side = 0
      let const.f_lo[bnd] = 6/(t2-t1)
    else
      let const.f_hi[bnd] = 6/(t2-t1)
    end
    let early = 10*(time lt tset)
    let ci = (v(ip)+v(in)-abs(v(ip)-v(in)))/2 - (v(xvco.ei1)+v(xvco.ei2)+abs(v(xvco.ei1)-v(xvco.ei2)))/2
    let cq = (v(qp)+v(qn)-abs(v(qp)-v(qn)))/2 - (v(xvco.eq1)+v(xvco.eq2)+abs(v(xvco.eq1)-v(xvco.eq2)))/2
    let hi_i = (v(ip)+v(in)+abs(v(ip)-v(in)))/2 - (v(xvco.ei1)+v(xvco.ei2)-abs(v(xvco.ei1)-v(xvco.ei2)))/2
    let hi_q = (v(qp)+v(qn)+abs(v(qp)-v(qn)))/2 - (v(xvco.eq1)+v(xvco.eq2)-abs(v(xvco.eq1)-v(xvco.eq2)))/2
    let lo = vecmin(ci + early)
    let const.vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
    let lo = vecmin(cq + early)
    let const.vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
    let hi = vecmax(hi_i - early)
    let const.vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
    let hi = vecmax(hi_q - early)
    let const.vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
    let ti = vecmin(v(xvco.ei1)-v(xvco.ti1) + early)
    let const.tail_lo = (tail_lo + ti - abs(tail_lo - ti))/2
    let ti = vecmin(v(xvco.ei2)-v(xvco.ti2) + early)
    let const.tail_lo = (tail_lo + ti - abs(tail_lo - ti))/2
    let ti = vecmin(v(xvco.eq1)-v(xvco.tq1) + early)
    let const.tail_lo = (tail_lo + ti - abs(tail_lo - ti))/2
    let ti = vecmin(v(xvco.eq2)-v(xvco.tq2) + early)
    let const.tail_lo = (tail_lo + ti - abs(tail_lo - ti))/2
    let ti = vecmax(v(xvco.ei1)-v(xvco.ti1) - early)
    let const.tail_hi = (tail_hi + ti + abs(tail_hi - ti))/2
    let ti = vecmax(v(xvco.ei2)-v(xvco.ti2) - early)
    let const.tail_hi = (tail_hi + ti + abs(tail_hi - ti))/2
    let ti = vecmax(v(xvco.eq1)-v(xvco.tq1) - early)
    let const.tail_hi = (tail_hi + ti + abs(tail_hi - ti))/2
    let ti = vecmax(v(xvco.eq2)-v(xvco.tq2) - early)
    let const.tail_hi = (tail_hi + ti + abs(tail_hi - ti))/2
    destroy
    let const.side = side + 1
  end
  let const.bnd = bnd + 1
end

* MID BAND, MID CODE, FROM BOTH START STATES
alterparam band = 8
alterparam dac = 2048
let s = 0
while s < 2
  alterparam start = $&s
  reset
  tran 3p 5n
  let tset = 1e-9 + 1e-9*s
  meas tran i1 when v(ip)=v(in) rise=2 td=$&tset
  meas tran i2 when v(ip)=v(in) rise=10 td=$&tset
  meas tran q1 when v(qp)=v(qn) rise=1 td=$&i1
  meas tran q2 when v(qp)=v(qn) rise=9 td=$&i1
  meas tran j1 when v(ip)=v(in) fall=1 td=$&i1
  meas tran j2 when v(ip)=v(in) fall=9 td=$&i1
  meas tran r1 when v(qp)=v(qn) fall=1 td=$&j1
  meas tran r2 when v(qp)=v(qn) fall=9 td=$&j1
  let period = (i2-i1)/8
  let const.f_start[s] = 1/period
  let er = abs(360*((q1+q2)/2-(i1+i2)/2)/period - 90)
  let const.iq_worst = (iq_worst + er + abs(iq_worst - er))/2
  let er = abs(360*((r1+r2)/2-(j1+j2)/2)/period - 90)
  let const.iq_worst = (iq_worst + er + abs(iq_worst - er))/2
  if s = 0
    meas tran ivco avg i(vvco) from=$&tset
    meas tran idac avg i(vdac) from=$&tset
    meas tran vhi max v(ip) from=$&tset
    meas tran vlo min v(ip) from=$&tset
    meas tran vqhi max v(qp) from=$&tset
    meas tran vqlo min v(qp) from=$&tset
    let const.vco_ma = ivco*1e3
    let const.idac_ma = idac*1e3
    let const.swing_i_mv = (vhi-vlo)*1e3
    let const.swing_q_mv = (vqhi-vqlo)*1e3
    let const.cm_i_v = (vhi+vlo)/2
    let dv = v(ip) - v(in)
    meas tran vpk max dv from=$&tset
    let v90 = 0.9*vpk
    meas tran tup when dv=$&v90 rise=1
    let const.startup_ns = tup*1e9
  end
  let const.s = s + 1
end
setplot const

* FIGURES
let overlap = 1e12
let b = 0
while b < 15
  let ov = f_hi[b] - f_lo[b+1]
  let overlap = (overlap + ov - abs(overlap - ov))/2
  let b = b + 1
end
let f_low_ghz = f_lo[0]/1e9
let f_high_ghz = f_hi[15]/1e9
let overlap_mhz = overlap/1e6
let f_mid_ghz = f_start[0]/1e9
let f_mid_start1_ghz = f_start[1]/1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_mhz = $&overlap_mhz"
echo "iq_err_deg = $&iq_worst"
echo "vce_min = $&vce_lo"
echo "vce_max = $&vce_hi"
echo "vce_tail_min = $&tail_lo"
echo "vce_tail_max = $&tail_hi"
echo "vco_ma = $&vco_ma"
echo "idac_ma = $&idac_ma"
echo "swing_i_mv = $&swing_i_mv"
echo "swing_q_mv = $&swing_q_mv"
echo "cm_i_v = $&cm_i_v"
echo "startup_ns = $&startup_ns"
echo "f_mid_ghz = $&f_mid_ghz"
echo "f_mid_start1_ghz = $&f_mid_start1_ghz"
let b = 0
foreach nm 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let lo = f_lo[b]/1e9
  let hi = f_hi[b]/1e9
  let range = 100*(f_hi[b]-f_lo[b])/f_lo[b]
  echo f_b{$nm}_lo_ghz = $&lo
  echo f_b{$nm}_hi_ghz = $&hi
  echo range_b{$nm}_pct = $&range
  let b = b + 1
end
.endc
.end
