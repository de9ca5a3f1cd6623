demux15 bench: nine cml2cmos, demux15 and two lsh

* SUPPLIES
* Separate sources so that each block's current is read alone
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccc vccc 0 {vcc}
vvddc vddc 0 {vdd}
vvddd vddd 0 {vdd}

* BIAS
iref vcc iref 50u
vpd pd 0 0
xbias iref pd ib_ctle ib_mixi ib_mixq ib_bbi ib_bbq ib_vref ib_vco ib_dac ib_clkbuf
+ ib_pii ib_piq ib_pick ib_smp ib_div ib_dmx ib vtt vcc vdd 0 bias

* CK/4, UPPER LEVEL, 50 OHM PER SIDE
* Rising crossings at 2 ns + n x 800 ps
vckp sckp 0 pulse({vcc-0.36} {vcc-0.04} 1.98n 40p 40p 360p 800p)
vckn sckn 0 pulse({vcc-0.04} {vcc-0.36} 1.98n 40p 40p 360p 800p)
rckp sckp ckp 50
rckn sckn ckn 50
xc2cck ckp ckn ck4 ib vccc vddc 0 cml2cmos

* DATA LANES, UPPER LEVEL, 50 OHM PER SIDE
* As from demux14: bit n of d4 to d7 is centred on the n-th CK/4 rising edge and
* bit n of d0 to d3 half a period earlier, on the fall before it. 20 alternating
* bits, so that every output toggles at every launch, then PRBS7 per lane.
vd0p sd0p 0 pwl(0n {vcc-0.36} 1.98n {vcc-0.36} 2.02n {vcc-0.04} 2.78n {vcc-0.04} 2.82n {vcc-0.36}
+ 3.58n {vcc-0.36} 3.62n {vcc-0.04} 4.38n {vcc-0.04} 4.42n {vcc-0.36} 5.18n {vcc-0.36}
+ 5.22n {vcc-0.04} 5.98n {vcc-0.04} 6.02n {vcc-0.36} 6.78n {vcc-0.36} 6.82n {vcc-0.04}
+ 7.58n {vcc-0.04} 7.62n {vcc-0.36} 8.38n {vcc-0.36} 8.42n {vcc-0.04} 9.18n {vcc-0.04}
+ 9.22n {vcc-0.36} 9.98n {vcc-0.36} 10.02n {vcc-0.04} 10.78n {vcc-0.04} 10.82n {vcc-0.36}
+ 11.58n {vcc-0.36} 11.62n {vcc-0.04} 12.38n {vcc-0.04} 12.42n {vcc-0.36} 13.18n {vcc-0.36}
+ 13.22n {vcc-0.04} 13.98n {vcc-0.04} 14.02n {vcc-0.36} 14.78n {vcc-0.36} 14.82n {vcc-0.04}
+ 15.58n {vcc-0.04} 15.62n {vcc-0.36} 16.38n {vcc-0.36} 16.42n {vcc-0.04} 18.78n {vcc-0.04}
+ 18.82n {vcc-0.36} 19.58n {vcc-0.36} 19.62n {vcc-0.04} 20.38n {vcc-0.04} 20.42n {vcc-0.36}
+ 21.18n {vcc-0.36} 21.22n {vcc-0.04} 21.98n {vcc-0.04} 22.02n {vcc-0.36} 23.58n {vcc-0.36}
+ 23.62n {vcc-0.04} 27.58n {vcc-0.04} 27.62n {vcc-0.36} 28.38n {vcc-0.36} 28.42n {vcc-0.04}
+ 29.18n {vcc-0.04} 29.22n {vcc-0.36} 32.38n {vcc-0.36} 32.42n {vcc-0.04})
vd0n sd0n 0 pwl(0n {vcc-0.04} 1.98n {vcc-0.04} 2.02n {vcc-0.36} 2.78n {vcc-0.36} 2.82n {vcc-0.04}
+ 3.58n {vcc-0.04} 3.62n {vcc-0.36} 4.38n {vcc-0.36} 4.42n {vcc-0.04} 5.18n {vcc-0.04}
+ 5.22n {vcc-0.36} 5.98n {vcc-0.36} 6.02n {vcc-0.04} 6.78n {vcc-0.04} 6.82n {vcc-0.36}
+ 7.58n {vcc-0.36} 7.62n {vcc-0.04} 8.38n {vcc-0.04} 8.42n {vcc-0.36} 9.18n {vcc-0.36}
+ 9.22n {vcc-0.04} 9.98n {vcc-0.04} 10.02n {vcc-0.36} 10.78n {vcc-0.36} 10.82n {vcc-0.04}
+ 11.58n {vcc-0.04} 11.62n {vcc-0.36} 12.38n {vcc-0.36} 12.42n {vcc-0.04} 13.18n {vcc-0.04}
+ 13.22n {vcc-0.36} 13.98n {vcc-0.36} 14.02n {vcc-0.04} 14.78n {vcc-0.04} 14.82n {vcc-0.36}
+ 15.58n {vcc-0.36} 15.62n {vcc-0.04} 16.38n {vcc-0.04} 16.42n {vcc-0.36} 18.78n {vcc-0.36}
+ 18.82n {vcc-0.04} 19.58n {vcc-0.04} 19.62n {vcc-0.36} 20.38n {vcc-0.36} 20.42n {vcc-0.04}
+ 21.18n {vcc-0.04} 21.22n {vcc-0.36} 21.98n {vcc-0.36} 22.02n {vcc-0.04} 23.58n {vcc-0.04}
+ 23.62n {vcc-0.36} 27.58n {vcc-0.36} 27.62n {vcc-0.04} 28.38n {vcc-0.04} 28.42n {vcc-0.36}
+ 29.18n {vcc-0.36} 29.22n {vcc-0.04} 32.38n {vcc-0.04} 32.42n {vcc-0.36})
vd1p sd1p 0 pwl(0n {vcc-0.04} 1.98n {vcc-0.04} 2.02n {vcc-0.36} 2.78n {vcc-0.36} 2.82n {vcc-0.04}
+ 3.58n {vcc-0.04} 3.62n {vcc-0.36} 4.38n {vcc-0.36} 4.42n {vcc-0.04} 5.18n {vcc-0.04}
+ 5.22n {vcc-0.36} 5.98n {vcc-0.36} 6.02n {vcc-0.04} 6.78n {vcc-0.04} 6.82n {vcc-0.36}
+ 7.58n {vcc-0.36} 7.62n {vcc-0.04} 8.38n {vcc-0.04} 8.42n {vcc-0.36} 9.18n {vcc-0.36}
+ 9.22n {vcc-0.04} 9.98n {vcc-0.04} 10.02n {vcc-0.36} 10.78n {vcc-0.36} 10.82n {vcc-0.04}
+ 11.58n {vcc-0.04} 11.62n {vcc-0.36} 12.38n {vcc-0.36} 12.42n {vcc-0.04} 13.18n {vcc-0.04}
+ 13.22n {vcc-0.36} 13.98n {vcc-0.36} 14.02n {vcc-0.04} 14.78n {vcc-0.04} 14.82n {vcc-0.36}
+ 15.58n {vcc-0.36} 15.62n {vcc-0.04} 16.38n {vcc-0.04} 16.42n {vcc-0.36} 17.18n {vcc-0.36}
+ 17.22n {vcc-0.04} 17.98n {vcc-0.04} 18.02n {vcc-0.36} 18.78n {vcc-0.36} 18.82n {vcc-0.04}
+ 19.58n {vcc-0.04} 19.62n {vcc-0.36} 21.18n {vcc-0.36} 21.22n {vcc-0.04} 25.18n {vcc-0.04}
+ 25.22n {vcc-0.36} 25.98n {vcc-0.36} 26.02n {vcc-0.04} 26.78n {vcc-0.04} 26.82n {vcc-0.36}
+ 29.98n {vcc-0.36} 30.02n {vcc-0.04} 32.38n {vcc-0.04} 32.42n {vcc-0.36})
vd1n sd1n 0 pwl(0n {vcc-0.36} 1.98n {vcc-0.36} 2.02n {vcc-0.04} 2.78n {vcc-0.04} 2.82n {vcc-0.36}
+ 3.58n {vcc-0.36} 3.62n {vcc-0.04} 4.38n {vcc-0.04} 4.42n {vcc-0.36} 5.18n {vcc-0.36}
+ 5.22n {vcc-0.04} 5.98n {vcc-0.04} 6.02n {vcc-0.36} 6.78n {vcc-0.36} 6.82n {vcc-0.04}
+ 7.58n {vcc-0.04} 7.62n {vcc-0.36} 8.38n {vcc-0.36} 8.42n {vcc-0.04} 9.18n {vcc-0.04}
+ 9.22n {vcc-0.36} 9.98n {vcc-0.36} 10.02n {vcc-0.04} 10.78n {vcc-0.04} 10.82n {vcc-0.36}
+ 11.58n {vcc-0.36} 11.62n {vcc-0.04} 12.38n {vcc-0.04} 12.42n {vcc-0.36} 13.18n {vcc-0.36}
+ 13.22n {vcc-0.04} 13.98n {vcc-0.04} 14.02n {vcc-0.36} 14.78n {vcc-0.36} 14.82n {vcc-0.04}
+ 15.58n {vcc-0.04} 15.62n {vcc-0.36} 16.38n {vcc-0.36} 16.42n {vcc-0.04} 17.18n {vcc-0.04}
+ 17.22n {vcc-0.36} 17.98n {vcc-0.36} 18.02n {vcc-0.04} 18.78n {vcc-0.04} 18.82n {vcc-0.36}
+ 19.58n {vcc-0.36} 19.62n {vcc-0.04} 21.18n {vcc-0.04} 21.22n {vcc-0.36} 25.18n {vcc-0.36}
+ 25.22n {vcc-0.04} 25.98n {vcc-0.04} 26.02n {vcc-0.36} 26.78n {vcc-0.36} 26.82n {vcc-0.04}
+ 29.98n {vcc-0.04} 30.02n {vcc-0.36} 32.38n {vcc-0.36} 32.42n {vcc-0.04})
vd2p sd2p 0 pwl(0n {vcc-0.36} 1.98n {vcc-0.36} 2.02n {vcc-0.04} 2.78n {vcc-0.04} 2.82n {vcc-0.36}
+ 3.58n {vcc-0.36} 3.62n {vcc-0.04} 4.38n {vcc-0.04} 4.42n {vcc-0.36} 5.18n {vcc-0.36}
+ 5.22n {vcc-0.04} 5.98n {vcc-0.04} 6.02n {vcc-0.36} 6.78n {vcc-0.36} 6.82n {vcc-0.04}
+ 7.58n {vcc-0.04} 7.62n {vcc-0.36} 8.38n {vcc-0.36} 8.42n {vcc-0.04} 9.18n {vcc-0.04}
+ 9.22n {vcc-0.36} 9.98n {vcc-0.36} 10.02n {vcc-0.04} 10.78n {vcc-0.04} 10.82n {vcc-0.36}
+ 11.58n {vcc-0.36} 11.62n {vcc-0.04} 12.38n {vcc-0.04} 12.42n {vcc-0.36} 13.18n {vcc-0.36}
+ 13.22n {vcc-0.04} 13.98n {vcc-0.04} 14.02n {vcc-0.36} 14.78n {vcc-0.36} 14.82n {vcc-0.04}
+ 15.58n {vcc-0.04} 15.62n {vcc-0.36} 16.38n {vcc-0.36} 16.42n {vcc-0.04} 17.18n {vcc-0.04}
+ 17.22n {vcc-0.36} 21.98n {vcc-0.36} 22.02n {vcc-0.04} 22.78n {vcc-0.04} 22.82n {vcc-0.36}
+ 26.78n {vcc-0.36} 26.82n {vcc-0.04} 28.38n {vcc-0.04} 28.42n {vcc-0.36} 31.58n {vcc-0.36}
+ 31.62n {vcc-0.04} 32.38n {vcc-0.04} 32.42n {vcc-0.36} 33.18n {vcc-0.36} 33.22n {vcc-0.04}
+ 33.98n {vcc-0.04} 34.02n {vcc-0.36})
vd2n sd2n 0 pwl(0n {vcc-0.04} 1.98n {vcc-0.04} 2.02n {vcc-0.36} 2.78n {vcc-0.36} 2.82n {vcc-0.04}
+ 3.58n {vcc-0.04} 3.62n {vcc-0.36} 4.38n {vcc-0.36} 4.42n {vcc-0.04} 5.18n {vcc-0.04}
+ 5.22n {vcc-0.36} 5.98n {vcc-0.36} 6.02n {vcc-0.04} 6.78n {vcc-0.04} 6.82n {vcc-0.36}
+ 7.58n {vcc-0.36} 7.62n {vcc-0.04} 8.38n {vcc-0.04} 8.42n {vcc-0.36} 9.18n {vcc-0.36}
+ 9.22n {vcc-0.04} 9.98n {vcc-0.04} 10.02n {vcc-0.36} 10.78n {vcc-0.36} 10.82n {vcc-0.04}
+ 11.58n {vcc-0.04} 11.62n {vcc-0.36} 12.38n {vcc-0.36} 12.42n {vcc-0.04} 13.18n {vcc-0.04}
+ 13.22n {vcc-0.36} 13.98n {vcc-0.36} 14.02n {vcc-0.04} 14.78n {vcc-0.04} 14.82n {vcc-0.36}
+ 15.58n {vcc-0.36} 15.62n {vcc-0.04} 16.38n {vcc-0.04} 16.42n {vcc-0.36} 17.18n {vcc-0.36}
+ 17.22n {vcc-0.04} 21.98n {vcc-0.04} 22.02n {vcc-0.36} 22.78n {vcc-0.36} 22.82n {vcc-0.04}
+ 26.78n {vcc-0.04} 26.82n {vcc-0.36} 28.38n {vcc-0.36} 28.42n {vcc-0.04} 31.58n {vcc-0.04}
+ 31.62n {vcc-0.36} 32.38n {vcc-0.36} 32.42n {vcc-0.04} 33.18n {vcc-0.04} 33.22n {vcc-0.36}
+ 33.98n {vcc-0.36} 34.02n {vcc-0.04})
vd3p sd3p 0 pwl(0n {vcc-0.04} 1.98n {vcc-0.04} 2.02n {vcc-0.36} 2.78n {vcc-0.36} 2.82n {vcc-0.04}
+ 3.58n {vcc-0.04} 3.62n {vcc-0.36} 4.38n {vcc-0.36} 4.42n {vcc-0.04} 5.18n {vcc-0.04}
+ 5.22n {vcc-0.36} 5.98n {vcc-0.36} 6.02n {vcc-0.04} 6.78n {vcc-0.04} 6.82n {vcc-0.36}
+ 7.58n {vcc-0.36} 7.62n {vcc-0.04} 8.38n {vcc-0.04} 8.42n {vcc-0.36} 9.18n {vcc-0.36}
+ 9.22n {vcc-0.04} 9.98n {vcc-0.04} 10.02n {vcc-0.36} 10.78n {vcc-0.36} 10.82n {vcc-0.04}
+ 11.58n {vcc-0.04} 11.62n {vcc-0.36} 12.38n {vcc-0.36} 12.42n {vcc-0.04} 13.18n {vcc-0.04}
+ 13.22n {vcc-0.36} 13.98n {vcc-0.36} 14.02n {vcc-0.04} 14.78n {vcc-0.04} 14.82n {vcc-0.36}
+ 15.58n {vcc-0.36} 15.62n {vcc-0.04} 16.38n {vcc-0.04} 16.42n {vcc-0.36} 17.98n {vcc-0.36}
+ 18.02n {vcc-0.04} 19.58n {vcc-0.04} 19.62n {vcc-0.36} 20.38n {vcc-0.36} 20.42n {vcc-0.04}
+ 21.18n {vcc-0.04} 21.22n {vcc-0.36} 22.78n {vcc-0.36} 22.82n {vcc-0.04} 23.58n {vcc-0.04}
+ 23.62n {vcc-0.36} 24.38n {vcc-0.36} 24.42n {vcc-0.04} 26.78n {vcc-0.04} 26.82n {vcc-0.36}
+ 27.58n {vcc-0.36} 27.62n {vcc-0.04} 29.98n {vcc-0.04} 30.02n {vcc-0.36} 31.58n {vcc-0.36}
+ 31.62n {vcc-0.04} 33.18n {vcc-0.04} 33.22n {vcc-0.36})
vd3n sd3n 0 pwl(0n {vcc-0.36} 1.98n {vcc-0.36} 2.02n {vcc-0.04} 2.78n {vcc-0.04} 2.82n {vcc-0.36}
+ 3.58n {vcc-0.36} 3.62n {vcc-0.04} 4.38n {vcc-0.04} 4.42n {vcc-0.36} 5.18n {vcc-0.36}
+ 5.22n {vcc-0.04} 5.98n {vcc-0.04} 6.02n {vcc-0.36} 6.78n {vcc-0.36} 6.82n {vcc-0.04}
+ 7.58n {vcc-0.04} 7.62n {vcc-0.36} 8.38n {vcc-0.36} 8.42n {vcc-0.04} 9.18n {vcc-0.04}
+ 9.22n {vcc-0.36} 9.98n {vcc-0.36} 10.02n {vcc-0.04} 10.78n {vcc-0.04} 10.82n {vcc-0.36}
+ 11.58n {vcc-0.36} 11.62n {vcc-0.04} 12.38n {vcc-0.04} 12.42n {vcc-0.36} 13.18n {vcc-0.36}
+ 13.22n {vcc-0.04} 13.98n {vcc-0.04} 14.02n {vcc-0.36} 14.78n {vcc-0.36} 14.82n {vcc-0.04}
+ 15.58n {vcc-0.04} 15.62n {vcc-0.36} 16.38n {vcc-0.36} 16.42n {vcc-0.04} 17.98n {vcc-0.04}
+ 18.02n {vcc-0.36} 19.58n {vcc-0.36} 19.62n {vcc-0.04} 20.38n {vcc-0.04} 20.42n {vcc-0.36}
+ 21.18n {vcc-0.36} 21.22n {vcc-0.04} 22.78n {vcc-0.04} 22.82n {vcc-0.36} 23.58n {vcc-0.36}
+ 23.62n {vcc-0.04} 24.38n {vcc-0.04} 24.42n {vcc-0.36} 26.78n {vcc-0.36} 26.82n {vcc-0.04}
+ 27.58n {vcc-0.04} 27.62n {vcc-0.36} 29.98n {vcc-0.36} 30.02n {vcc-0.04} 31.58n {vcc-0.04}
+ 31.62n {vcc-0.36} 33.18n {vcc-0.36} 33.22n {vcc-0.04})
vd4p sd4p 0 pwl(0n {vcc-0.36} 2.38n {vcc-0.36} 2.42n {vcc-0.04} 3.18n {vcc-0.04} 3.22n {vcc-0.36}
+ 3.98n {vcc-0.36} 4.02n {vcc-0.04} 4.78n {vcc-0.04} 4.82n {vcc-0.36} 5.58n {vcc-0.36}
+ 5.62n {vcc-0.04} 6.38n {vcc-0.04} 6.42n {vcc-0.36} 7.18n {vcc-0.36} 7.22n {vcc-0.04}
+ 7.98n {vcc-0.04} 8.02n {vcc-0.36} 8.78n {vcc-0.36} 8.82n {vcc-0.04} 9.58n {vcc-0.04}
+ 9.62n {vcc-0.36} 10.38n {vcc-0.36} 10.42n {vcc-0.04} 11.18n {vcc-0.04} 11.22n {vcc-0.36}
+ 11.98n {vcc-0.36} 12.02n {vcc-0.04} 12.78n {vcc-0.04} 12.82n {vcc-0.36} 13.58n {vcc-0.36}
+ 13.62n {vcc-0.04} 14.38n {vcc-0.04} 14.42n {vcc-0.36} 15.18n {vcc-0.36} 15.22n {vcc-0.04}
+ 15.98n {vcc-0.04} 16.02n {vcc-0.36} 16.78n {vcc-0.36} 16.82n {vcc-0.04} 17.58n {vcc-0.04}
+ 17.62n {vcc-0.36} 18.38n {vcc-0.36} 18.42n {vcc-0.04} 19.18n {vcc-0.04} 19.22n {vcc-0.36}
+ 20.78n {vcc-0.36} 20.82n {vcc-0.04} 24.78n {vcc-0.04} 24.82n {vcc-0.36} 25.58n {vcc-0.36}
+ 25.62n {vcc-0.04} 26.38n {vcc-0.04} 26.42n {vcc-0.36} 29.58n {vcc-0.36} 29.62n {vcc-0.04}
+ 31.98n {vcc-0.04} 32.02n {vcc-0.36} 34.38n {vcc-0.36} 34.42n {vcc-0.04})
vd4n sd4n 0 pwl(0n {vcc-0.04} 2.38n {vcc-0.04} 2.42n {vcc-0.36} 3.18n {vcc-0.36} 3.22n {vcc-0.04}
+ 3.98n {vcc-0.04} 4.02n {vcc-0.36} 4.78n {vcc-0.36} 4.82n {vcc-0.04} 5.58n {vcc-0.04}
+ 5.62n {vcc-0.36} 6.38n {vcc-0.36} 6.42n {vcc-0.04} 7.18n {vcc-0.04} 7.22n {vcc-0.36}
+ 7.98n {vcc-0.36} 8.02n {vcc-0.04} 8.78n {vcc-0.04} 8.82n {vcc-0.36} 9.58n {vcc-0.36}
+ 9.62n {vcc-0.04} 10.38n {vcc-0.04} 10.42n {vcc-0.36} 11.18n {vcc-0.36} 11.22n {vcc-0.04}
+ 11.98n {vcc-0.04} 12.02n {vcc-0.36} 12.78n {vcc-0.36} 12.82n {vcc-0.04} 13.58n {vcc-0.04}
+ 13.62n {vcc-0.36} 14.38n {vcc-0.36} 14.42n {vcc-0.04} 15.18n {vcc-0.04} 15.22n {vcc-0.36}
+ 15.98n {vcc-0.36} 16.02n {vcc-0.04} 16.78n {vcc-0.04} 16.82n {vcc-0.36} 17.58n {vcc-0.36}
+ 17.62n {vcc-0.04} 18.38n {vcc-0.04} 18.42n {vcc-0.36} 19.18n {vcc-0.36} 19.22n {vcc-0.04}
+ 20.78n {vcc-0.04} 20.82n {vcc-0.36} 24.78n {vcc-0.36} 24.82n {vcc-0.04} 25.58n {vcc-0.04}
+ 25.62n {vcc-0.36} 26.38n {vcc-0.36} 26.42n {vcc-0.04} 29.58n {vcc-0.04} 29.62n {vcc-0.36}
+ 31.98n {vcc-0.36} 32.02n {vcc-0.04} 34.38n {vcc-0.04} 34.42n {vcc-0.36})
vd5p sd5p 0 pwl(0n {vcc-0.04} 2.38n {vcc-0.04} 2.42n {vcc-0.36} 3.18n {vcc-0.36} 3.22n {vcc-0.04}
+ 3.98n {vcc-0.04} 4.02n {vcc-0.36} 4.78n {vcc-0.36} 4.82n {vcc-0.04} 5.58n {vcc-0.04}
+ 5.62n {vcc-0.36} 6.38n {vcc-0.36} 6.42n {vcc-0.04} 7.18n {vcc-0.04} 7.22n {vcc-0.36}
+ 7.98n {vcc-0.36} 8.02n {vcc-0.04} 8.78n {vcc-0.04} 8.82n {vcc-0.36} 9.58n {vcc-0.36}
+ 9.62n {vcc-0.04} 10.38n {vcc-0.04} 10.42n {vcc-0.36} 11.18n {vcc-0.36} 11.22n {vcc-0.04}
+ 11.98n {vcc-0.04} 12.02n {vcc-0.36} 12.78n {vcc-0.36} 12.82n {vcc-0.04} 13.58n {vcc-0.04}
+ 13.62n {vcc-0.36} 14.38n {vcc-0.36} 14.42n {vcc-0.04} 15.18n {vcc-0.04} 15.22n {vcc-0.36}
+ 15.98n {vcc-0.36} 16.02n {vcc-0.04} 16.78n {vcc-0.04} 16.82n {vcc-0.36} 20.78n {vcc-0.36}
+ 20.82n {vcc-0.04} 22.38n {vcc-0.04} 22.42n {vcc-0.36} 25.58n {vcc-0.36} 25.62n {vcc-0.04}
+ 26.38n {vcc-0.04} 26.42n {vcc-0.36} 27.18n {vcc-0.36} 27.22n {vcc-0.04} 27.98n {vcc-0.04}
+ 28.02n {vcc-0.36} 30.38n {vcc-0.36} 30.42n {vcc-0.04} 33.58n {vcc-0.04} 33.62n {vcc-0.36})
vd5n sd5n 0 pwl(0n {vcc-0.36} 2.38n {vcc-0.36} 2.42n {vcc-0.04} 3.18n {vcc-0.04} 3.22n {vcc-0.36}
+ 3.98n {vcc-0.36} 4.02n {vcc-0.04} 4.78n {vcc-0.04} 4.82n {vcc-0.36} 5.58n {vcc-0.36}
+ 5.62n {vcc-0.04} 6.38n {vcc-0.04} 6.42n {vcc-0.36} 7.18n {vcc-0.36} 7.22n {vcc-0.04}
+ 7.98n {vcc-0.04} 8.02n {vcc-0.36} 8.78n {vcc-0.36} 8.82n {vcc-0.04} 9.58n {vcc-0.04}
+ 9.62n {vcc-0.36} 10.38n {vcc-0.36} 10.42n {vcc-0.04} 11.18n {vcc-0.04} 11.22n {vcc-0.36}
+ 11.98n {vcc-0.36} 12.02n {vcc-0.04} 12.78n {vcc-0.04} 12.82n {vcc-0.36} 13.58n {vcc-0.36}
+ 13.62n {vcc-0.04} 14.38n {vcc-0.04} 14.42n {vcc-0.36} 15.18n {vcc-0.36} 15.22n {vcc-0.04}
+ 15.98n {vcc-0.04} 16.02n {vcc-0.36} 16.78n {vcc-0.36} 16.82n {vcc-0.04} 20.78n {vcc-0.04}
+ 20.82n {vcc-0.36} 22.38n {vcc-0.36} 22.42n {vcc-0.04} 25.58n {vcc-0.04} 25.62n {vcc-0.36}
+ 26.38n {vcc-0.36} 26.42n {vcc-0.04} 27.18n {vcc-0.04} 27.22n {vcc-0.36} 27.98n {vcc-0.36}
+ 28.02n {vcc-0.04} 30.38n {vcc-0.04} 30.42n {vcc-0.36} 33.58n {vcc-0.36} 33.62n {vcc-0.04})
vd6p sd6p 0 pwl(0n {vcc-0.36} 2.38n {vcc-0.36} 2.42n {vcc-0.04} 3.18n {vcc-0.04} 3.22n {vcc-0.36}
+ 3.98n {vcc-0.36} 4.02n {vcc-0.04} 4.78n {vcc-0.04} 4.82n {vcc-0.36} 5.58n {vcc-0.36}
+ 5.62n {vcc-0.04} 6.38n {vcc-0.04} 6.42n {vcc-0.36} 7.18n {vcc-0.36} 7.22n {vcc-0.04}
+ 7.98n {vcc-0.04} 8.02n {vcc-0.36} 8.78n {vcc-0.36} 8.82n {vcc-0.04} 9.58n {vcc-0.04}
+ 9.62n {vcc-0.36} 10.38n {vcc-0.36} 10.42n {vcc-0.04} 11.18n {vcc-0.04} 11.22n {vcc-0.36}
+ 11.98n {vcc-0.36} 12.02n {vcc-0.04} 12.78n {vcc-0.04} 12.82n {vcc-0.36} 13.58n {vcc-0.36}
+ 13.62n {vcc-0.04} 14.38n {vcc-0.04} 14.42n {vcc-0.36} 15.18n {vcc-0.36} 15.22n {vcc-0.04}
+ 15.98n {vcc-0.04} 16.02n {vcc-0.36} 16.78n {vcc-0.36} 16.82n {vcc-0.04} 18.38n {vcc-0.04}
+ 18.42n {vcc-0.36} 19.18n {vcc-0.36} 19.22n {vcc-0.04} 19.98n {vcc-0.04} 20.02n {vcc-0.36}
+ 20.78n {vcc-0.36} 20.82n {vcc-0.04} 21.58n {vcc-0.04} 21.62n {vcc-0.36} 23.18n {vcc-0.36}
+ 23.22n {vcc-0.04} 27.18n {vcc-0.04} 27.22n {vcc-0.36} 27.98n {vcc-0.36} 28.02n {vcc-0.04}
+ 28.78n {vcc-0.04} 28.82n {vcc-0.36} 31.98n {vcc-0.36} 32.02n {vcc-0.04} 34.38n {vcc-0.04}
+ 34.42n {vcc-0.36})
vd6n sd6n 0 pwl(0n {vcc-0.04} 2.38n {vcc-0.04} 2.42n {vcc-0.36} 3.18n {vcc-0.36} 3.22n {vcc-0.04}
+ 3.98n {vcc-0.04} 4.02n {vcc-0.36} 4.78n {vcc-0.36} 4.82n {vcc-0.04} 5.58n {vcc-0.04}
+ 5.62n {vcc-0.36} 6.38n {vcc-0.36} 6.42n {vcc-0.04} 7.18n {vcc-0.04} 7.22n {vcc-0.36}
+ 7.98n {vcc-0.36} 8.02n {vcc-0.04} 8.78n {vcc-0.04} 8.82n {vcc-0.36} 9.58n {vcc-0.36}
+ 9.62n {vcc-0.04} 10.38n {vcc-0.04} 10.42n {vcc-0.36} 11.18n {vcc-0.36} 11.22n {vcc-0.04}
+ 11.98n {vcc-0.04} 12.02n {vcc-0.36} 12.78n {vcc-0.36} 12.82n {vcc-0.04} 13.58n {vcc-0.04}
+ 13.62n {vcc-0.36} 14.38n {vcc-0.36} 14.42n {vcc-0.04} 15.18n {vcc-0.04} 15.22n {vcc-0.36}
+ 15.98n {vcc-0.36} 16.02n {vcc-0.04} 16.78n {vcc-0.04} 16.82n {vcc-0.36} 18.38n {vcc-0.36}
+ 18.42n {vcc-0.04} 19.18n {vcc-0.04} 19.22n {vcc-0.36} 19.98n {vcc-0.36} 20.02n {vcc-0.04}
+ 20.78n {vcc-0.04} 20.82n {vcc-0.36} 21.58n {vcc-0.36} 21.62n {vcc-0.04} 23.18n {vcc-0.04}
+ 23.22n {vcc-0.36} 27.18n {vcc-0.36} 27.22n {vcc-0.04} 27.98n {vcc-0.04} 28.02n {vcc-0.36}
+ 28.78n {vcc-0.36} 28.82n {vcc-0.04} 31.98n {vcc-0.04} 32.02n {vcc-0.36} 34.38n {vcc-0.36}
+ 34.42n {vcc-0.04})
vd7p sd7p 0 pwl(0n {vcc-0.04} 2.38n {vcc-0.04} 2.42n {vcc-0.36} 3.18n {vcc-0.36} 3.22n {vcc-0.04}
+ 3.98n {vcc-0.04} 4.02n {vcc-0.36} 4.78n {vcc-0.36} 4.82n {vcc-0.04} 5.58n {vcc-0.04}
+ 5.62n {vcc-0.36} 6.38n {vcc-0.36} 6.42n {vcc-0.04} 7.18n {vcc-0.04} 7.22n {vcc-0.36}
+ 7.98n {vcc-0.36} 8.02n {vcc-0.04} 8.78n {vcc-0.04} 8.82n {vcc-0.36} 9.58n {vcc-0.36}
+ 9.62n {vcc-0.04} 10.38n {vcc-0.04} 10.42n {vcc-0.36} 11.18n {vcc-0.36} 11.22n {vcc-0.04}
+ 11.98n {vcc-0.04} 12.02n {vcc-0.36} 12.78n {vcc-0.36} 12.82n {vcc-0.04} 13.58n {vcc-0.04}
+ 13.62n {vcc-0.36} 14.38n {vcc-0.36} 14.42n {vcc-0.04} 15.18n {vcc-0.04} 15.22n {vcc-0.36}
+ 15.98n {vcc-0.36} 16.02n {vcc-0.04} 16.78n {vcc-0.04} 16.82n {vcc-0.36} 17.58n {vcc-0.36}
+ 17.62n {vcc-0.04} 19.18n {vcc-0.04} 19.22n {vcc-0.36} 22.38n {vcc-0.36} 22.42n {vcc-0.04}
+ 23.18n {vcc-0.04} 23.22n {vcc-0.36} 23.98n {vcc-0.36} 24.02n {vcc-0.04} 24.78n {vcc-0.04}
+ 24.82n {vcc-0.36} 27.18n {vcc-0.36} 27.22n {vcc-0.04} 30.38n {vcc-0.04} 30.42n {vcc-0.36}
+ 31.98n {vcc-0.36} 32.02n {vcc-0.04} 32.78n {vcc-0.04} 32.82n {vcc-0.36})
vd7n sd7n 0 pwl(0n {vcc-0.36} 2.38n {vcc-0.36} 2.42n {vcc-0.04} 3.18n {vcc-0.04} 3.22n {vcc-0.36}
+ 3.98n {vcc-0.36} 4.02n {vcc-0.04} 4.78n {vcc-0.04} 4.82n {vcc-0.36} 5.58n {vcc-0.36}
+ 5.62n {vcc-0.04} 6.38n {vcc-0.04} 6.42n {vcc-0.36} 7.18n {vcc-0.36} 7.22n {vcc-0.04}
+ 7.98n {vcc-0.04} 8.02n {vcc-0.36} 8.78n {vcc-0.36} 8.82n {vcc-0.04} 9.58n {vcc-0.04}
+ 9.62n {vcc-0.36} 10.38n {vcc-0.36} 10.42n {vcc-0.04} 11.18n {vcc-0.04} 11.22n {vcc-0.36}
+ 11.98n {vcc-0.36} 12.02n {vcc-0.04} 12.78n {vcc-0.04} 12.82n {vcc-0.36} 13.58n {vcc-0.36}
+ 13.62n {vcc-0.04} 14.38n {vcc-0.04} 14.42n {vcc-0.36} 15.18n {vcc-0.36} 15.22n {vcc-0.04}
+ 15.98n {vcc-0.04} 16.02n {vcc-0.36} 16.78n {vcc-0.36} 16.82n {vcc-0.04} 17.58n {vcc-0.04}
+ 17.62n {vcc-0.36} 19.18n {vcc-0.36} 19.22n {vcc-0.04} 22.38n {vcc-0.04} 22.42n {vcc-0.36}
+ 23.18n {vcc-0.36} 23.22n {vcc-0.04} 23.98n {vcc-0.04} 24.02n {vcc-0.36} 24.78n {vcc-0.36}
+ 24.82n {vcc-0.04} 27.18n {vcc-0.04} 27.22n {vcc-0.36} 30.38n {vcc-0.36} 30.42n {vcc-0.04}
+ 31.98n {vcc-0.04} 32.02n {vcc-0.36} 32.78n {vcc-0.36} 32.82n {vcc-0.04})
rd0p sd0p d0p 50
rd0n sd0n d0n 50
xc2c0 d0p d0n dd0 ib vccc vddc 0 cml2cmos
rd1p sd1p d1p 50
rd1n sd1n d1n 50
xc2c1 d1p d1n dd1 ib vccc vddc 0 cml2cmos
rd2p sd2p d2p 50
rd2n sd2n d2n 50
xc2c2 d2p d2n dd2 ib vccc vddc 0 cml2cmos
rd3p sd3p d3p 50
rd3n sd3n d3n 50
xc2c3 d3p d3n dd3 ib vccc vddc 0 cml2cmos
rd4p sd4p d4p 50
rd4n sd4n d4n 50
xc2c4 d4p d4n dd4 ib vccc vddc 0 cml2cmos
rd5p sd5p d5p 50
rd5n sd5n d5n 50
xc2c5 d5p d5n dd5 ib vccc vddc 0 cml2cmos
rd6p sd6p d6p 50
rd6n sd6n d6n 50
xc2c6 d6p d6n dd6 ib vccc vddc 0 cml2cmos
rd7p sd7p d7p 50
rd7n sd7n d7n 50
xc2c7 d7p d7n dd7 ib vccc vddc 0 cml2cmos

* DEVICE UNDER TEST
vrst srst 0 pwl(0 0 4n 0 4.04n {vdd})
rrst srst rstn 1k
xdut dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 ck4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ clk250 rstn vddd 0 demux15

* LOADS
* Logic inputs about 5 fF a bit; six comparator clock inputs and the logic on clk250
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cq16 q16 0 5f
cq17 q17 0 5f
cq18 q18 0 5f
cq19 q19 0 5f
cq20 q20 0 5f
cq21 q21 0 5f
cq22 q22 0 5f
cq23 q23 0 5f
cq24 q24 0 5f
cq25 q25 0 5f
cq26 q26 0 5f
cq27 q27 0 5f
cq28 q28 0 5f
cq29 q29 0 5f
cq30 q30 0 5f
cq31 q31 0 5f
cq32 q32 0 5f
cq33 q33 0 5f
cq34 q34 0 5f
cq35 q35 0 5f
cq36 q36 0 5f
cq37 q37 0 5f
cq38 q38 0 5f
cq39 q39 0 5f
cclk250 clk250 0 50f

* LEVEL SHIFTER CHECK
vlo slo 0 0
vhi shi 0 {vdd}
rlo slo inlo 1k
rhi shi inhi 1k
xlshlo inlo outlo vcc vdd 0 lsh
xlshhi inhi outhi vcc vdd 0 lsh
clshlo outlo 0 10f
clshhi outhi 0 10f

* The flip-flops' dynamic nodes float at DC, and at -40 C leakage no longer ties
* them down, so every node gets a 1 Tohm shunt for the operating point.
.option rshunt=1e12

.control
set num_threads=1
tran 10p 36n

* PATTERNS
compose pat0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
compose pat1 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0
compose pat2 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
compose pat3 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0
compose pat4 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1
compose pat5 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0
compose pat6 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose pat7 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0
let tper = 800p
let tzero = 2n
let tstop = 36n

* CK/4 TO INTERNAL CLOCK DELAY
* Measured in steady state at the 30th CK/4 rise, then taken to the whole period that
* the first rise from rest gives: near one CK/4 period of delay (slow corners), the
* first internal rise after a CK/4 rise can belong to the rise before it.
let vmid = mean(v(ckp))
meas tran tcml when v(ckp)=$&vmid rise=30
meas tran tin when v(xdut.ckin)=0.6 rise=1 td=$&tcml
meas tran tcml1 when v(ckp)=$&vmid rise=1
meas tran tin1 when v(xdut.ckin)=0.6 rise=1 td=$&tcml1
let dck1 = tin1 - tcml1
let dck = tin - tcml
let dck = dck + tper * floor((dck1 - dck) / tper + 0.5)
let dck_ps = dck * 1e12

* WORDS
* The word launched before a clk250 fall holds, as its last bit, the sample of the
* internal CK rise before the CK fall that gated the launch.
let bit_errors = 0
let words_checked = 0
let tco_min_ps = 1e6
let tco_max_ps = 0
let m = 1
while m <= 8
  meas tran tf when v(clk250)=0.6 fall=$&m
  let ts = tf + 1.5n
  meas tran tl when v(xdut.launch)=0.6 rise=LAST from=0 to=$&tf
  meas tran tgate when v(xdut.ckin)=0.6 fall=LAST from=0 to=$&tl
  meas tran trck when v(xdut.ckin)=0.6 rise=LAST from=0 to=$&tgate
  let n4 = floor((trck - tzero - dck) / tper + 0.5)
  if (m >= 2) & (n4 >= 4) & (ts < tstop)
    let k = 0
    while k < 40
      let lane = floor(k / 5)
      let idx = n4 - 4 + k - 5 * lane
      let q = 0
      meas tran qv find v(q$&k) at=$&ts
      if qv > 0.6
        let q = 1
      end
      if lane = 0
        let e = pat0[idx]
      end
      if lane = 1
        let e = pat1[idx]
      end
      if lane = 2
        let e = pat2[idx]
      end
      if lane = 3
        let e = pat3[idx]
      end
      if lane = 4
        let e = pat4[idx]
      end
      if lane = 5
        let e = pat5[idx]
      end
      if lane = 6
        let e = pat6[idx]
      end
      if lane = 7
        let e = pat7[idx]
      end
      if q <> e
        let bit_errors = bit_errors + 1
      end
      let k = k + 1
    end
    let words_checked = words_checked + 1
  end
  * every output toggles when this word and the one before are both alternating
  if (m >= 3) & (n4 >= 9) & (n4 <= 19)
    let k = 0
    while k < 40
      meas tran tq when v(q$&k)=0.6 cross=1 td=$&tl
      let tco = (tq - tf) * 1e12
      if tco < tco_min_ps
        let tco_min_ps = tco
      end
      if tco > tco_max_ps
        let tco_max_ps = tco
      end
      let k = k + 1
    end
  end
  let m = m + 1
end

* CLK250 DUTY CYCLE
meas tran tr1 when v(clk250)=0.6 rise=4
meas tran tf1 when v(clk250)=0.6 fall=1 td=$&tr1
meas tran tr2 when v(clk250)=0.6 rise=5
let clk250_duty_pct = (tf1 - tr1) / (tr2 - tr1) * 100
let clk250_period_ns = (tr2 - tr1) * 1e9

* CK/4 CONVERTER DUTY CYCLE
meas tran tc1 when v(ck4)=0.6 rise=30
meas tran tc2 when v(ck4)=0.6 fall=1 td=$&tc1
meas tran tc3 when v(ck4)=0.6 rise=31
let ck_duty_pct = (tc2 - tc1) / (tc3 - tc1) * 100

* CURRENTS
meas tran idemux avg i(vvddd) from=8n to=32n
meas tran ic2cvcc avg i(vvccc) from=8n to=32n
meas tran ic2cvdd avg i(vvddc) from=8n to=32n
let iin = 0
foreach src vckp vckn vd0p vd0n vd1p vd1n vd2p vd2n vd3p vd3n vd4p vd4n vd5p vd5n vd6p vd6n vd7p vd7n
  meas tran isrc avg i($src) from=8n to=32n
  let iin = iin + isrc
end
let demux15_ma = -idemux * 1e3
let cml2cmos_ma = -(ic2cvcc + ic2cvdd + iin) / 9 * 1e3
let cml2cmos_vdd_ma = -ic2cvdd / 9 * 1e3

* LV DEVICE VOLTAGES
* the converters' input resistors are the only lv gates fed from the 2.5 V side
let lv_vmax = vecmax(v(vddd))
let vx = vecmax(v(xc2cck.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2cck.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c0.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c0.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c1.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c1.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c2.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c2.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c3.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c3.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c4.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c4.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c5.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c5.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c6.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c6.nr))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c7.nl))
if vx > lv_vmax
  let lv_vmax = vx
end
let vx = vecmax(v(xc2c7.nr))
if vx > lv_vmax
  let lv_vmax = vx
end

* LEVEL SHIFTER
let lsh_high_v = v(outhi)[length(v(outhi)) - 1]
let lsh_low_v = v(outlo)[length(v(outlo)) - 1]

echo "bit_errors = $&bit_errors"
echo "words_checked = $&words_checked"
echo "tco_min_ps = $&tco_min_ps"
echo "tco_max_ps = $&tco_max_ps"
echo "clk250_duty_pct = $&clk250_duty_pct"
echo "clk250_period_ns = $&clk250_period_ns"
echo "ck_duty_pct = $&ck_duty_pct"
echo "ck_delay_ps = $&dck_ps"
echo "demux15_ma = $&demux15_ma"
echo "cml2cmos_ma = $&cml2cmos_ma"
echo "cml2cmos_vdd_ma = $&cml2cmos_vdd_ma"
echo "lv_vmax = $&lv_vmax"
echo "lsh_high_v = $&lsh_high_v"
echo "lsh_low_v = $&lsh_low_v"
.endc
.end
