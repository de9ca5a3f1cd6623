bias bench: line voltages, mirrored tails, vtt, supply current, power-down
.param pdon=0

* SUPPLIES
vvcc vcc 0 {vcc}
vcell vcc vccbias 0
vvdd vdd 0 {vdd}
vcellv vdd vddbias 0
iref vcc iref 50u
vpd pdsrc 0 {vdd*pdon}
rpd pdsrc pd 1k

xdut iref pd ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf
+ ib_pii ib_piq ib_pick ib_smp ib_div ib_dmx ib_c2c vtt vccbias vddbias 0 bias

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
op
let lines = vector(16)
let lines[0] = v(ib_ctle)
let lines[1] = v(ib_mixi)
let lines[2] = v(ib_mixq)
let lines[3] = v(ib_bbi)
let lines[4] = v(ib_bbq)
let lines[5] = v(ib_vref)
let lines[6] = v(ib_vco)
let lines[7] = v(ib_dac)
let lines[8] = v(ib_clkbuf)
let lines[9] = v(ib_pii)
let lines[10] = v(ib_piq)
let lines[11] = v(ib_pick)
let lines[12] = v(ib_smp)
let lines[13] = v(ib_div)
let lines[14] = v(ib_dmx)
let lines[15] = v(ib_c2c)
let ib_min_v = vecmin(lines)
let ib_max_v = vecmax(lines)
let vtt_v = v(vtt)
let vtt_offset_v = v(vcc) - v(vtt)
let tail_ma = abs(1000*i(vct))
let tail_error_pct = 100*(tail_ma/6.0 - 1)
let unit_ua = abs(1e6*i(vcu))
let bias_ma = abs(1000*i(vcell)) + abs(1000*i(vcellv))
echo ib_min_v = $&ib_min_v
echo ib_max_v = $&ib_max_v
echo vtt_v = $&vtt_v
echo vtt_offset_v = $&vtt_offset_v
echo tail_ma = $&tail_ma
echo tail_error_pct = $&tail_error_pct
echo unit_ua = $&unit_ua
echo bias_ma = $&bias_ma
set tailon = "$&tail_ma"
set uniton = "$&unit_ua"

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
