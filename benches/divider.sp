divider bench: both dividers at the top band, loaded as in the receiver
.include ../circuits/sampler.sp
.include ../circuits/div2.sp
.include ../circuits/demux14.sp

.param ckper=149.25p
.param ckrise=25p

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_smp ib_smp pg iref pd vcc 0 bias_line
xbias_div ib_div pg iref pd vcc 0 bias_line
xbias_dmx ib_dmx pg iref pd vcc 0 bias_line
xbias_c2c ib_c2c pg iref pd vcc 0 bias_line

* CLOCK
* CK through 50 ohm a side with 25 ps edges, starting at its mid level, as in bench demux;
* the sampler is kept on CK as its load, since it slows CK's edges more than the divider.
vckp ckps 0 pwl(0 {vcc-0.15} {50p-ckrise/2} {vcc-0.15} {50p+ckrise/2} {vcc}
+ {50p+ckper/2-ckrise/2} {vcc} {50p+ckper/2+ckrise/2} {vcc-0.3} {50p+ckper-ckrise/2} {vcc-0.3}
+ {50p+ckper+ckrise/2} {vcc} r={50p+ckrise/2})
vckn ckns 0 pwl(0 {vcc-0.15} {50p-ckrise/2} {vcc-0.15} {50p+ckrise/2} {vcc-0.3}
+ {50p+ckper/2-ckrise/2} {vcc-0.3} {50p+ckper/2+ckrise/2} {vcc} {50p+ckper-ckrise/2} {vcc}
+ {50p+ckper+ckrise/2} {vcc-0.3} r={50p+ckrise/2})
rckp ckps ckp 50
rckn ckns ckn 50

* LOADS
* Data held at a one. CK drives the sampler; CK/2 the second divider and demux14's
* first stage; CK/4 demux14's second stage and its converter, which drives demux15's
* CK buffer. The data converters load only demux14's outputs and are left out.
vdp dps 0 {vcc}
vdn dns 0 {vcc-0.3}
rdp dps dp 50
rdn dns dn 50
xsmp dp dn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler
xdmx s0p s0n s1p s1n c2p c2n c4p c4n o0p o0n o1p o1n o2p o2n o3p o3n
+ o4p o4n o5p o5n o6p o6n o7p o7n ib_dmx vcc 0 demux14
xc2cck c4p c4n ck4 ib_c2c vcc vdd 0 cml2cmos
xldckn ldck ck4 0 0 sg13_lv_nmos w=2u l=0.13u
xldckp ldck ck4 vdd vdd sg13_lv_pmos w=4u l=0.13u
cldck ldck 0 5f

* DEVICE UNDER TEST
xdiv1 ckn ckp c2p c2n ib_div vcc 0 div2
xdiv2 c2p c2n c4p c4n ib_div vcc 0 div2

* KLU with gmin steps of a factor of 2, as in bench demux: the operating point of each
* frequency's run takes fewer iterations, and every crossing interval stays within 0.2 ps
.options gminfactor=2 klu

.control
set num_threads=1

* DIVIDERS AT THE TOP BAND
* CK at 6.7 and 8.4 GHz: every crossing of ck2 must follow one CK period after the
* last, and of ck4 two, from 1.2 ns on.
set divides = 1
foreach per 149.25p 119.05p
  alterparam ckper = $per
  reset
  tran 2p 3n 1.2n 5p
  linearize v(c2p) v(c2n) v(c4p) v(c4n)
  let n1 = length(time)-1
  let t1 = time[0,n1-1]
  let t2 = time[1,n1]
  let ix = vector(n1)+1
* a run that fails leaves the first product unset, so div_ok stays 0
  let div_ok = 0
  let div_ok = $divides*(vecmax(v(c4p)-v(c4n)) gt 0.1)
  foreach c 2 4
    let x = v(c{$c}p)-v(c{$c}n)
    let x1 = x[0,n1-1]
    let x2 = x[1,n1]
    let cr = (x1 lt 0) ne (x2 lt 0)
    let cx = t1-x1*(t2-t1)/(x2-x1+1-cr)
    let cum = floor(avg(cr)*ix+0.5)
    let ncr = cum[n1-1]
    let div_ok = div_ok*((ncr ge 3)+($c eq 2) gt 0)
    let tlast = 0
    let m = 0
    while m lt ncr
      let sel = cr*(cum eq m+1)
      let tc = vecmax(cx*sel-10*(1-sel))
      if m gt 0
        let dt = (tc-tlast)/$per
        let div_ok = div_ok*(dt gt 0.4*$c)*(dt lt 0.6*$c)
      end
      let tlast = tc
      let m = m+1
    end
  end
  set divides = "$&div_ok"
end
let div_fmax_ok = $divides
print div_fmax_ok
.endc
.end
