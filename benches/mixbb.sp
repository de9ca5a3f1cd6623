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
xbias iref pd pg vtt vcc vdd 0 bias
xbias_ctle ib_ctle pg iref pd vcc 0 bias_line
xbias_mixi ib_mixi pg iref pd vcc 0 bias_line
xbias_mixq ib_mixq pg iref pd vcc 0 bias_line
xbias_bbi ib_bbi pg iref pd vcc 0 bias_line
xbias_bbq ib_bbq pg iref pd vcc 0 bias_line
xbias_vref ib_vref pg iref pd vcc 0 bias_line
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
* 5 GHz upper level through 50 Ohm a side, tanh-limited sines with about 24 ps 10-90 %
* edges and no breakpoints. LO I is high (lop > lon) for 0 < t mod 200 ps < 100 ps, so
* LO I = sgn(sin(2 pi f_lo t)); LO Q lags it by 50 ps.
bloip loips 0 v = {vcc} - 0.2 + 0.15*tanh(3*sin(2*pi*{f_lo}*time))
bloin loins 0 v = {vcc} - 0.2 - 0.15*tanh(3*sin(2*pi*{f_lo}*time))
bloqp loqps 0 v = {vcc} - 0.2 - 0.15*tanh(3*cos(2*pi*{f_lo}*time))
bloqn loqns 0 v = {vcc} - 0.2 + 0.15*tanh(3*cos(2*pi*{f_lo}*time))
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
let w0 = 2*pi*5e9
let wd = 2*pi*200e6
let lvmax = 0
let vcemin = 10
let vcemax = 0
let vcelin = 10
let pap = 0
let pbp = 0
let gain = 0
let vref = 0
let psi = 0
let errors = 0
let unsure = 0
let margin = 1
let ripple = 0
let ripplepp = 0

* VREF PER CODE
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c0 = $&vr"
alterparam code0 = 1
alterparam code1 = 0
alterparam code2 = 0
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c1 = $&vr"
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c2 = $&vr"
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 0
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c3 = $&vr"
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 1
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c4 = $&vr"
alterparam code0 = 1
alterparam code1 = 0
alterparam code2 = 1
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c5 = $&vr"
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 1
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c6 = $&vr"
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
reset
op
let vr = 1000*(v(thp) - v(thn))
echo "vref_mv_c7 = $&vr"
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 0

* RUN 1: DC TONE AT F_LO, GAINS FROM 5 TO 7 NS
alterparam df = 0
reset
tran 2p 7n 5n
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
let vref = mean(v(thp) - v(thn))
let x = 1000*vref
echo "vref_mv_run = $&x"
let lvn = vecmax(v(vdd))
let lvn = max(lvn, max(vecmax(v(ap)), vecmax(v(an))))
let lvn = max(lvn, max(vecmax(v(bp)), vecmax(v(bn))))
let lvn = max(lvn, max(vecmax(v(dp)), vecmax(v(dn))))
let lvn = max(lvn, max(vecmax(v(sp)), vecmax(v(sn))))
let lvn = max(lvn, max(vecmax(v(thp)), vecmax(v(thn))))
let lvn = max(lvn, vecmax(v(xvref.up7)))
let lvn = max(lvn, vecmax(v(vdd) - v(ap)))
let lvn = max(lvn, vecmax(v(vdd) - v(an)))
let lvn = max(lvn, vecmax(v(vdd) - v(bp)))
let lvn = max(lvn, vecmax(v(vdd) - v(bn)))
let lvn = max(lvn, vecmax(v(vdd) - v(xvref.dn7)))
let lvn = max(lvn, max(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
let lvn = max(lvn, max(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
let lvn = max(lvn, max(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
let lvmax = max(lvmax, lvn)
let vq = vecmin(v(bbpi) - v(xmixi.ea))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.ea)))
let vq = min(vq, vecmin(v(bbpi) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.eb)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.eb)))
let vcemin = min(vcemin, vq)
let vl = vecmin(v(xmixi.ea) - v(xmixi.er1))
let vl = min(vl, vecmin(v(xmixi.eb) - v(xmixi.er5)))
let vl = min(vl, vecmin(v(xmixi.tail) - v(xmixi.et1)))
let vl = min(vl, vecmin(v(xbbi.cn) - v(xbbi.ei1)))
let vl = min(vl, vecmin(v(xbbi.cp) - v(xbbi.ei5)))
let vl = min(vl, vecmin(v(xbbi.tail) - v(xbbi.et)))
let vcelin = min(vcelin, vl)
let vx = max(vecmax(v(bbpi) - v(xmixi.ea)), vecmax(v(bbni) - v(xmixi.eb)))
let vx = max(vx, vecmax(v(xmixi.ea) - v(xmixi.er1)))
let vx = max(vx, vecmax(v(xmixi.tail) - v(xmixi.et1)))
let vx = max(vx, vecmax(v(vcc_mixi) - v(xmixi.efp)))
let vx = max(vx, vecmax(v(xmixi.efp) - v(xmixi.etfp)))
let vx = max(vx, vecmax(v(xbbi.cn) - v(xbbi.ei1)))
let vx = max(vx, vecmax(v(xbbi.tail) - v(xbbi.et)))
let vx = max(vx, vecmax(v(vcc_bbi) - v(xbbi.efp)))
let vx = max(vx, vecmax(v(xvref.rc) - v(xvref.ec)))
let vx = max(vx, vecmax(v(xvref.ec) - v(xvref.et)))
let vx = max(vx, vecmax(v(vcc_vref) - v(xvref.ef)))
let vcemax = max(vcemax, vx)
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
let psi = ph(a0 + j(b0))

* RUN 2: TONE AT F_LO + 200 MHZ, ONE BEAT FROM 3 TO 8 NS
alterparam df = 200e6
reset
tran 2p 8n 3n
let lvn = vecmax(v(vdd))
let lvn = max(lvn, max(vecmax(v(ap)), vecmax(v(an))))
let lvn = max(lvn, max(vecmax(v(bp)), vecmax(v(bn))))
let lvn = max(lvn, max(vecmax(v(dp)), vecmax(v(dn))))
let lvn = max(lvn, max(vecmax(v(sp)), vecmax(v(sn))))
let lvn = max(lvn, max(vecmax(v(thp)), vecmax(v(thn))))
let lvn = max(lvn, vecmax(v(xvref.up7)))
let lvn = max(lvn, vecmax(v(vdd) - v(ap)))
let lvn = max(lvn, vecmax(v(vdd) - v(an)))
let lvn = max(lvn, vecmax(v(vdd) - v(bp)))
let lvn = max(lvn, vecmax(v(vdd) - v(bn)))
let lvn = max(lvn, vecmax(v(vdd) - v(xvref.dn7)))
let lvn = max(lvn, max(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
let lvn = max(lvn, max(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
let lvn = max(lvn, max(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
let lvmax = max(lvmax, lvn)
let vq = vecmin(v(bbpi) - v(xmixi.ea))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.ea)))
let vq = min(vq, vecmin(v(bbpi) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.eb)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.eb)))
let vcemin = min(vcemin, vq)
let vl = vecmin(v(xmixi.ea) - v(xmixi.er1))
let vl = min(vl, vecmin(v(xmixi.eb) - v(xmixi.er5)))
let vl = min(vl, vecmin(v(xmixi.tail) - v(xmixi.et1)))
let vl = min(vl, vecmin(v(xbbi.cn) - v(xbbi.ei1)))
let vl = min(vl, vecmin(v(xbbi.cp) - v(xbbi.ei5)))
let vl = min(vl, vecmin(v(xbbi.tail) - v(xbbi.et)))
let vcelin = min(vcelin, vl)
let vx = max(vecmax(v(bbpi) - v(xmixi.ea)), vecmax(v(bbni) - v(xmixi.eb)))
let vx = max(vx, vecmax(v(xmixi.ea) - v(xmixi.er1)))
let vx = max(vx, vecmax(v(xmixi.tail) - v(xmixi.et1)))
let vx = max(vx, vecmax(v(vcc_mixi) - v(xmixi.efp)))
let vx = max(vx, vecmax(v(xmixi.efp) - v(xmixi.etfp)))
let vx = max(vx, vecmax(v(xbbi.cn) - v(xbbi.ei1)))
let vx = max(vx, vecmax(v(xbbi.tail) - v(xbbi.et)))
let vx = max(vx, vecmax(v(vcc_bbi) - v(xbbi.efp)))
let vx = max(vx, vecmax(v(xvref.rc) - v(xvref.ec)))
let vx = max(vx, vecmax(v(xvref.ec) - v(xvref.et)))
let vx = max(vx, vecmax(v(vcc_vref) - v(xvref.ef)))
let vcemax = max(vcemax, vx)
linearize v(ap) v(an) v(bp) v(bn)
let aa = v(ap) - v(an)
let bb = v(bp) - v(bn)
let pap = ph(mean(aa*cos(wd*time)) - j(mean(aa*sin(wd*time))))
let pbp = ph(mean(bb*cos(wd*time)) - j(mean(bb*sin(wd*time))))
let iq = pbp - pap
let iq = iq - 2*pi*floor((iq + pi)/(2*pi))
let x = 180*iq/pi
echo "iq_phase_deg = $&x"

* RUN 3: TONE AT F_LO - 200 MHZ
* The baseband poles' phase flips sign with df and cancels in the difference. What is
* left is the delay from the RF source to the switching quad less that from the LO
* source: an RF pulse is converted as if it arrived conv_delay_ps later.
alterparam df = -200e6
reset
tran 2p 8n 3n
let lvn = vecmax(v(vdd))
let lvn = max(lvn, max(vecmax(v(ap)), vecmax(v(an))))
let lvn = max(lvn, max(vecmax(v(bp)), vecmax(v(bn))))
let lvn = max(lvn, max(vecmax(v(dp)), vecmax(v(dn))))
let lvn = max(lvn, max(vecmax(v(sp)), vecmax(v(sn))))
let lvn = max(lvn, max(vecmax(v(thp)), vecmax(v(thn))))
let lvn = max(lvn, vecmax(v(xvref.up7)))
let lvn = max(lvn, vecmax(v(vdd) - v(ap)))
let lvn = max(lvn, vecmax(v(vdd) - v(an)))
let lvn = max(lvn, vecmax(v(vdd) - v(bp)))
let lvn = max(lvn, vecmax(v(vdd) - v(bn)))
let lvn = max(lvn, vecmax(v(vdd) - v(xvref.dn7)))
let lvn = max(lvn, max(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
let lvn = max(lvn, max(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
let lvn = max(lvn, max(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
let lvmax = max(lvmax, lvn)
let vq = vecmin(v(bbpi) - v(xmixi.ea))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.ea)))
let vq = min(vq, vecmin(v(bbpi) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.eb)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.eb)))
let vcemin = min(vcemin, vq)
let vl = vecmin(v(xmixi.ea) - v(xmixi.er1))
let vl = min(vl, vecmin(v(xmixi.eb) - v(xmixi.er5)))
let vl = min(vl, vecmin(v(xmixi.tail) - v(xmixi.et1)))
let vl = min(vl, vecmin(v(xbbi.cn) - v(xbbi.ei1)))
let vl = min(vl, vecmin(v(xbbi.cp) - v(xbbi.ei5)))
let vl = min(vl, vecmin(v(xbbi.tail) - v(xbbi.et)))
let vcelin = min(vcelin, vl)
let vx = max(vecmax(v(bbpi) - v(xmixi.ea)), vecmax(v(bbni) - v(xmixi.eb)))
let vx = max(vx, vecmax(v(xmixi.ea) - v(xmixi.er1)))
let vx = max(vx, vecmax(v(xmixi.tail) - v(xmixi.et1)))
let vx = max(vx, vecmax(v(vcc_mixi) - v(xmixi.efp)))
let vx = max(vx, vecmax(v(xmixi.efp) - v(xmixi.etfp)))
let vx = max(vx, vecmax(v(xbbi.cn) - v(xbbi.ei1)))
let vx = max(vx, vecmax(v(xbbi.tail) - v(xbbi.et)))
let vx = max(vx, vecmax(v(vcc_bbi) - v(xbbi.efp)))
let vx = max(vx, vecmax(v(xvref.rc) - v(xvref.ec)))
let vx = max(vx, vecmax(v(xvref.ec) - v(xvref.et)))
let vx = max(vx, vecmax(v(vcc_vref) - v(xvref.ef)))
let vcemax = max(vcemax, vx)
linearize v(ap) v(an)
let aa = v(ap) - v(an)
let pam = ph(mean(aa*cos(wd*time)) - j(mean(aa*sin(wd*time))))
let dd = pi - (pap - pam)
let dd = dd - 2*pi*floor((dd + pi)/(2*pi))
let x = 1e12*dd/(2*w0)
echo "conv_delay_ps = $&x"

* RUN 4: RIPPLE FOR A LONG RUN
* A long run after balanced data: the RF port steps from 0 to +0.3 V differential at 1 ns
* (the AC-coupled RF pair sees what it would see); over 7 to 10 ns the comparator inputs
* are detrended and their 5 GHz component taken.
alterparam df = 0
alterparam lf = 0.3
alterparam e0 = 0
alterparam e1 = 0
reset
tran 2p 10n 7n
let lvn = vecmax(v(vdd))
let lvn = max(lvn, max(vecmax(v(ap)), vecmax(v(an))))
let lvn = max(lvn, max(vecmax(v(bp)), vecmax(v(bn))))
let lvn = max(lvn, max(vecmax(v(dp)), vecmax(v(dn))))
let lvn = max(lvn, max(vecmax(v(sp)), vecmax(v(sn))))
let lvn = max(lvn, max(vecmax(v(thp)), vecmax(v(thn))))
let lvn = max(lvn, vecmax(v(xvref.up7)))
let lvn = max(lvn, vecmax(v(vdd) - v(ap)))
let lvn = max(lvn, vecmax(v(vdd) - v(an)))
let lvn = max(lvn, vecmax(v(vdd) - v(bp)))
let lvn = max(lvn, vecmax(v(vdd) - v(bn)))
let lvn = max(lvn, vecmax(v(vdd) - v(xvref.dn7)))
let lvn = max(lvn, max(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
let lvn = max(lvn, max(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
let lvn = max(lvn, max(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
let lvmax = max(lvmax, lvn)
let vq = vecmin(v(bbpi) - v(xmixi.ea))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.ea)))
let vq = min(vq, vecmin(v(bbpi) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.eb)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.eb)))
let vcemin = min(vcemin, vq)
let vl = vecmin(v(xmixi.ea) - v(xmixi.er1))
let vl = min(vl, vecmin(v(xmixi.eb) - v(xmixi.er5)))
let vl = min(vl, vecmin(v(xmixi.tail) - v(xmixi.et1)))
let vl = min(vl, vecmin(v(xbbi.cn) - v(xbbi.ei1)))
let vl = min(vl, vecmin(v(xbbi.cp) - v(xbbi.ei5)))
let vl = min(vl, vecmin(v(xbbi.tail) - v(xbbi.et)))
let vcelin = min(vcelin, vl)
let vx = max(vecmax(v(bbpi) - v(xmixi.ea)), vecmax(v(bbni) - v(xmixi.eb)))
let vx = max(vx, vecmax(v(xmixi.ea) - v(xmixi.er1)))
let vx = max(vx, vecmax(v(xmixi.tail) - v(xmixi.et1)))
let vx = max(vx, vecmax(v(vcc_mixi) - v(xmixi.efp)))
let vx = max(vx, vecmax(v(xmixi.efp) - v(xmixi.etfp)))
let vx = max(vx, vecmax(v(xbbi.cn) - v(xbbi.ei1)))
let vx = max(vx, vecmax(v(xbbi.tail) - v(xbbi.et)))
let vx = max(vx, vecmax(v(vcc_bbi) - v(xbbi.efp)))
let vx = max(vx, vecmax(v(xvref.rc) - v(xvref.ec)))
let vx = max(vx, vecmax(v(xvref.ec) - v(xvref.et)))
let vx = max(vx, vecmax(v(vcc_vref) - v(xvref.ef)))
let vcemax = max(vcemax, vx)
linearize v(ap) v(an) v(bp) v(bn)
let y = v(ap) - v(an)
let tm = mean(time)
let ym = mean(y)
let slope = mean((time - tm)*(y - ym))/mean((time - tm)^2)
let res = y - ym - slope*(time - tm)
let c5 = mean(res*cos(w0*time))
let s5 = mean(res*sin(w0*time))
let ripple = max(ripple, 2000*sqrt(c5^2 + s5^2))
let ripplepp = max(ripplepp, 1000*(vecmax(res) - vecmin(res)))
let y = v(bp) - v(bn)
let tm = mean(time)
let ym = mean(y)
let slope = mean((time - tm)*(y - ym))/mean((time - tm)^2)
let res = y - ym - slope*(time - tm)
let c5 = mean(res*cos(w0*time))
let s5 = mean(res*sin(w0*time))
let ripple = max(ripple, 2000*sqrt(c5^2 + s5^2))
let ripplepp = max(ripplepp, 1000*(vecmax(res) - vecmin(res)))
echo "ripple_mv = $&ripple"
echo "ripple_pp_mv = $&ripplepp"

* RUN 5: COMPARATOR DECISIONS
* The tone at f_lo is turned so that a = VREF + 3 mV and b = VREF - 3 mV, then from 9 ns
* negated; decisions at the clk edges of 7 ns and 15 ns.
alterparam lf = 0
let orient = 1
if sin(pap - pbp) lt 0
  let orient = -1
end
let ta = vref + 0.003
let tb = vref - 0.003
let theta = orient*(ph(ta + j(tb)) - psi)
let l1 = sqrt(ta^2 + tb^2)/gain
let l2 = -l1
alterparam phase = $&theta
alterparam e0 = $&l1
alterparam e1 = $&l2
reset
tran 2p 18n
let lvn = vecmax(v(vdd))
let lvn = max(lvn, max(vecmax(v(ap)), vecmax(v(an))))
let lvn = max(lvn, max(vecmax(v(bp)), vecmax(v(bn))))
let lvn = max(lvn, max(vecmax(v(dp)), vecmax(v(dn))))
let lvn = max(lvn, max(vecmax(v(sp)), vecmax(v(sn))))
let lvn = max(lvn, max(vecmax(v(thp)), vecmax(v(thn))))
let lvn = max(lvn, vecmax(v(xvref.up7)))
let lvn = max(lvn, vecmax(v(vdd) - v(ap)))
let lvn = max(lvn, vecmax(v(vdd) - v(an)))
let lvn = max(lvn, vecmax(v(vdd) - v(bp)))
let lvn = max(lvn, vecmax(v(vdd) - v(bn)))
let lvn = max(lvn, vecmax(v(vdd) - v(xvref.dn7)))
let lvn = max(lvn, max(vecmax(v(vdd) - v(xcap.xa)), vecmax(v(vdd) - v(xcap.oa))))
let lvn = max(lvn, max(vecmax(v(xcap.tail)), vecmax(v(xcap.ob))))
let lvn = max(lvn, max(vecmax(v(vdd) - v(q_ap)), vecmax(v(q_ap))))
let lvmax = max(lvmax, lvn)
let vq = vecmin(v(bbpi) - v(xmixi.ea))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.ea)))
let vq = min(vq, vecmin(v(bbpi) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbni) - v(xmixi.eb)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.ea)))
let vq = min(vq, vecmin(v(bbpq) - v(xmixq.eb)))
let vq = min(vq, vecmin(v(bbnq) - v(xmixq.eb)))
let vcemin = min(vcemin, vq)
let vl = vecmin(v(xmixi.ea) - v(xmixi.er1))
let vl = min(vl, vecmin(v(xmixi.eb) - v(xmixi.er5)))
let vl = min(vl, vecmin(v(xmixi.tail) - v(xmixi.et1)))
let vl = min(vl, vecmin(v(xbbi.cn) - v(xbbi.ei1)))
let vl = min(vl, vecmin(v(xbbi.cp) - v(xbbi.ei5)))
let vl = min(vl, vecmin(v(xbbi.tail) - v(xbbi.et)))
let vcelin = min(vcelin, vl)
let vx = max(vecmax(v(bbpi) - v(xmixi.ea)), vecmax(v(bbni) - v(xmixi.eb)))
let vx = max(vx, vecmax(v(xmixi.ea) - v(xmixi.er1)))
let vx = max(vx, vecmax(v(xmixi.tail) - v(xmixi.et1)))
let vx = max(vx, vecmax(v(vcc_mixi) - v(xmixi.efp)))
let vx = max(vx, vecmax(v(xmixi.efp) - v(xmixi.etfp)))
let vx = max(vx, vecmax(v(xbbi.cn) - v(xbbi.ei1)))
let vx = max(vx, vecmax(v(xbbi.tail) - v(xbbi.et)))
let vx = max(vx, vecmax(v(vcc_bbi) - v(xbbi.efp)))
let vx = max(vx, vecmax(v(xvref.rc) - v(xvref.ec)))
let vx = max(vx, vecmax(v(xvref.ec) - v(xvref.et)))
let vx = max(vx, vecmax(v(vcc_vref) - v(xvref.ef)))
let vcemax = max(vcemax, vx)
let a_d = v(ap) - v(an)
let b_d = v(bp) - v(bn)
let d_d = v(dp) - v(dn)
let s_d = v(sp) - v(sn)
let th_d = v(thp) - v(thn)
let te = 7e-9
let tq = te + 2.5e-9
meas tran ma find a_d at=$&te
meas tran mb find b_d at=$&te
meas tran md find d_d at=$&te
meas tran ms find s_d at=$&te
meas tran mt find th_d at=$&te
meas tran qap find v(q_ap) at=$&tq
let xi = ma - mt
let errors = errors + ((xi gt 0.001) and (qap lt 0.6)) + ((xi lt -0.001) and (qap gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qan find v(q_an) at=$&tq
let xi = -ma - mt
let errors = errors + ((xi gt 0.001) and (qan lt 0.6)) + ((xi lt -0.001) and (qan gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qbp find v(q_bp) at=$&tq
let xi = mb - mt
let errors = errors + ((xi gt 0.001) and (qbp lt 0.6)) + ((xi lt -0.001) and (qbp gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qbn find v(q_bn) at=$&tq
let xi = -mb - mt
let errors = errors + ((xi gt 0.001) and (qbn lt 0.6)) + ((xi lt -0.001) and (qbn gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qd find v(q_d) at=$&tq
let xi = md
let errors = errors + ((xi gt 0.001) and (qd lt 0.6)) + ((xi lt -0.001) and (qd gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
meas tran qs find v(q_s) at=$&tq
let xi = ms
let errors = errors + ((xi gt 0.001) and (qs lt 0.6)) + ((xi lt -0.001) and (qs gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let te = 15e-9
let tq = te + 2.5e-9
meas tran ma find a_d at=$&te
meas tran mb find b_d at=$&te
meas tran md find d_d at=$&te
meas tran ms find s_d at=$&te
meas tran mt find th_d at=$&te
meas tran qap find v(q_ap) at=$&tq
let xi = ma - mt
let errors = errors + ((xi gt 0.001) and (qap lt 0.6)) + ((xi lt -0.001) and (qap gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qan find v(q_an) at=$&tq
let xi = -ma - mt
let errors = errors + ((xi gt 0.001) and (qan lt 0.6)) + ((xi lt -0.001) and (qan gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qbp find v(q_bp) at=$&tq
let xi = mb - mt
let errors = errors + ((xi gt 0.001) and (qbp lt 0.6)) + ((xi lt -0.001) and (qbp gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qbn find v(q_bn) at=$&tq
let xi = -mb - mt
let errors = errors + ((xi gt 0.001) and (qbn lt 0.6)) + ((xi lt -0.001) and (qbn gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let margin = min(margin, abs(xi))
meas tran qd find v(q_d) at=$&tq
let xi = md
let errors = errors + ((xi gt 0.001) and (qd lt 0.6)) + ((xi lt -0.001) and (qd gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
meas tran qs find v(q_s) at=$&tq
let xi = ms
let errors = errors + ((xi gt 0.001) and (qs lt 0.6)) + ((xi lt -0.001) and (qs gt 0.6))
let unsure = unsure + (abs(xi) le 0.001)
let x = 1000*margin
echo "cmp_errors = $&errors"
echo "cmp_unsure = $&unsure"
echo "cmp_margin_mv = $&x"

* HEADROOM AND LV FIGURES OVER ALL RUNS
echo "lv_vmax = $&lvmax"
echo "vce_min = $&vcemin"
echo "vce_max = $&vcemax"
echo "vce_min_linear = $&vcelin"
.endc
.end
