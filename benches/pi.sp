pi bench: VCO quadrature through clkbuf into the LO I, LO Q and CK interpolators
.include ../circuits/sampler.sp
.include ../circuits/div2.sp

.param k0=0 k1=0 k2=0 k3=0

* SUPPLIES AND BIAS
vvcc vcc gnd dc {vcc}
vvdd vdd gnd dc {vdd}
vpd pd gnd dc 0
iiref vcc iref dc 50u
xbias iref pd pg vtt vcc vdd gnd bias
xbias_ptat pt pg pd vcc gnd ptat
xbias_mixi ib_mixi pt iref pd vcc gnd bias_line
xbias_mixq ib_mixq pt iref pd vcc gnd bias_line
xbias_clkbuf ib_clkbuf pg iref pd vcc gnd bias_line
xbias_pii ib_pii pg iref pd vcc gnd bias_line
xbias_piq ib_piq pg iref pd vcc gnd bias_line
xbias_pick ib_pick pg iref pd vcc gnd bias_line
xbias_smp ib_smp pg iref pd vcc gnd bias_line
xbias_div ib_div pg iref pd vcc gnd bias_line
vmclkbuf vcc vcc_clkbuf dc 0
vmpii vcc vcc_pii dc 0
vmpiq vcc vcc_piq dc 0
vmpick vcc vcc_pick dc 0

* QUADRATURE SOURCE
* 5 GHz, upper level (0.3 V single-ended around vcc - 0.2 V), 25 ps edges, 50 ohm a side;
* Q lags I by a quarter period. Every source starts at its mid level, so the operating point
* leaves no charge on the AC couplings of the CK loads: from one level, their discharge
* offset CK over the measuring window (44 % duty at code 0, 56 % at code 15).
vsip sip gnd pwl(0 {vcc-0.2} 12.5p {vcc-0.2} 25p {vcc-0.05} 100p {vcc-0.05} 125p {vcc-0.35} 200p {vcc-0.35} 212.5p {vcc-0.2} r=12.5p)
vsin sin gnd pwl(0 {vcc-0.2} 12.5p {vcc-0.2} 25p {vcc-0.35} 100p {vcc-0.35} 125p {vcc-0.05} 200p {vcc-0.05} 212.5p {vcc-0.2} r=12.5p)
vsqp sqp gnd pwl(0 {vcc-0.2} 62.5p {vcc-0.2} 75p {vcc-0.05} 150p {vcc-0.05} 175p {vcc-0.35} 250p {vcc-0.35} 262.5p {vcc-0.2} r=62.5p)
vsqn sqn gnd pwl(0 {vcc-0.2} 62.5p {vcc-0.2} 75p {vcc-0.35} 150p {vcc-0.35} 175p {vcc-0.05} 250p {vcc-0.05} 262.5p {vcc-0.2} r=62.5p)
rsip sip vip 50
rsin sin vin 50
rsqp sqp vqp 50
rsqn sqn vqn 50

* CODE BITS
vc0 c0s gnd dc {vcc*k0}
vc1 c1s gnd dc {vcc*k1}
vc2 c2s gnd dc {vcc*k2}
vc3 c3s gnd dc {vcc*k3}
rc0 c0s c0h 1k
rc1 c1s c1h 1k
rc2 c2s c2h 1k
rc3 c3s c3h 1k

* CLOCK PATH
xclkbuf vip vin vqp vqn cip cin cqp cqn ib_clkbuf vcc_clkbuf gnd clkbuf
xpii cip cin cqp cqn gnd gnd gnd gnd loip loin ib_pii vcc_pii gnd pi
xpiq cqp cqn cin cip gnd gnd gnd gnd loqp loqn ib_piq vcc_piq gnd pi
xpick cip cin cqn cqp c0h c1h c2h c3h ckp ckn ib_pick vcc_pick gnd pi

* LOADS
* CK clocks the sampler's five latches and, on its fall, the first divider; each LO
* drives a mixer's quad. Data is held at a static one, the RF inputs at the CTLE's common mode.
vdatp datp gnd dc {vcc-0.05}
vdatn datn gnd dc {vcc-0.35}
rdatp datp dp 50
rdatn datn dn 50
xsampler dp dn ckp ckn s0p s0n s1p s1n ib_smp vcc gnd sampler
xdiv1 ckn ckp c2p c2n ib_div vcc gnd div2
vrf rf gnd dc {vcc-0.2}
xmixi rf rf loip loin aip ain ib_mixi vcc gnd mixer
xmixq rf rf loqp loqn bip bin ib_mixq vcc gnd mixer

* CK leads LO I more as the code rises, because -Q leads I by a quarter period.
* At code 0 the CK cell lags its LO twin by the difference of their loads.
.control
set num_threads=1
set tsettle = 0.8n
set tstop = 1.5n
set stepmax = 0
set mono = 1
set dir = 0
set vcemin = 10
set vcemax = 0
set ckswing = 10
set skew = 0
set iqmin = 1000
set iqmax = -1000

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  alterparam k0 = $&b0
  alterparam k1 = $&b1
  alterparam k2 = $&b2
  alterparam k3 = $&b3
  reset
  tran 1p $tstop

  * PHASE
  let dloi = v(loip) - v(loin)
  let dloq = v(loqp) - v(loqn)
  let dck = v(ckp) - v(ckn)
  meas tran tloi when dloi=0 rise=1 td=$tsettle
  let tw = tloi - 100p
  meas tran tck when dck=0 rise=1 td=$&tw
  meas tran tloq when dloq=0 rise=1 td=$&tloi
  let dly = (tck - tloi)*1e12
  let iq = (tloq - tloi)*1e12
  meas tran tfall when dck=0 fall=1 td=$&tck
  let duty = (tfall - tck)/200p*100
  if $code < 10
    echo "ck_delay_ps_c0$code = $&dly"
    echo "ck_duty_pct_c0$code = $&duty"
  else
    echo "ck_delay_ps_c$code = $&dly"
    echo "ck_duty_pct_c$code = $&duty"
  end
  if $code = 0
    echo "lo_iq_ps = $&iq"
    set dly0 = "$&dly"
  end
  if iq < $iqmin
    set iqmin = "$&iq"
  end
  if iq > $iqmax
    set iqmax = "$&iq"
  end
  if $code > 0
    let step = dly - ($prev)
    let astep = abs(step)
    if astep > $stepmax
      set stepmax = "$&astep"
    end
    if step > 0
      set sign = 1
    else
      set sign = -1
    end
    if $dir = 0
      set dir = $sign
    end
    if $sign ne $dir
      set mono = 0
    end
    if astep < 0.1
      set mono = 0
    end
  end
  set prev = "$&dly"

  * CLKBUF SKEW
  let dii = v(vip) - v(vin)
  let dio = v(cip) - v(cin)
  let dqi = v(vqp) - v(vqn)
  let dqo = v(cqp) - v(cqn)
  meas tran tii when dii=0 rise=1 td=$tsettle
  meas tran tio when dio=0 rise=1 td=$&tii
  meas tran tqi when dqi=0 rise=1 td=$tsettle
  meas tran tqo when dqo=0 rise=1 td=$&tqi
  let sk = ((tqo - tqi) - (tio - tii))*1e12
  if $code = 0
    meas tran tiof when dio=0 fall=1 td=$&tio
    meas tran tqof when dqo=0 fall=1 td=$&tqo
    meas tran tloif when dloi=0 fall=1 td=$&tloi
    let duty = (tiof - tio)/200p*100
    echo "clkbuf_duty_i_pct = $&duty"
    let duty = (tqof - tqo)/200p*100
    echo "clkbuf_duty_q_pct = $&duty"
    let duty = (tloif - tloi)/200p*100
    echo "lo_duty_i_pct = $&duty"
  end
  if abs(sk) > abs($skew)
    set skew = "$&sk"
  end

  * SWING
  meas tran ckpp pp v(ckp) from=$tsettle to=$tstop
  if ckpp < $ckswing
    set ckswing = "$&ckpp"
  end
  if $code = 0
    meas tran lopp pp v(loip) from=$tsettle to=$tstop
    meas tran bufpp pp v(cip) from=$tsettle to=$tstop
    meas tran ckcm avg v(ckp) from=$tsettle to=$tstop
    let ckcm = ckcm - v(vcc)[0]
    echo "lo_swing_v = $&lopp"
    echo "clkbuf_swing_v = $&bufpp"
    echo "ck_cm_below_vcc_v = $&ckcm"
  end

  * SWITCHING HBT VCE
  let vc1 = v(cin) - v(xclkbuf.ei)
  let vc2 = v(cip) - v(xclkbuf.ei)
  let vc3 = v(cqn) - v(xclkbuf.eq)
  let vc4 = v(cqp) - v(xclkbuf.eq)
  let vc5 = v(loin) - v(xpii.ei1)
  let vc6 = v(loip) - v(xpii.ei2)
  let vc7 = v(loqn) - v(xpiq.ei1)
  let vc8 = v(loqp) - v(xpiq.ei2)
  let vc9 = v(ckn) - v(xpick.ei1)
  let vc10 = v(ckp) - v(xpick.ei2)
  let vc11 = v(ckn) - v(xpick.eq1)
  let vc12 = v(ckp) - v(xpick.eq2)
  set devices = ( 1 2 3 4 5 6 7 8 )
  if $code < 15
    set devices = ( $devices 9 10 )
  end
  if $code > 0
    set devices = ( $devices 11 12 )
  end
  foreach n $devices
    meas tran vlo min vc$n from=$tsettle to=$tstop
    meas tran vhi max vc$n from=$tsettle to=$tstop
    if vlo < $vcemin
      set vcemin = "$&vlo"
    end
    if vhi > $vcemax
      set vcemax = "$&vhi"
    end
  end

  * TAIL VCE
  if $code = 0
    let vt1 = v(xclkbuf.ei) - v(xclkbuf.eti)
    let vt2 = v(xclkbuf.eq) - v(xclkbuf.etq)
    let vt3 = v(xpick.t3) - v(xpick.et3)
    let vt4 = v(xpii.t3) - v(xpii.et3)
    meas tran tl1 min vt1 from=$tsettle to=$tstop
    meas tran tl2 min vt2 from=$tsettle to=$tstop
    meas tran tl3 min vt3 from=$tsettle to=$tstop
    meas tran tl4 min vt4 from=$tsettle to=$tstop
    set tailmin = "$&tl1"
    if tl2 < $tailmin
      set tailmin = "$&tl2"
    end
    if tl3 < $tailmin
      set tailmin = "$&tl3"
    end
    if tl4 < $tailmin
      set tailmin = "$&tl4"
    end
    echo "vce_tail_min = $tailmin"
  end

  * CURRENTS
  if $code = 8
    meas tran tckf when dck=0 fall=1 td=$&tck
    let duty = (tckf - tck)/200p*100
    echo "ck_duty_pct = $&duty"
    meas tran ipi avg i(vmpick) from=$tsettle to=$tstop
    meas tran ibuf avg i(vmclkbuf) from=$tsettle to=$tstop
    let pima = ipi*1e3
    let bufma = ibuf*1e3
    echo "pi_ma = $&pima"
    echo "clkbuf_ma = $&bufma"
  end

  destroy all
end

let span = $dly0 - ($prev)
let iqspread = $iqmax - ($iqmin)
echo "pi_span_ps = $&span"
echo "pi_step_max_ps = $stepmax"
echo "pi_monotonic = $mono"
echo "lo_iq_spread_ps = $&iqspread"
echo "clkbuf_skew_ps = $skew"
echo "ck_swing_v = $ckswing"
echo "vce_min = $vcemin"
echo "vce_max = $vcemax"
.endc
.end
