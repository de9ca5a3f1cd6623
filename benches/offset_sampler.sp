offset bench, sampler: input-referred offset of both flip-flops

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

* SAMPLER DATA
* DC at the CTLE's output common mode through its 133 Ohm load; the control block sets
* the differential input
vdp dps 0 {vcc-0.2}
vdn dns 0 {vcc-0.2}
rdp dps dp 133
rdn dns dn 133

* SAMPLER CLOCK
* As in the sampler bench: 5 GHz, vcc to vcc - 0.3 V a side through 50 Ohm, 25 ps edges,
* rising crossings at 50 ps + k x 200 ps. The clock starts low, so that the latches leave
* the operating point decided.
vckp ckps 0 pulse({vcc-0.3} {vcc} 37.5p 25p 25p 75p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 37.5p 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50

* SAMPLER
xsmp dp dn ckp ckn s0p s0n s1p s1n ib_smp vcc 0 sampler

* SAMPLER LOADS
* The first demux14 stage: two dlatch data inputs on each output, clocks held.
vck2p ck2p 0 {vcc}
vck2n ck2n 0 {vcc-0.3}
xa0 s0p s0n ck2n ck2p a0p a0n ib_dmx vcc 0 dlatch
xb0 s0p s0n ck2p ck2n b0p b0n ib_dmx vcc 0 dlatch
xa1 s1p s1n ck2n ck2p a1p a1n ib_dmx vcc 0 dlatch
xb1 s1p s1n ck2p ck2n b1p b1n ib_dmx vcc 0 dlatch
cwa0p a0p 0 10f
cwa0n a0n 0 10f
cwb0p b0p 0 10f
cwb0n b0n 0 10f
cwa1p a1p 0 10f
cwa1n a1n 0 10f
cwb1p b1p 0 10f
cwb1n b1n 0 10f

.control
set num_threads=1
save v(vcc) v(s0p) v(s0n) v(s1p) v(s1n)

* SCHEDULE
* Steps of four CK periods from 1.2 ns: two with the input preset to -40 mV or +40 mV, then
* two with the trial input. The sampler needs the 5 ps step limit: at 20 ps its latches
* stop the run on a NaN.
let nstep = 9
let ts = 1.2e-9
let tend = ts + 4*nstep*800e-12 + 50e-12
stop when time > $&ts
tran 5p $&tend 0 5p
let vccv = v(vcc)[0]

* SEARCH
* A flip-flop's threshold depends on its previous decision (the slave's kick at the
* master's sampling instant), so each is searched from a preset 0 and from a preset 1.
* Bisection over +-32 mV; only the first decision on the trial input counts: q0 100 ps
* after the first rise, q1 200 ps after the first fall, when the retime latch has passed it.
foreach edge 0 1
  foreach preset 0 1
    let lo = -0.032
    let hi = 0.032
    let lo_seen = 0
    let hi_seen = 0
    repeat 9
      let level = vccv - 0.2 + (2*$preset - 1)*0.02
      alter vdp dc = $&level
      let level = vccv - 0.2 - (2*$preset - 1)*0.02
      alter vdn dc = $&level
      let tstep = ts
      let ts = ts + 400e-12
      delete all
      stop when time > $&ts
      resume
      let mid = (lo + hi)/2
      let level = vccv - 0.2 + mid/2
      alter vdp dc = $&level
      let level = vccv - 0.2 - mid/2
      alter vdn dc = $&level
      let ts = ts + 400e-12
      delete all
      stop when time > $&ts
      resume
      if $edge eq 0
        let tread = tstep + 550e-12
        let w = (time gt (tread - 10e-12)) and (time lt (tread + 10e-12))
        let q = mean((v(s0p) - v(s0n))*w)/mean(w)
      else
        let tread = tstep + 750e-12
        let w = (time gt (tread - 10e-12)) and (time lt (tread + 10e-12))
        let q = mean((v(s1p) - v(s1n))*w)/mean(w)
      end
      if q gt 0
        let hi = mid
        let hi_seen = 1
      else
        let lo = mid
        let lo_seen = 1
      end
    end
    let lo = 1000*lo
    let hi = 1000*hi
    let seen = lo_seen*hi_seen
    if $edge eq 0
      echo "rise_from{$preset}_lo_mv = $&lo"
      echo "rise_from{$preset}_hi_mv = $&hi"
      echo "rise_from{$preset}_seen = $&seen"
    else
      echo "fall_from{$preset}_lo_mv = $&lo"
      echo "fall_from{$preset}_hi_mv = $&hi"
      echo "fall_from{$preset}_seen = $&seen"
    end
  end
end
.endc
.end
