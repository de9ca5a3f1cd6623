ctle bench: response per boost code, squelch, operating point
.param code=0
.include ../circuits/sampler.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vctle vcc vccctle 0
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_ptat pt pg pd vcc 0 ptat
* All sixteen lines, as in bench rl, which has the same loads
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

* SOURCE
* Floating on vtt, 50 ohm a side, as an AC-coupled driver would be.
vsp sp vtt dc 0 ac 0.5 sin(0 0.05 1e9)
vsn sn vtt dc 0 ac -0.5 sin(0 -0.05 1e9)
rsp sp padp 50
rsn sn padn 50
xterm padp padn rxp rxn vtt vcc 0 term
vip rxp inp 0
vin rxn inn 0

* CONTROL BITS
vb0 b0 0 {vcc*(code-2*floor(code/2))}
vb1 b1 0 {vcc*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vcc*floor(code/4)}
vsq sq 0 pwl(0 0 5n 0 5.03n {vcc})
rb0 b0 b0h 1k
rb1 b1 b1h 1k
rb2 b2 b2h 1k
rsq sq sqh 1k

xdut inp inn outp outn b0h b1h b2h sqh ib_ctle vccctle 0 ctle

* LOAD: SAMPLER AND TWO MIXERS, CLOCKS HELD AT UPPER LEVEL
vckp ckp 0 {vcc-0.05}
vckn ckn 0 {vcc-0.35}
xsmp outp outn ckp ckn q0p q0n q1p q1n ib_smp vcc 0 sampler
xmixi outp outn ckp ckn bbip bbin ib_mixi vcc 0 mixer
xmixq outp outn ckn ckp bbqp bbqn ib_mixq vcc 0 mixer
* The latched sampler has several near-balanced DC solutions: a guess latches it, as in bench rl.
.nodeset v(xsmp.mrp)={vcc-0.05} v(xsmp.mrn)={vcc-0.35} v(q0p)={vcc-0.05} v(q0n)={vcc-0.35}
+ v(xsmp.mfp)={vcc-0.05} v(xsmp.mfn)={vcc-0.35} v(xsmp.sfp)={vcc-0.05} v(xsmp.sfn)={vcc-0.35}
+ v(q1p)={vcc-0.05} v(q1n)={vcc-0.35}

.control
set num_threads=1
op
let vce_sw = vector(4)
let vce_sw[0] = v(xdut.o1n) - v(xdut.e1p)
let vce_sw[1] = v(xdut.o1p) - v(xdut.e1n)
let vce_sw[2] = v(outn) - v(xdut.e2p)
let vce_sw[3] = v(outp) - v(xdut.e2n)
let vce_tail = vector(4)
let vce_tail[0] = v(xdut.e1p) - v(xdut.t1p)
let vce_tail[1] = v(xdut.e1n) - v(xdut.t1n)
let vce_tail[2] = v(xdut.e2p) - v(xdut.t2p)
let vce_tail[3] = v(xdut.e2n) - v(xdut.t2n)
let vce_min = vecmin(vce_sw)
let vce_max = vecmax(vce_sw)
let tail_vce_min = vecmin(vce_tail)
let ctle_ma = abs(1000*i(vctle))
let ctle_cm_v = (v(outp) + v(outn))/2
let ctle_in_cm_v = (v(inp) + v(inn))/2
echo vce_min = $&vce_min
echo vce_max = $&vce_max
echo tail_vce_min = $&tail_vce_min
echo ctle_ma = $&ctle_ma
echo ctle_cm_v = $&ctle_cm_v
echo ctle_in_cm_v = $&ctle_in_cm_v

foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac dec 50 1e7 1e11
  let g = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let cin = imag(i(vip)/v(inp))/(2*pi*frequency)
  meas ac gdc find g at=1e8
  meas ac g2 find g at=2e9
  meas ac g5 find g at=5e9
  meas ac gpk max g from=1e7 to=2e10
  meas ac cin5 find cin at=5e9
  let boost = g5 - gdc
  let peak = gpk - gdc
  echo ctle_dc_db_b$c = $&gdc
  echo ctle_boost_db_b$c = $&boost
  echo ctle_peak_db_b$c = $&peak
  if $c = 7
    let cin_ff = cin5*1e15
    echo ctle_cin_ff = $&cin_ff
  end
  if $c = 0
    let flat = g2 - gdc
    let dev = abs(g - gdc)
    meas ac fbw when dev=3 cross=1
    let bw = fbw/1e9
    echo ctle_flat_db_b0 = $&flat
    echo ctle_bw3_ghz_b0 = $&bw
  end
end

* SQUELCH
* The squelched operating point alone does not converge with the sampler and
* mixer loads, so squelch is stepped in a transient from the working point.
alterparam code=0
reset
tran 2p 10n
let vod = v(outp) - v(outn)
meas tran ppon pp vod from=3n to=5n
meas tran ppsq pp vod from=8n to=10n
let supp = 20*log10(ppon/ppsq)
echo ctle_squelch_db = $&supp
.endc
.end
