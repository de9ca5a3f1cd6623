vce bench: largest and least VCE of every stage, and the baseband's level, on PRBS7 at full channel swing, boost 0 then 7
.include ../circuits/sampler.sp
.include ../channel/channel.sp

* SUPPLIES AND BIAS
* The lines that feed a block of this deck. The other eight (vco, dac, clkbuf, pi I and Q,
* pick, div, c2c) are the same cell and feed nothing here.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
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
xbias_smp ib_smp pg iref pd vcc 0 bias_line
xbias_dmx ib_dmx pg iref pd vcc 0 bias_line

* FAR END
* PRBS7 at 10 Gb/s from mid level, 30 ps 10-90 % edges, 1.6 Vppd open circuit behind
* 50 ohm a side: 800 mVppd into a matched load
vfcm fcm 0 {0.8*vcc}
.include far_end_prbs7.sp
rfp fp chp 50
rfn fn chn 50
xch chp chn padp padn 0 channel
xterm padp padn rxp rxn vtt vcc 0 term

* BOOST
* Code 0 up to 18 ns, code 7 after: a whole pattern period settled at each
vb bsrc 0 pwl(0 0 18n 0 18.1n {vcc})
rb0 bsrc b0h 1k
rb1 bsrc b1h 1k
rb2 bsrc b2h 1k
vsq sqh 0 0
xctle rxp rxn yp yn b0h b1h b2h sqh ib_ctle vcc 0 ctle

* SAMPLER
* CK at 5 GHz, upper level, 25 ps edges through 50 ohm. The clocks are trapezoids written
* as expressions: a pulse source's corners are breakpoints, which cut the step after each
* of them, every 25 ps.
.func trap(t) {min(1, max(0, (62.5e-12 - abs(t - 200e-12*floor(t/200e-12) - 62.5e-12))/25e-12))}
bckp ckps 0 v = {vcc-0.35} + 0.3*trap(time)
bckn ckns 0 v = {vcc-0.05} - 0.3*trap(time)
rckp ckps ckp 50
rckn ckns ckn 50
xsmp yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler
vck2p ck2p 0 {vcc}
vck2n ck2n 0 {vcc-0.3}
xa0 s0p s0n ck2n ck2p a0p a0n ib_dmx vcc 0 dlatch
xb0 s0p s0n ck2p ck2n b0p b0n ib_dmx vcc 0 dlatch
xa1 s1p s1n ck2n ck2p a1p a1n ib_dmx vcc 0 dlatch
xb1 s1p s1n ck2p ck2n b1p b1n ib_dmx vcc 0 dlatch

* MIXERS AND BASEBAND
* LO I and Q at exactly 5 GHz at the interpolators' output levels, Q 50 ps behind I,
* 25 ps edges through 50 ohm
bloip loips 0 v = {vcc-0.36} + 0.34*trap(time)
bloin loins 0 v = {vcc-0.02} - 0.34*trap(time)
bloqp loqps 0 v = {vcc-0.36} + 0.34*trap(time - 50e-12)
bloqn loqns 0 v = {vcc-0.02} - 0.34*trap(time - 50e-12)
rloip loips loip 50
rloin loins loin 50
rloqp loqps loqp 50
rloqn loqns loqn 50
xmixi yp yn loip loin aip ain ib_mixi vcc 0 mixer
xmixq yp yn loqp loqn bip bin ib_mixq vcc 0 mixer
xbbi aip ain ap an ib_bbi vcc 0 bbamp
xbbq bip bin bp bn ib_bbq vcc 0 bbamp
xcomb ap an bp bn dp dn sp sn combiner

* THRESHOLDS AND COMPARATORS
* VREF code 3, trims at mid code 16, clk250 from a 1.2 V source with 100 ps edges
* through 100 ohm rising at 3 ns + k x 4 ns; both sign comparators on thn, as in the receiver
vcodeh codeh 0 {vdd}
rv0 codeh v0 1k
rv1 codeh v1 1k
rv2 0 v2 1k
xvref v0 v1 v2 thp thn ib_vref vcc vdd 0 vrefgen
vthi thi 0 {vdd}
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 thi t4 1k
vclk clks 0 pulse(0 {vdd} 2.95n 100p 100p 1.9n 4n)
rclk clks clk 100
xcap ap an thp thn t0 t1 t2 t3 t4 clk q_ap qb_ap vdd 0 cmp
xcan an ap thp thn t0 t1 t2 t3 t4 clk q_an qb_an vdd 0 cmp
xcbp bp bn thp thn t0 t1 t2 t3 t4 clk q_bp qb_bp vdd 0 cmp
xcbn bn bp thp thn t0 t1 t2 t3 t4 clk q_bn qb_bn vdd 0 cmp
xcd dp dn thn thn t0 t1 t2 t3 t4 clk q_d qb_d vdd 0 cmp
xcs sp sn thn thn t0 t1 t2 t3 t4 clk q_s qb_s vdd 0 cmp

* The latched sampler on the CTLE has several near-balanced DC solutions (rl bench), and so
* have the held demux latches and the comparators' SR latches: guesses latch them. With KLU
* the operating point fails at ff_cold and ss_cold (gmin and source stepping, then the
* transient op), with or without the guesses. With them the sparse solver finds it, by source
* stepping at ff_cold and by the transient op at ss_cold. Gmin stepping never found it at either
* corner and took most of the operating point's CPU (about 92 of 97 s at ff_cold), so the route
* started at source stepping (noopiter, gminsteps=0). Since the ptat cell (its self-biased core)
* joined the deck, source stepping and the transient op both fail at ss_cold and dynamic gmin
* stepping finds it (scratch runs, design notes, Clock recovery baseband): the default route.
.nodeset v(xsmp.mrp)={vcc-0.05} v(xsmp.mrn)={vcc-0.35} v(s0p)={vcc-0.05} v(s0n)={vcc-0.35}
+ v(xsmp.mfp)={vcc-0.05} v(xsmp.mfn)={vcc-0.35} v(xsmp.sfp)={vcc-0.05} v(xsmp.sfn)={vcc-0.35}
+ v(s1p)={vcc-0.05} v(s1n)={vcc-0.35}
+ v(a0p)={vcc-0.02} v(a0n)={vcc-0.3} v(b0p)={vcc-0.02} v(b0n)={vcc-0.3}
+ v(a1p)={vcc-0.02} v(a1n)={vcc-0.3} v(b1p)={vcc-0.02} v(b1n)={vcc-0.3}
+ v(q_ap)={vdd} v(qb_ap)=0 v(q_an)={vdd} v(qb_an)=0 v(q_bp)={vdd} v(qb_bp)=0
+ v(q_bn)={vdd} v(qb_bn)=0 v(q_d)={vdd} v(qb_d)=0 v(q_s)={vdd} v(qb_s)=0

.control
set num_threads=1
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
define gate(a, b) (1-(a gt 0.05)*(b gt 0.05))

* DEVICES
* stage, class (s switching, t tail, f follower, helper or dump), collector, emitter
set devices = (
+ ctle1 s xctle.o1n xctle.e1p
+ ctle1 s xctle.o1p xctle.e1n
+ ctle1_tail t xctle.e1p xctle.t1p
+ ctle1_tail t xctle.e1n xctle.t1n
+ ctle_dump f vcc xctle.e1p
+ ctle_dump f vcc xctle.e1n
+ ctle2 s yn xctle.e2p
+ ctle2 s yp xctle.e2n
+ ctle2_tail t xctle.e2p xctle.t2p
+ ctle2_tail t xctle.e2n xctle.t2n
+ mix_follower f vcc xmixi.efp
+ mix_follower f vcc xmixi.efn
+ mix_follower f vcc xmixq.efp
+ mix_follower f vcc xmixq.efn
+ mix_follower_tail t xmixi.dfp xmixi.etfp
+ mix_follower_tail t xmixi.dfn xmixi.etfn
+ mix_follower_tail t xmixq.dfp xmixq.etfp
+ mix_follower_tail t xmixq.dfn xmixq.etfn
+ mix_rf s xmixi.ea xmixi.er1
+ mix_rf s xmixi.eb xmixi.er5
+ mix_rf s xmixq.ea xmixq.er1
+ mix_rf s xmixq.eb xmixq.er5
+ mix_tail_reference t xmixi.ctr xmixi.etr
+ mix_tail_reference t xmixq.ctr xmixq.etr
+ mix_quad s ain xmixi.ea
+ mix_quad s aip xmixi.ea
+ mix_quad s aip xmixi.eb
+ mix_quad s ain xmixi.eb
+ mix_quad s bin xmixq.ea
+ mix_quad s bip xmixq.ea
+ mix_quad s bip xmixq.eb
+ mix_quad s bin xmixq.eb
+ bb s xbbi.cn xbbi.ei1
+ bb s xbbi.cp xbbi.ei5
+ bb s xbbq.cn xbbq.ei1
+ bb s xbbq.cp xbbq.ei5
+ bb_tail t xbbi.tail xbbi.et
+ bb_tail t xbbq.tail xbbq.et
+ bb_follower f vcc xbbi.efp
+ bb_follower f vcc xbbi.efn
+ bb_follower f vcc xbbq.efp
+ bb_follower f vcc xbbq.efn
+ vref_tail t xvref.ec xvref.et
+ vref_cascode f xvref.rc xvref.ec
+ vref_follower f vcc xvref.ef
+ smp_tail t xsmp.xmr.tail xsmp.xmr.et
+ smp_tail t xsmp.xsr.tail xsmp.xsr.et
+ smp_tail t xsmp.xmf.tail xsmp.xmf.et
+ smp_tail t xsmp.xsf.tail xsmp.xsf.et
+ smp_tail t xsmp.xrt.tail xsmp.xrt.et
+ bias_ptat f pt xbias_ptat.e2
+ bias_helper f vcc ib_ctle
+ bias_helper f vcc ib_mixi
+ bias_helper f vcc ib_mixq
+ bias_helper f vcc ib_bbi
+ bias_helper f vcc ib_bbq
+ bias_helper f vcc ib_vref
+ bias_helper f vcc ib_smp
+ bias_helper f vcc ib_dmx
+ bias_reference f xbias_ctle.c xbias_ctle.e
+ bias_reference f xbias_mixi.c xbias_mixi.e
+ bias_reference f xbias_mixq.c xbias_mixq.e
+ bias_reference f xbias_bbi.c xbias_bbi.e
+ bias_reference f xbias_bbq.c xbias_bbq.e
+ bias_reference f xbias_vref.c xbias_vref.e
+ bias_reference f xbias_smp.c xbias_smp.e
+ bias_reference f xbias_dmx.c xbias_dmx.e )
* latch, data inputs, outputs
set latches = ( xmr yp yn xsmp.mrp xsmp.mrn xsr xsmp.mrp xsmp.mrn s0p s0n
+ xmf yp yn xsmp.mfp xsmp.mfn xsf xsmp.mfp xsmp.mfn xsmp.sfp xsmp.sfn
+ xrt xsmp.sfp xsmp.sfn s1p s1n )

* SAVED NODES
* every node the figures read
let k = 3
while k le $#devices
  set n = "$&k"
  let k = k + 1
  set m = "$&k"
  let k = k + 3
  save $devices[$n] $devices[$m]
end
foreach l xmr xsr xmf xsf xrt
  save xsmp.{$l}.ckbp xsmp.{$l}.ckbn xsmp.{$l}.sd xsmp.{$l}.sh xsmp.{$l}.tail
end
save yp yn s0p s0n s1p s1n xsmp.mrp xsmp.mrn xsmp.mfp xsmp.mfn xsmp.sfp xsmp.sfn
save xmixi.tail xmixq.tail clk thp thn ap an bp bn vdd vcc

let vref_sum = 0
tran 5p 35.1n
* windows: past the channel's delay, and past the boost step
let w = (time gt 1.5n)*(time lt 18n) + (time gt 19.3n)
let hide = 9*(1 - w)

let vce_max = 0
let vce_min_switch = 9
let vce_min_tail = 9
let vce_min_follower = 9
let stage_max = 0
let stage_min = 9
set stage = $devices[1]
let k = 1
repeat $#devices
  set n = "$&k"
  let k = k + 1
  set j = "$&k"
  let k = k + 1
  set c = "$&k"
  let k = k + 1
  set e = "$&k"
  let k = k + 1
  strcmp same $devices[$n] $stage
  if $same ne 0
    echo vce_max_$stage = $&stage_max
    echo vce_min_$stage = $&stage_min
    let stage_max = 0
    let stage_min = 9
    set stage = $devices[$n]
  end
  let vce = v($devices[$c]) - v($devices[$e])
  let high = vecmax(vce*w)
  let low = vecmin(vce + hide)
  let stage_max = most(stage_max, high)
  let stage_min = least(stage_min, low)
  let vce_max = most(vce_max, high)
  strcmp is_switch $devices[$j] s
  strcmp is_tail $devices[$j] t
  if $is_switch eq 0
    let vce_min_switch = least(vce_min_switch, low)
  end
  if $is_tail eq 0
    let vce_min_tail = least(vce_min_tail, low)
  end
  if $is_switch ne 0
    if $is_tail ne 0
      let vce_min_follower = least(vce_min_follower, low)
    end
  end
  if k gt $#devices
    break
  end
end
echo vce_max_$stage = $&stage_max
echo vce_min_$stage = $&stage_min

* SAMPLER LATCHES
* A switching device counts toward the least VCE while its own pair conducts
let stage_max = 0
let stage_min = 9
let k = 1
repeat 5
  set n = "$&k"
  set l = $latches[$n]
  let k = k + 1
  set n = "$&k"
  set dp = $latches[$n]
  let k = k + 1
  set n = "$&k"
  set dn = $latches[$n]
  let k = k + 1
  set n = "$&k"
  set qp = $latches[$n]
  let k = k + 1
  set n = "$&k"
  set qn = $latches[$n]
  let k = k + 1
  let ck = v(xsmp.{$l}.ckbp) - v(xsmp.{$l}.ckbn)
  let dd = v($dp) - v($dn)
  let hh = v($qp) - v($qn)
  let sd = v(xsmp.{$l}.sd)
  let sh = v(xsmp.{$l}.sh)
  let tl = v(xsmp.{$l}.tail)
  let low = vecmin(v($qn) - sd + 9*gate(ck, dd) + hide)
  let low = least(low, vecmin(v($qp) - sd + 9*gate(ck, -dd) + hide))
  let low = least(low, vecmin(v($qn) - sh + 9*gate(-ck, hh) + hide))
  let low = least(low, vecmin(v($qp) - sh + 9*gate(-ck, -hh) + hide))
  let low = least(low, vecmin(sd - tl + 9*gate(ck, 1) + hide))
  let low = least(low, vecmin(sh - tl + 9*gate(-ck, 1) + hide))
  let vce_min_switch = least(vce_min_switch, low)
  let stage_min = least(stage_min, low)
  let high = most(vecmax((v($qn) - sd)*w), vecmax((v($qp) - sd)*w))
  let high = most(high, most(vecmax((v($qn) - sh)*w), vecmax((v($qp) - sh)*w)))
  let high = most(high, most(vecmax((sd - tl)*w), vecmax((sh - tl)*w)))
  let stage_max = most(stage_max, high)
end
let vce_max = most(vce_max, stage_max)
echo vce_max_smp = $&stage_max
echo vce_min_smp = $&stage_min

let swing = v(yp) - v(yn)
let ctle_swing_vppd = vecmax(swing*w) - vecmin(swing*w)
echo ctle_swing_vppd = $&ctle_swing_vppd
echo vce_max = $&vce_max
echo vce_min_switch = $&vce_min_switch
echo vce_min_tail = $&vce_min_tail
echo vce_min_follower = $&vce_min_follower

* MIXER TAILS
* nMOS tails, which keep about 0.2 V of saturation: their least drain voltage
let vds_min_mix_tail = least(vecmin(v(xmixi.tail) + hide), vecmin(v(xmixq.tail) + hide))
echo vds_min_mix_tail = $&vds_min_mix_tail

* BASEBAND LEVEL
* a_rms = sqrt((var(a) + var(b)) / 2) at the comparator inputs over one pattern period at
* each boost. 127 bits hold 63.5 LO periods, so the baseband of PRBS7 turns sign every
* period and a one-period mean holds half a cycle of its slowest line (39 MHz): the
* variance is taken about the offset at rest, read before the data arrives.
* VREF as the comparators take it: just before each clk250 rise in the window at boost 0
* (the kickback pulls it down while they decide, and it recovers while they reset)
let vmid = vecmax(v(vdd))/2
let thd = v(thp) - v(thn)
let k = 2
repeat 3
  meas tran trise when v(clk)=$&vmid rise=$&k
  let tv = trise - 10p
  meas tran vr find thd at=$&tv
  let vref_sum = vref_sum + vr
  let k = k + 1
end
linearize v(ap) v(an) v(bp) v(bn) v(thp) v(thn)
let ad = v(ap) - v(an)
let bd = v(bp) - v(bn)
let rest = (time gt 0.1n)*(time lt 1n)
let w0 = (time ge 5.2n)*(time lt 17.9n)
let w7 = (time ge 22.4n)*(time lt 35.1n)
let a0 = mean(ad*rest)/mean(rest)
let b0 = mean(bd*rest)/mean(rest)
let a_rms_mv = 1000*sqrt(mean(((ad - a0)^2 + (bd - b0)^2)*w0)/(2*mean(w0)))
let a_rms_b7_mv = 1000*sqrt(mean(((ad - a0)^2 + (bd - b0)^2)*w7)/(2*mean(w7)))
let vref_mv = 1000*vref_sum/3
let vref_ratio = vref_mv/a_rms_mv
let cm_ab_v = mean((v(ap) + v(an) + v(bp) + v(bn))*w0)/(4*mean(w0))
let cm_th_v = mean((v(thp) + v(thn))*w0)/(2*mean(w0))
echo a_rms_mv = $&a_rms_mv
echo a_rms_b7_mv = $&a_rms_b7_mv
echo vref_mv = $&vref_mv
echo vref_ratio = $&vref_ratio
echo cm_ab_v = $&cm_ab_v
echo cm_th_v = $&cm_th_v
.endc
.end
