offset bench, chain: mixers to comparators, trim search and thresholds

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* BIAS
iref vcc iref 50u
vpd pds 0 0
rpd pds pd 1k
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

* SQUELCHED RF INPUT
* The squelched CTLE holds both outputs at vcc - 0.2 V behind its 133 Ohm loads.
vrf rfs 0 {vcc-0.2}
rrfp rfs yp 133
rrfn rfs yn 133

* LO
* As in the mixbb bench: 5 GHz, vcc - 0.2 V +- 0.15 V a side through 50 Ohm, LO Q lags LO I
* by 50 ps.
bloip loips 0 v = {vcc} - 0.2 + 0.15*tanh(3*sin(2*pi*5e9*time))
bloin loins 0 v = {vcc} - 0.2 - 0.15*tanh(3*sin(2*pi*5e9*time))
bloqp loqps 0 v = {vcc} - 0.2 - 0.15*tanh(3*cos(2*pi*5e9*time))
bloqn loqns 0 v = {vcc} - 0.2 + 0.15*tanh(3*cos(2*pi*5e9*time))
rloip loips loip 50
rloin loins loin 50
rloqp loqps loqp 50
rloqn loqns loqn 50

* BASEBAND PATH
xmixi yp yn loip loin aip ain ib_mixi vcc 0 mixer
xmixq yp yn loqp loqn bip bin ib_mixq vcc 0 mixer
xbbi aip ain ap an ib_bbi vcc 0 bbamp
xbbq bip bin bp bn ib_bbq vcc 0 bbamp
xcomb ap an bp bn dp_c dn_c sp sn combiner

* INJECTION
* A differential current into each mixer's outputs through 20 kOhm a side, where the
* converted signal appears as a DC; the control block sets vx and vy.
vxc xc 0 {vcc-0.3}
vxp xps xc 0
vxn xc xns 0
vyc yc 0 {vcc-0.3}
vyp yps yc 0
vyn yc yns 0
rxp xps aip 20k
rxn xns ain 20k
ryp yps bip 20k
ryn yns bin 20k

* THRESHOLDS
* VREF code 0 to start
vv0 v0s 0 0
vv1 v1s 0 0
vv2 v2s 0 0
rv0 v0s v0 1k
rv1 v1s v1 1k
rv2 v2s v2 1k
xvref v0 v1 v2 thp thn ib_vref vcc vdd 0 vrefgen

* TRIMS
* 1.2 V CMOS levels through 1 kOhm, code 16 to start
vtah0 tah0s 0 0
vtah1 tah1s 0 0
vtah2 tah2s 0 0
vtah3 tah3s 0 0
vtah4 tah4s 0 {vdd}
vtal0 tal0s 0 0
vtal1 tal1s 0 0
vtal2 tal2s 0 0
vtal3 tal3s 0 0
vtal4 tal4s 0 {vdd}
vtbh0 tbh0s 0 0
vtbh1 tbh1s 0 0
vtbh2 tbh2s 0 0
vtbh3 tbh3s 0 0
vtbh4 tbh4s 0 {vdd}
vtbl0 tbl0s 0 0
vtbl1 tbl1s 0 0
vtbl2 tbl2s 0 0
vtbl3 tbl3s 0 0
vtbl4 tbl4s 0 {vdd}
vtd0 td0s 0 0
vtd1 td1s 0 0
vtd2 td2s 0 0
vtd3 td3s 0 0
vtd4 td4s 0 {vdd}
vts0 ts0s 0 0
vts1 ts1s 0 0
vts2 ts2s 0 0
vts3 ts3s 0 0
vts4 ts4s 0 {vdd}
rtah0 tah0s tah0 1k
rtah1 tah1s tah1 1k
rtah2 tah2s tah2 1k
rtah3 tah3s tah3 1k
rtah4 tah4s tah4 1k
rtal0 tal0s tal0 1k
rtal1 tal1s tal1 1k
rtal2 tal2s tal2 1k
rtal3 tal3s tal3 1k
rtal4 tal4s tal4 1k
rtbh0 tbh0s tbh0 1k
rtbh1 tbh1s tbh1 1k
rtbh2 tbh2s tbh2 1k
rtbh3 tbh3s tbh3 1k
rtbh4 tbh4s tbh4 1k
rtbl0 tbl0s tbl0 1k
rtbl1 tbl1s tbl1 1k
rtbl2 tbl2s tbl2 1k
rtbl3 tbl3s tbl3 1k
rtbl4 tbl4s tbl4 1k
rtd0 td0s td0 1k
rtd1 td1s td1 1k
rtd2 td2s td2 1k
rtd3 td3s td3 1k
rtd4 td4s td4 1k
rts0 ts0s ts0 1k
rts1 ts1s ts1 1k
rts2 ts2s ts2 1k
rts3 ts3s ts3 1k
rts4 ts4s ts4 1k

* CLK250
* As in the mixbb bench: 1.2 V, 100 ps edges through 100 Ohm, rising at 3 ns + k x 4 ns
vclk clks 0 pulse(0 {vdd} 2.95n 100p 100p 1.9n 4n)
rclk clks clk250 100

* COMPARATORS
* Wired as in rx_top: both threshold inputs of the sign comparators on thn
xcmp_ah ap an thp thn tah0 tah1 tah2 tah3 tah4 clk250 cah cahb vdd 0 cmp
xcmp_al an ap thp thn tal0 tal1 tal2 tal3 tal4 clk250 cal calb vdd 0 cmp
xcmp_bh bp bn thp thn tbh0 tbh1 tbh2 tbh3 tbh4 clk250 cbh cbhb vdd 0 cmp
xcmp_bl bn bp thp thn tbl0 tbl1 tbl2 tbl3 tbl4 clk250 cbl cblb vdd 0 cmp
xcmp_d dp_c dn_c thn thn td0 td1 td2 td3 td4 clk250 cd cdb vdd 0 cmp
xcmp_s sp sn thn thn ts0 ts1 ts2 ts3 ts4 clk250 cs csb vdd 0 cmp
clah cah 0 2f ; logic input est
clal cal 0 2f ; logic input est
clbh cbh 0 2f ; logic input est
clbl cbl 0 2f ; logic input est
cld cd 0 2f ; logic input est
cls cs 0 2f ; logic input est


.control
set num_threads=1
save v(vcc) v(vdd) v(ap) v(an) v(bp) v(bn) v(thp) v(thn) v(cah) v(cal) v(cbh) v(cbl) v(cd) v(cs)

* GAIN
* From each injection to a and b at DC: 0.1 V more on one side of vx, then of vy. It only
* aims the threshold search, which reads the inputs themselves.
dc vxp 0 0.1 0.1 vyp 0 0.1 0.1
let x = (v(ap)[1] - v(an)[1] - v(ap)[0] + v(an)[0])/0.1
set gain_a = "$&x"
let x = (v(bp)[2] - v(bn)[2] - v(bp)[0] + v(bn)[0])/0.1
set gain_b = "$&x"
let x = v(vdd)[0]
set vddv = "$&x"
setplot const
let gain_a = $gain_a
let gain_b = $gain_b
let vddv = $vddv
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"

* SCHEDULE
* clk250 decision k rises at 3 ns + k x 4 ns and is read at its fall 2 ns later; codes, VREF
* and injection change 0.3 ns after a fall. The trim search starts at decision 2, when the
* chain has settled from the operating point. The LO sets the 20 ps step limit: at free
* steps a and b wander by millivolts, at 20 ps they hold within 0.1 mV and sit about 1 mV
* from a 5 ps run.
let ndec = 8
let nsettle = 2
let nmeas = 7
let k = 2
let klast = k + 15*ndec + 2*nsettle + 3*2*nmeas - 1
let tend = 5.4e-9 + 4e-9*klast
stop when time > 1e-9
tran 20p $&tend 0 20p

* TRIM SEARCH
* As the logic runs it, for ah, al, bh, bl, d, s (indices 0 to 5): ndec decisions a step,
* a binary search from code 16, MSB first, down when more than ndec/2 ones. ah to bl are
* searched at VREF code 0 (t0) and code 2 (t2), then d and s at code 3 while ah to bl hold
* t2; after that ah to bl are set to t0 - (t2 - t0)/2 rounded half up. After a VREF change
* nsettle decisions are not counted.
let code = vector(6)*0 + 16
let first = vector(6)*0
let clamped = vector(6)*0
foreach pass 0 1 2
  if $pass eq 0
    let vcode = 0
    let searched = vector(6) lt 4
  else
    if $pass eq 1
      let vcode = 2
    else
      let vcode = 3
      let searched = vector(6) ge 4
    end
    let k = k + nsettle
  end
  let level = vddv*(vcode - 2*floor(vcode/2))
  alter vv0 dc = $&level
  let level = vddv*(floor(vcode/2) - 2*floor(vcode/4))
  alter vv1 dc = $&level
  let level = vddv*floor(vcode/4)
  alter vv2 dc = $&level
  let code = searched*16 + (1 - searched)*code
  let delta = 8
  repeat 5
    let i = 0
    foreach c ah al bh bl d s
      let cv = code[i]
      foreach b 0 1 2 3 4
        let level = vddv*(floor(cv/2^$b) - 2*floor(cv/2^($b + 1)))
        alter vt{$c}{$b} dc = $&level
      end
      let i = i + 1
    end
    let tstop = 5.3e-9 + 4e-9*(k + ndec - 1)
    delete all
    stop when time > $&tstop
    resume
    let ones = vector(6)*0
    let m = 0
    while m lt ndec
      let tread = 5e-9 + 4e-9*(k + m)
      let w = (time gt (tread - 0.2e-9)) and (time lt (tread + 0.2e-9))
      let i = 0
      foreach c ah al bh bl d s
        let q = mean(v(c{$c})*w)/mean(w)
        let ones[i] = ones[i] + (q gt vddv/2)
        let i = i + 1
      end
      let m = m + 1
    end
    let high = ones gt ndec/2
    echo "pass $pass from decision $&k: codes $&code ones $&ones"
    if delta ge 1
      let code = code + searched*delta*(1 - 2*high)
    else
      let code = code - searched*high
    end
    let delta = delta/2
    let k = k + ndec
  end
  let w = time*0
  let m = k - ndec
  while m lt k
    let tr = 3e-9 + 4e-9*m
    let w = w + ((time gt (tr - 150e-12)) and (time lt (tr + 50e-12)))
    let m = m + 1
  end
  let x = 1000*mean((v(thp) - v(thn))*w)/mean(w)
  echo "vref_pass{$pass}_mv = $&x"
  let clamped = clamped + searched*((code eq 0) + (code eq 31))
  if $pass eq 0
    let first = code
  end
  if $pass eq 1
    let second = code
  end
end
let searched = vector(6) lt 4
let final = floor(first - (second - first)/2 + 0.5)
let clamped = clamped + searched*((final lt 0) + (final gt 31))
let final = final*(final ge 0)
let final = final - (final - 31)*(final gt 31)
let code = searched*final + (1 - searched)*code
let i = 0
foreach c ah al bh bl d s
  let cv = code[i]
  foreach b 0 1 2 3 4
    let level = vddv*(floor(cv/2^$b) - 2*floor(cv/2^($b + 1)))
    alter vt{$c}{$b} dc = $&level
  end
  echo "trim_$c = $&cv"
  let cv = first[i]
  echo "first_$c = $&cv"
  let cv = clamped[i] gt 0
  echo "clamped_$c = $&cv"
  let i = i + 1
end

* CHAIN ZERO
* a, b and VREF at the decisions of the last pass, with no injection, each over one LO
* period ending 50 ps after the clk250 rise
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let am = (v(ap)[1,n-1] - v(an)[1,n-1] + v(ap)[0,n-2] - v(an)[0,n-2])/2
let bm = (v(bp)[1,n-1] - v(bn)[1,n-1] + v(bp)[0,n-2] - v(bn)[0,n-2])/2
let thm = (v(thp)[1,n-1] - v(thn)[1,n-1] + v(thp)[0,n-2] - v(thn)[0,n-2])/2
let w = tm*0
let m = k - 5*ndec
while m lt k
  let tr = 3e-9 + 4e-9*m
  let w = w + ((tm gt (tr - 150e-12)) and (tm lt (tr + 50e-12)))
  let m = m + 1
end
let a_zero = mean(dt*am*w)/mean(dt*w)
let b_zero = mean(dt*bm*w)/mean(dt*w)
let x = 1000*a_zero
echo "chain_a_mv = $&x"
let x = 1000*b_zero
echo "chain_b_mv = $&x"
let x = 1000*mean(dt*thm*w)/mean(dt*w)
echo "vref_mv = $&x"

* THRESHOLDS
* With the final trims at VREF code 3, each comparator's input referred to the signal
* (a - a_zero for ah, a_zero - a for al, the same in b for bh and bl, a - b and a + b less
* their zeros for d and s) is read at each decision over the LO period ending 50 ps after
* the rise. A trial holds for two decisions, since the first comes 1.7 ns after the change
* while a and b still settle; both count, each with the input it read. The next trial is the
* middle of the bracket between the highest input read as 0 and the lowest read as 1.
* Groups: ah with bh, al with bl, d with s.
let target = (vector(6) lt 4)*0.016
let lo = target - 0.024
let hi = target + 0.024
let lo_seen = vector(6)*0
let hi_seen = vector(6)*0
foreach g 0 1 2
  let ingroup = vector(6)*0
  if $g eq 0
    let ingroup[0] = 1
    let ingroup[2] = 1
  end
  if $g eq 1
    let ingroup[1] = 1
    let ingroup[3] = 1
  end
  if $g eq 2
    let ingroup[4] = 1
    let ingroup[5] = 1
  end
  let mm = 0
  while mm lt nmeas
    let trial = (lo + hi)/2
    if $g eq 0
      let za = trial[0]
      let zb = trial[2]
    end
    if $g eq 1
      let za = -trial[1]
      let zb = -trial[3]
    end
    if $g eq 2
      let za = (trial[5] + trial[4])/2
      let zb = (trial[5] - trial[4])/2
    end
    let level = za/gain_a/2
    alter vxp dc = $&level
    alter vxn dc = $&level
    let level = zb/gain_b/2
    alter vyp dc = $&level
    alter vyn dc = $&level
    let tstop = 5.3e-9 + 4e-9*(k + 1)
    delete all
    stop when time > $&tstop
    resume
    let n = length(time)
    let dt = time[1,n-1] - time[0,n-2]
    let tm = (time[1,n-1] + time[0,n-2])/2
    let am = (v(ap)[1,n-1] - v(an)[1,n-1] + v(ap)[0,n-2] - v(an)[0,n-2])/2
    let bm = (v(bp)[1,n-1] - v(bn)[1,n-1] + v(bp)[0,n-2] - v(bn)[0,n-2])/2
    let j = 0
    while j lt 2
      let tr = 3e-9 + 4e-9*(k + j)
      let w = (tm gt (tr - 150e-12)) and (tm lt (tr + 50e-12))
      let za = mean(dt*am*w)/mean(dt*w) - a_zero
      let zb = mean(dt*bm*w)/mean(dt*w) - b_zero
      let input = vector(6)*0
      let input[0] = za
      let input[1] = -za
      let input[2] = zb
      let input[3] = -zb
      let input[4] = za - zb
      let input[5] = za + zb
      let tread = tr + 2e-9
      let w = (time gt (tread - 0.2e-9)) and (time lt (tread + 0.2e-9))
      let one = vector(6)*0
      let i = 0
      foreach c ah al bh bl d s
        let q = mean(v(c{$c})*w)/mean(w)
        let one[i] = q gt vddv/2
        let i = i + 1
      end
      let update = ingroup*one*(input lt hi)
      let hi = hi + (input - hi)*update
      let hi_seen = hi_seen + ingroup*one
      let update = ingroup*(1 - one)*(input gt lo)
      let lo = lo + (input - lo)*update
      let lo_seen = lo_seen + ingroup*(1 - one)
      let j = j + 1
    end
    let k = k + 2
    let mm = mm + 1
  end
end
let i = 0
foreach c ah al bh bl d s
  let x = 1000*lo[i]
  echo "lo_{$c}_mv = $&x"
  let x = 1000*hi[i]
  echo "hi_{$c}_mv = $&x"
  let x = lo_seen[i]*hi_seen[i] gt 0
  echo "seen_$c = $&x"
  let i = i + 1
end
.endc
.end
