mixbb bench: I/Q mixers, baseband amplifiers, combiner, thresholds and comparators

.param f_lo=5e9
.param df=0
.param phase=0
.param lf=0
.param e0=0.01 e1=0.01
.param code0=1 code1=1 code2=0

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vamixi vcc vcc_mixi 0
vamixq vcc vcc_mixq 0
vabbi vcc vcc_bbi 0
vabbq vcc vcc_bbq 0
vavref vcc vcc_vref 0
vacmp vdd vdd_cmp 0

* BIAS
iref vcc iref 50u
vpd pds 0 0
rpd pds pd 1k
* the lines that feed a block here
xbias iref pd pg vtt vcc vdd 0 bias
xbias_ptat pt pg pd vcc 0 ptat
xbias_mixi ib_mixi pt iref pd vcc 0 bias_line
xbias_mixq ib_mixq pt iref pd vcc 0 bias_line
xbias_bbi ib_bbi pt iref pd vcc 0 bias_line
xbias_bbq ib_bbq pt iref pd vcc 0 bias_line
xbias_vref ib_vref pt iref pd vcc 0 bias_line

* RF
* Upper level through 50 Ohm a side: a tone of amplitude v(env) at f_lo + df plus a
* low-frequency differential step from 0 to lf at 1 ns with a 30 ps edge
venv env 0 pwl(0 {e0} 9n {e0} 9.03n {e1})
vlfs lfs 0 pwl(0 0 1n 0 1.03n {lf})
brfp rfsp 0 v = {vcc} - 0.2 + 0.5*(v(env)*cos(2*pi*({f_lo}+{df})*time + {phase}) + v(lfs))
brfn rfsn 0 v = {vcc} - 0.2 - 0.5*(v(env)*cos(2*pi*({f_lo}+{df})*time + {phase}) + v(lfs))
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO
* 5 GHz at the interpolators' output levels through 50 Ohm a side, tanh-limited sines
* with about 24 ps 10-90 % edges and no breakpoints. LO I is high (lop > lon) for
* 0 < t mod 200 ps < 100 ps, so LO I = sgn(sin(2 pi f_lo t)); LO Q lags it by 50 ps.
bloip loips 0 v = {vcc} - 0.19 + 0.17*tanh(3*sin(2*pi*{f_lo}*time))
bloin loins 0 v = {vcc} - 0.19 - 0.17*tanh(3*sin(2*pi*{f_lo}*time))
bloqp loqps 0 v = {vcc} - 0.19 - 0.17*tanh(3*cos(2*pi*{f_lo}*time))
bloqn loqns 0 v = {vcc} - 0.19 + 0.17*tanh(3*cos(2*pi*{f_lo}*time))
rloip loips loip 50
rloin loins loin 50
rloqp loqps loqp 50
rloqn loqns loqn 50

* BASEBAND PATH
xmixi rfp rfn loip loin bbpi bbni ib_mixi vcc_mixi 0 mixer
xmixq rfp rfn loqp loqn bbpq bbnq ib_mixq vcc_mixq 0 mixer
xbbi bbpi bbni ap an ib_bbi vcc_bbi 0 bbamp
xbbq bbpq bbnq bp bn ib_bbq vcc_bbq 0 bbamp
xcomb ap an bp bn dp dn sp sn combiner

* THRESHOLDS
vc0 c0s 0 {code0*vdd}
vc1 c1s 0 {code1*vdd}
vc2 c2s 0 {code2*vdd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
xvref c0 c1 c2 thp thn ib_vref vcc_vref vdd 0 vrefgen

* COMPARATORS
* Trim at mid code 16. clk250 from a 1.2 V source with 100 ps edges through 100 Ohm,
* rising at 3 ns + k x 4 ns. The sign comparators tie both threshold inputs to thn,
* as in the receiver.
vtlo tlo 0 0
vthi thi 0 {vdd}
rt0 tlo t0 1k
rt1 tlo t1 1k
rt2 tlo t2 1k
rt3 tlo t3 1k
rt4 thi t4 1k
vclk clks 0 pulse(0 {vdd} 2.95n 100p 100p 1.9n 4n)
rclk clks clk 100
xcap ap an thp thn t0 t1 t2 t3 t4 clk q_ap qb_ap vdd_cmp 0 cmp
xcan an ap thp thn t0 t1 t2 t3 t4 clk q_an qb_an vdd 0 cmp
xcbp bp bn thp thn t0 t1 t2 t3 t4 clk q_bp qb_bp vdd 0 cmp
xcbn bn bp thp thn t0 t1 t2 t3 t4 clk q_bn qb_bn vdd 0 cmp
xcd dp dn thn thn t0 t1 t2 t3 t4 clk q_d qb_d vdd 0 cmp
xcs sp sn thn thn t0 t1 t2 t3 t4 clk q_s qb_s vdd 0 cmp


.control
set num_threads=1
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
let w0 = 2*pi*5e9
let wd = 2*pi*200e6
let lvmax = 0
let vcemin = 10
let vcemax = 0
let vcelin = 10
let vdsmin = 10
let pap = 0
let gain = 0
let tstop = 0
let tread = 0

* VREF PER CODE
* one sweep of the two lower code bits at each upper bit: each point starts from the one
* before, where an operating point from scratch for each code took gmin stepping
let vhi = @vdd[dc]
let code = 0
foreach c2 0 1
  alterparam code2 = $c2
  reset
  dc vc0 0 $&vhi $&vhi vc1 0 $&vhi $&vhi
  let vr = 1000*(v(thp) - v(thn))
  let n = 0
  repeat 4
    let x = vr[$&n]
    echo "vref_mv_c$&code = $&x"
    let n = n + 1
    let code = code + 1
  end
end
alterparam code2 = 0

* RUNS
* gain: a tone at f_lo, DC at the comparators read over 6 to 10 ns (the LO shift in the
* mixers settles in about 5 ns from the operating point, and a whole clk250 cycle
* averages the comparators' kickback)
* beat: a tone 200 MHz above f_lo, so a and b turn through every sign while the
* comparators decide four times; I/Q phase at the mixers over 5 to 15 ns, decisions and
* the outputs' valid window against the clk250 edges
* ripple: the RF port steps from 0 to +0.3 V differential at 1 ns (the AC-coupled RF
* pair sees what it would see after a long run); over 4 to 7 ns the comparator inputs
* are detrended and their 5 GHz component taken
foreach run gain beat ripple
  strcmp is_gain $run gain
  strcmp is_beat $run beat
  strcmp is_ripple $run ripple
  if $is_gain eq 0
    alterparam df = 0
    let tstop = 10n
    let tread = 6n
  end
  if $is_beat eq 0
    alterparam df = 200e6
    let tstop = 17.1n
    let tread = 2.5n
  end
  if $is_ripple eq 0
    alterparam df = 0
    alterparam lf = 0.3
    alterparam e0 = 0
    alterparam e1 = 0
    let tstop = 7n
    let tread = 4n
  end
  reset
  * largest step 10 ps: at 5 ps the figures were the same within their resolution
  tran 5p $&tstop $&tread 10p
  let hide = 0*time

  * HEADROOM AND LV DEVICES
  let lvn = vecmax(v(vdd))
  foreach node ap an bp bn dp dn sp sn thp thn xvref.up7 xvref.dn7
    let lvn = most(lvn, vecmax(v($node)))
    let lvn = most(lvn, vecmax(v(vdd) - v($node)))
  end
  let lvn = most(lvn, most(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
  let lvn = most(lvn, most(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
  let lvn = most(lvn, most(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
  let lvmax = most(lvmax, lvn)
  foreach mix xmixi.ea:bbpi:bbni xmixi.eb:bbpi:bbni xmixq.ea:bbpq:bbnq xmixq.eb:bbpq:bbnq
    strslice e $mix 0 8
    strslice c1 $mix 9 4
    strslice c2 $mix 14 4
    let vcemin = least(vcemin, vecmin(v($c1) - v($e) + hide))
    let vcemin = least(vcemin, vecmin(v($c2) - v($e) + hide))
    let vcemax = most(vcemax, vecmax(v($c1) - v($e) - hide))
    let vcemax = most(vcemax, vecmax(v($c2) - v($e) - hide))
  end
  foreach m xmixi xmixq
    let vcelin = least(vcelin, vecmin(v({$m}.ea) - v({$m}.er1) + hide))
    let vcelin = least(vcelin, vecmin(v({$m}.eb) - v({$m}.er5) + hide))
    let vdsmin = least(vdsmin, vecmin(v({$m}.tail) + hide))
    let vcemax = most(vcemax, vecmax(v({$m}.ea) - v({$m}.er1) - hide))
    let vcemax = most(vcemax, vecmax(v(vcc) - v({$m}.efp) - hide))
    let vcemax = most(vcemax, vecmax(v({$m}.dfp) - v({$m}.etfp) - hide))
    let vcemax = most(vcemax, vecmax(v({$m}.ctr) - v({$m}.etr) - hide))
  end
  foreach bb xbbi xbbq
    let vcelin = least(vcelin, vecmin(v({$bb}.cn) - v({$bb}.ei1) + hide))
    let vcelin = least(vcelin, vecmin(v({$bb}.cp) - v({$bb}.ei5) + hide))
    let vcelin = least(vcelin, vecmin(v({$bb}.tail) - v({$bb}.et) + hide))
    let vcemax = most(vcemax, vecmax(v({$bb}.cn) - v({$bb}.ei1) - hide))
    let vcemax = most(vcemax, vecmax(v({$bb}.tail) - v({$bb}.et) - hide))
    let vcemax = most(vcemax, vecmax(v(vcc) - v({$bb}.efp) - hide))
  end
  let vcemax = most(vcemax, vecmax(v(xvref.rc) - v(xvref.ec)))
  let vcemax = most(vcemax, vecmax(v(xvref.ec) - v(xvref.et)))
  let vcemax = most(vcemax, vecmax(v(vcc) - v(xvref.ef)))

  if $is_gain eq 0
    let x = 1000*mean(i(vamixi))
    echo "i_mixer_ma = $&x"
    let x = 1000*mean(i(vabbi))
    echo "i_bbamp_ma = $&x"
    let x = 1000*mean(i(vavref))
    echo "i_vrefgen_ma = $&x"
    let x = 1000*mean(i(vacmp))
    echo "i_cmp_ma = $&x"
    let x = mean(v(ap) + v(an))/2
    echo "cm_a_v = $&x"
    let x = mean(v(bp) + v(bn))/2
    echo "cm_b_v = $&x"
    let x = mean(v(dp) + v(dn))/2
    echo "cm_d_v = $&x"
    let x = mean(v(thp) + v(thn))/2
    echo "cm_th_v = $&x"
    let x = mean(v(bbpi) + v(bbni))/2
    echo "cm_mix_v = $&x"
    * VREF as the comparators take it, just before the clk250 rise
    let vmid = vecmax(v(vdd))/2
    let thd = v(thp) - v(thn)
    meas tran trise when v(clk)=$&vmid rise=1
    let tv = trise - 10p
    meas tran vr find thd at=$&tv
    let x = 1000*vr
    echo "vref_mv_run = $&x"
    linearize v(ap) v(an) v(bp) v(bn) v(bbpi) v(bbni) v(bbpq) v(bbnq) v(rfp) v(rfn)
    let rf = v(rfp) - v(rfn)
    let rfamp = 2*sqrt(mean(rf*cos(w0*time))^2 + mean(rf*sin(w0*time))^2)
    let a0 = mean(v(ap) - v(an))
    let b0 = mean(v(bp) - v(bn))
    let mix = sqrt(mean(v(bbpi) - v(bbni))^2 + mean(v(bbpq) - v(bbnq))^2)
    let x = mix/rfamp
    echo "conv_gain = $&x"
    let gain = sqrt(a0^2 + b0^2)/rfamp
    let x = gain*rfamp/mix
    echo "bb_gain = $&x"
    echo "conv_gain_total = $&gain"
  end

  if $is_beat eq 0
    * decisions: each comparator's input less its threshold 50 ps after the clk250 rise,
    * where its input pairs take it, against q at the following fall. A decision is not
    * judged within 10 mV (at trim 16 a comparator sits up to about 8 mV off its
    * threshold, at ss_hot) and what its input moves in 100 ps (the beat turns a and b
    * fast).
    let vmid = vecmax(v(vdd))/2
    let ad = v(ap) - v(an)
    let bd = v(bp) - v(bn)
    let dd = v(dp) - v(dn)
    let sd = v(sp) - v(sn)
    let td = v(thp) - v(thn)
    let sad = abs(deriv(ad))
    let sbd = abs(deriv(bd))
    let sdd = abs(deriv(dd))
    let ssd = abs(deriv(sd))
    let errors = 0
    let judged = 0
    let unsure = 0
    let margin = 1
    let k = 1
    repeat 4
      meas tran tr when v(clk)=$&vmid rise=$&k
      meas tran tf when v(clk)=$&vmid fall=$&k
      let ts = tr + 50p
      meas tran xa find ad at=$&ts
      meas tran xb find bd at=$&ts
      meas tran xd find dd at=$&ts
      meas tran xs find sd at=$&ts
      meas tran xt find td at=$&ts
      meas tran ya find sad at=$&ts
      meas tran yb find sbd at=$&ts
      meas tran yd find sdd at=$&ts
      meas tran ys find ssd at=$&ts
      let bands = vector(6)
      let bands[0] = 0.01 + 100p*ya
      let bands[1] = 0.01 + 100p*ya
      let bands[2] = 0.01 + 100p*yb
      let bands[3] = 0.01 + 100p*yb
      let bands[4] = 0.01 + 100p*yd
      let bands[5] = 0.01 + 100p*ys
      let ods = vector(6)
      let ods[0] = xa - xt
      let ods[1] = -xa - xt
      let ods[2] = xb - xt
      let ods[3] = -xb - xt
      let ods[4] = xd
      let ods[5] = xs
      let j = 0
      foreach q q_ap q_an q_bp q_bn q_d q_s
        meas tran qv find v($q) at=$&tf
        let od = ods[j]
        let sure = abs(od) gt bands[j]
        let unsure = unsure + 1 - sure
        let judged = judged + sure
        let errors = errors + sure*(((od gt 0) and (qv lt vmid)) + ((od lt 0) and (qv gt vmid)))
        let margin = least(margin, abs(od))
        let j = j + 1
      end
      let k = k + 1
    end
    let x = 1000*margin
    echo "cmp_errors = $&errors"
    echo "cmp_judged = $&judged"
    echo "cmp_unsure = $&unsure"
    echo "cmp_margin_mv = $&x"

    * valid window: the comparators decide on the clk250 rise and their SR latches hold q
    * through the reset half, so every output changes within a cycle after its rise.
    * Against the fall (a capture there): the least time from a fall back to the last
    * change before it, and from a fall to the next change after it. Against the next
    * rise (a capture there): the least time from the last change to the next rise, and
    * from a rise to the first change after it. A change in the reset half is printed.
    let fsetup = 1
    let fhold = 1
    let rsetup = 1
    let rhold = 1
    let changes = 0
    let tnext = 1
    let k = 4
    repeat 4
      meas tran tr when v(clk)=$&vmid rise=$&k
      meas tran tf when v(clk)=$&vmid fall=$&k
      let te = tr + 4n
      let first = 1
      foreach q q_ap q_an q_bp q_bn q_d q_s
        meas tran hi max v($q) from=$&tr to=$&tf
        meas tran lo min v($q) from=$&tr to=$&tf
        if (hi gt vmid) and (lo lt vmid)
          meas tran t1 when v($q)=$&vmid cross=1 from=$&tr to=$&tf
          meas tran t2 when v($q)=$&vmid cross=LAST from=$&tr to=$&tf
          let first = least(first, t1)
          let rhold = least(rhold, t1 - tr)
          let fsetup = least(fsetup, tf - t2)
          let rsetup = least(rsetup, tr + 4n - t2)
          let changes = changes + 1
        end
        if te lt tstop
          meas tran hi max v($q) from=$&tf to=$&te
          meas tran lo min v($q) from=$&tf to=$&te
          if (hi gt vmid) and (lo lt vmid)
            meas tran t1 when v($q)=$&vmid cross=1 from=$&tf to=$&te
            meas tran t2 when v($q)=$&vmid cross=LAST from=$&tf to=$&te
            echo "cmp_reset_change at $&t1 in $q"
            let fhold = least(fhold, t1 - tf)
            let rsetup = least(rsetup, te - t2)
          end
        end
      end
      let fhold = least(fhold, tnext - tf)
      if first lt 1
        let tnext = first
      end
      let k = k - 1
    end
    let x = 1e12*fsetup
    echo "cmp_setup_ps = $&x"
    let x = 1e12*fhold
    echo "cmp_hold_ps = $&x"
    let x = 1e12*rsetup
    echo "cmp_rise_setup_ps = $&x"
    let x = 1e12*rhold
    echo "cmp_rise_hold_ps = $&x"
    echo "cmp_output_changes = $&changes"

    * I/Q phase at the mixers' outputs over two beats, where the comparators' kickback
    * on a and b does not reach
    linearize v(bbpi) v(bbni) v(bbpq) v(bbnq)
    let win = (time ge 5n)*(time lt 15n)
    let aa = (v(bbpi) - v(bbni))*win
    let bb = (v(bbpq) - v(bbnq))*win
    let pap = ph(mean(aa*cos(wd*time)) - j(mean(aa*sin(wd*time))))
    let pbp = ph(mean(bb*cos(wd*time)) - j(mean(bb*sin(wd*time))))
    let iq = pbp - pap
    let iq = iq - 2*pi*floor((iq + pi)/(2*pi))
    let x = 180*iq/pi
    echo "iq_phase_deg = $&x"
  end

  if $is_ripple eq 0
    linearize v(ap) v(an) v(bp) v(bn)
    let ripple = 0
    let ripplepp = 0
    foreach pair ap:an bp:bn
      strslice p $pair 0 2
      strslice n $pair 3 2
      let y = v($p) - v($n)
      let tm = mean(time)
      let ym = mean(y)
      let slope = mean((time - tm)*(y - ym))/mean((time - tm)^2)
      let res = y - ym - slope*(time - tm)
      let c5 = mean(res*cos(w0*time))
      let s5 = mean(res*sin(w0*time))
      let ripple = most(ripple, 2000*sqrt(c5^2 + s5^2))
      let ripplepp = most(ripplepp, 1000*(vecmax(res) - vecmin(res)))
    end
    echo "ripple_mv = $&ripple"
    echo "ripple_pp_mv = $&ripplepp"
  end
end

* HEADROOM AND LV FIGURES OVER ALL RUNS
echo "lv_vmax = $&lvmax"
echo "vce_min = $&vcemin"
echo "vce_max = $&vcemax"
echo "vce_min_linear = $&vcelin"
echo "vds_min_mix_tail = $&vdsmin"
.endc
.end
