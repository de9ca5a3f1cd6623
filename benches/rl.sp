rl bench: differential return loss of pads, ESD, termination and CTLE input
.param code=0
.include ../circuits/sampler.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_ptat pt pg pd vcc 0 ptat
* All sixteen lines: with the four it feeds the operating point failed at ff_cold (below).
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

* PORT
* 100 ohm differential, floating on vtt
vsp sp vtt dc 0 ac 0.5
vsn sn vtt dc 0 ac -0.5
rsp sp padp 50
rsn sn padn 50
xterm padp padn rxp rxn vtt vcc 0 term

* CONTROL BITS
vb0 b0 0 {vcc*(code-2*floor(code/2))}
vb1 b1 0 {vcc*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vcc*floor(code/4)}
vsq sq 0 0
rb0 b0 b0h 1k
rb1 b1 b1h 1k
rb2 b2 b2h 1k
rsq sq sqh 1k

xctle rxp rxn outp outn b0h b1h b2h sqh ib_ctle vcc 0 ctle

* LOAD: SAMPLER AND TWO MIXERS, CLOCKS HELD AT UPPER LEVEL
vckp ckp 0 {vcc-0.05}
vckn ckn 0 {vcc-0.35}
xsmp outp outn ckp ckn q0p q0n q1p q1n ib_smp vcc 0 sampler
xmixi outp outn ckp ckn bbip bbin ib_mixi vcc 0 mixer
xmixq outp outn ckn ckp bbqp bbqn ib_mixq vcc 0 mixer

* The latched sampler loading the CTLE has several near-balanced DC solutions, and
* dynamic gmin stepping with the default factor of 10 fails to find one at tt.
.options gminfactor=3
* With the bias cell split into lines it found none at tt either, until the latches were
* guessed latched.
.nodeset v(xsmp.mrp)={vcc-0.05} v(xsmp.mrn)={vcc-0.35} v(q0p)={vcc-0.05} v(q0n)={vcc-0.35}
+ v(xsmp.mfp)={vcc-0.05} v(xsmp.mfn)={vcc-0.35} v(xsmp.sfp)={vcc-0.05} v(xsmp.sfn)={vcc-0.35}
+ v(q1p)={vcc-0.05} v(q1n)={vcc-0.35}

.control
set num_threads=1
* lowest and highest boost: the input capacitance grows with the code
foreach c 0 7
  alterparam code=$c
  reset
  ac dec 50 1e7 5e9
  let idiff = (v(sp) - v(padp) - v(sn) + v(padn))/100
  let zdiff = (v(padp) - v(padn))/idiff
  let rl = -db((zdiff - 100)/(zdiff + 100))
  meas ac rlmin min rl
  meas ac rl5 find rl at=5e9
  let zlow = real(zdiff[0])
  echo rl_min_db_b$c = $&rlmin
  echo rl_5ghz_db_b$c = $&rl5
  echo rl_zdiff_low_ohm_b$c = $&zlow
  if $c = 0
    set rl0 = "$&rlmin"
  end
end
let rl_min_db = rlmin
if $rl0 < rlmin
  let rl_min_db = $rl0
end
echo rl_min_db = $&rl_min_db
.endc
.end
