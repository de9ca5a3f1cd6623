bias bench: line voltages, mirrored tails, vtt, device VCE, power-down, settling from power-up
.param pdon=0
.param ramp=0

* SUPPLIES
* ramp=1 raises both supplies from 0 in 0.5 ns, as the lane's power-up does
vvcc vcc 0 pwl(0 {vcc*(1-ramp)} 0.5n {vcc})
vcell vcc vccbias 0
vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 0.5n {vdd})
vcellv vdd vddbias 0
iref vcc iref 50u
vpd pdsrc 0 {vdd*pdon}
rpd pdsrc pd 1k

xdut iref pd pg vtt vccbias vddbias 0 bias
xdut_ptat pt pg pd vccbias 0 ptat
xdut_ctle ib_ctle pg iref pd vccbias 0 bias_line
xdut_mixi ib_mixi pt iref pd vccbias 0 bias_line
xdut_mixq ib_mixq pt iref pd vccbias 0 bias_line
xdut_bbi ib_bbi pt iref pd vccbias 0 bias_line
xdut_bbq ib_bbq pt iref pd vccbias 0 bias_line
xdut_vref ib_vref pt iref pd vccbias 0 bias_line
xdut_vco ib_vco pg iref pd vccbias 0 bias_line
xdut_dac ib_dac pg iref pd vccbias 0 bias_line
xdut_clkbuf ib_clkbuf pg iref pd vccbias 0 bias_line
xdut_pii ib_pii pg iref pd vccbias 0 bias_line
xdut_piq ib_piq pg iref pd vccbias 0 bias_line
xdut_pick ib_pick pg iref pd vccbias 0 bias_line
xdut_smp ib_smp pg iref pd vccbias 0 bias_line
xdut_div ib_div pg iref pd vccbias 0 bias_line
xdut_dmx ib_dmx pg iref pd vccbias 0 bias_line
xdut_c2c ib_c2c pg iref pd vccbias 0 bias_line

* TEST TAILS
* The CTLE's full tail (120 units) on its line and a single unit on the sampler
* line, collectors at 1.2 V as in a CML stack: a collector at vcc would put the
* test device past BVCEO, and its avalanche current would drive the line.
xqt ct ib_ctle et 0 npn13G2 Nx=10 m=12
xret et 0 0 rppd w=1u l=7u m=120
vct vtail ct 0
xqu cu ib_smp eu 0 npn13G2 Nx=1
xreu eu 0 0 rppd w=1u l=7u
vcu vtail cu 0
vtail vtail 0 1.2

.control
set num_threads=1
set lines = ( ctle mixi mixq bbi bbq vref vco dac clkbuf pii piq pick smp div dmx c2c )

* OPERATING POINT
op
let lines = vector(16)
let helper = vector(16)
let reference = vector(16)
let n = 0
set final = ( )
foreach line $lines
  let lines[n] = v(ib_$line)
  let x = v(ib_$line)
  set final = ( $final $&x )
  let helper[n] = v(vcc) - v(ib_$line)
  let reference[n] = v(xdut_{$line}.c) - v(xdut_{$line}.e)
  let n = n + 1
end
let ib_min_v = vecmin(lines)
let ib_max_v = vecmax(lines)
let vce_max_helper = vecmax(helper)
let vce_min_helper = vecmin(helper)
let vce_max_reference = vecmax(reference)
let vce_min_reference = vecmin(reference)
let vtt_v = v(vtt)
let vtt_offset_v = v(vcc) - v(vtt)
let tail_ma = abs(1000*i(vct))
let tail_error_pct = 100*(tail_ma/6.0 - 1)
let unit_ua = abs(1e6*i(vcu))
let bias_ma = abs(1000*i(vcell)) + abs(1000*i(vcellv))
echo ib_min_v = $&ib_min_v
echo ib_max_v = $&ib_max_v
echo vce_max_helper = $&vce_max_helper
echo vce_min_helper = $&vce_min_helper
echo vce_max_reference = $&vce_max_reference
echo vce_min_reference = $&vce_min_reference
echo vtt_v = $&vtt_v
echo vtt_offset_v = $&vtt_offset_v
echo tail_ma = $&tail_ma
echo tail_error_pct = $&tail_error_pct
echo unit_ua = $&unit_ua
echo bias_ma = $&bias_ma
set tailon = "$&tail_ma"
set uniton = "$&unit_ua"

* SETTLING FROM POWER-UP
* Settled is the last instant a line lies 1 % or more from its operating point;
* the run is long enough that a line still moving at its end reads its length.
alterparam ramp=1
reset
tran 0.1n 200n
let settle = 0
let n = 1
foreach line $lines
  set k = "$&n"
  let away = abs(v(ib_$line)/$final[$k] - 1) ge 0.01
  let last = vecmax(away*time)
  let settle = (last gt settle)*last + (last le settle)*settle
  let n = n + 1
end
let bias_settle_ns = 1e9*settle
let away = abs(abs(i(vct))/(1e-3*$tailon) - 1) ge 0.01
let tail_settle_ns = 1e9*vecmax(away*time)
echo bias_settle_ns = $&bias_settle_ns
echo tail_settle_ns = $&tail_settle_ns

* POWER-DOWN
alterparam ramp=0
alterparam pdon=1
reset
op
let pd_tail_pct = 100*abs(1000*i(vct))/$tailon
let pd_unit_pct = 100*abs(1e6*i(vcu))/$uniton
let pd_ib_max_v = vecmax(v(ib_ctle))
let pd_bias_ma = abs(1000*i(vcell)) + abs(1000*i(vcellv))
echo pd_tail_pct = $&pd_tail_pct
echo pd_unit_pct = $&pd_unit_pct
echo pd_ib_ctle_v = $&pd_ib_max_v
echo pd_bias_ma = $&pd_bias_ma
.endc
.end
