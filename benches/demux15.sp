demux15 bench: demux14's last stage and a divider latch, nine cml2cmos, demux15 and two lsh

* SUPPLIES
* Separate sources so that each block's current is read alone
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvccc vccc 0 {vcc}
vvddc vddc 0 {vdd}
vvddd vddd 0 {vdd}

* BIAS
iref vcc iref 50u
vpd pd 0 0
xbias iref pd pg vtt vcc vdd 0 bias
xbias_div ib_div pg iref pd vcc 0 bias_line
xbias_dmx ib_dmx pg iref pd vcc 0 bias_line
xbias_c2c ib pg iref pd vcc 0 bias_line

* CK/2, UPPER LEVEL, 50 OHM PER SIDE
* Rising crossings at 1.97 ns + n x 400 ps, a latch delay before each CK/4 edge; it starts
* high, so the slave latch is transparent at the operating point.
vck2p sck2p 0 pulse({vcc} {vcc-0.3} 1.755n 30p 30p 170p 400p)
vck2n sck2n 0 pulse({vcc-0.3} {vcc} 1.755n 30p 30p 170p 400p)
rck2p sck2p ck2p 50
rck2n sck2n ck2n 50

* CK/4 FROM A DIVIDER'S SLAVE LATCH
* div2's slave, its master's output taken from a source (upper level, 50 ohm a side,
* changing 30 ps after each CK/2 fall), and the master kept as a load on CK/4. A whole
* div2 has no phase of its own and rests at its metastable point at the operating
* point; this one starts transparent with CK/4 low, and CK/4 rises on 2 ns + n x 800 ps.
vmsp smsp 0 pulse({vcc-0.3} {vcc} 1.785n 30p 30p 370p 800p)
vmsn smsn 0 pulse({vcc} {vcc-0.3} 1.785n 30p 30p 370p 800p)
rmsp smsp msp 50
rmsn smsn msn 50
xslave msp msn ck2p ck2n ckp ckn ib_div vccl 0 dlatch
xmaster ckn ckp ck2n ck2p mlp mln ib_div vccl 0 dlatch
xc2cck ckp ckn ck4 ib vccc vddc 0 cml2cmos

* DEMUX14 STREAMS, UPPER LEVEL, 50 OHM PER SIDE
* Stream i, as from demux14's first stage, carries lane i's bit n on the CK/4 fall before
* the n-th rise and lane i+4's bit n on that rise, 400 ps a bit: lane i's bit n is centred
* on 1.6 ns + n x 800 ps, lane i+4's on 2 ns + n x 800 ps. 20 alternating bits a lane,
* so that every output toggles at every launch, then PRBS7 a lane.
vs0p s0ps 0 pwl(0n {vcc-0.3} 2.185n {vcc-0.3} 2.215n {vcc} 2.985n {vcc} 3.015n {vcc-0.3}
+ 3.785n {vcc-0.3} 3.815n {vcc} 4.585n {vcc} 4.615n {vcc-0.3} 5.385n {vcc-0.3}
+ 5.415n {vcc} 6.185n {vcc} 6.215n {vcc-0.3} 6.985n {vcc-0.3} 7.015n {vcc} 7.785n {vcc}
+ 7.815n {vcc-0.3} 8.585n {vcc-0.3} 8.615n {vcc} 9.385n {vcc} 9.415n {vcc-0.3}
+ 10.185n {vcc-0.3} 10.215n {vcc} 10.985n {vcc} 11.015n {vcc-0.3} 11.785n {vcc-0.3}
+ 11.815n {vcc} 12.585n {vcc} 12.615n {vcc-0.3} 13.385n {vcc-0.3} 13.415n {vcc}
+ 14.185n {vcc} 14.215n {vcc-0.3} 14.985n {vcc-0.3} 15.015n {vcc} 15.785n {vcc}
+ 15.815n {vcc-0.3} 16.585n {vcc-0.3} 16.615n {vcc} 17.785n {vcc} 17.815n {vcc-0.3}
+ 18.185n {vcc-0.3} 18.215n {vcc} 18.985n {vcc} 19.015n {vcc-0.3} 19.785n {vcc-0.3}
+ 19.815n {vcc} 20.185n {vcc} 20.215n {vcc-0.3} 20.985n {vcc-0.3} 21.015n {vcc}
+ 22.185n {vcc} 22.215n {vcc-0.3} 22.585n {vcc-0.3} 22.615n {vcc} 22.985n {vcc}
+ 23.015n {vcc-0.3} 23.385n {vcc-0.3} 23.415n {vcc} 24.985n {vcc} 25.015n {vcc-0.3}
+ 25.385n {vcc-0.3} 25.415n {vcc} 26.585n {vcc} 26.615n {vcc-0.3} 26.985n {vcc-0.3}
+ 27.015n {vcc} 27.385n {vcc} 27.415n {vcc-0.3} 28.585n {vcc-0.3} 28.615n {vcc}
+ 28.985n {vcc} 29.015n {vcc-0.3} 29.785n {vcc-0.3} 29.815n {vcc} 30.185n {vcc}
+ 30.215n {vcc-0.3} 30.585n {vcc-0.3} 30.615n {vcc} 30.985n {vcc} 31.015n {vcc-0.3}
+ 31.385n {vcc-0.3} 31.415n {vcc} 31.785n {vcc} 31.815n {vcc-0.3} 32.585n {vcc-0.3}
+ 32.615n {vcc} 32.985n {vcc} 33.015n {vcc-0.3} 33.385n {vcc-0.3} 33.415n {vcc}
+ 33.785n {vcc} 33.815n {vcc-0.3} 34.185n {vcc-0.3} 34.215n {vcc})
vs0n s0ns 0 pwl(0n {vcc} 2.185n {vcc} 2.215n {vcc-0.3} 2.985n {vcc-0.3} 3.015n {vcc} 3.785n {vcc}
+ 3.815n {vcc-0.3} 4.585n {vcc-0.3} 4.615n {vcc} 5.385n {vcc} 5.415n {vcc-0.3}
+ 6.185n {vcc-0.3} 6.215n {vcc} 6.985n {vcc} 7.015n {vcc-0.3} 7.785n {vcc-0.3}
+ 7.815n {vcc} 8.585n {vcc} 8.615n {vcc-0.3} 9.385n {vcc-0.3} 9.415n {vcc} 10.185n {vcc}
+ 10.215n {vcc-0.3} 10.985n {vcc-0.3} 11.015n {vcc} 11.785n {vcc} 11.815n {vcc-0.3}
+ 12.585n {vcc-0.3} 12.615n {vcc} 13.385n {vcc} 13.415n {vcc-0.3} 14.185n {vcc-0.3}
+ 14.215n {vcc} 14.985n {vcc} 15.015n {vcc-0.3} 15.785n {vcc-0.3} 15.815n {vcc}
+ 16.585n {vcc} 16.615n {vcc-0.3} 17.785n {vcc-0.3} 17.815n {vcc} 18.185n {vcc}
+ 18.215n {vcc-0.3} 18.985n {vcc-0.3} 19.015n {vcc} 19.785n {vcc} 19.815n {vcc-0.3}
+ 20.185n {vcc-0.3} 20.215n {vcc} 20.985n {vcc} 21.015n {vcc-0.3} 22.185n {vcc-0.3}
+ 22.215n {vcc} 22.585n {vcc} 22.615n {vcc-0.3} 22.985n {vcc-0.3} 23.015n {vcc}
+ 23.385n {vcc} 23.415n {vcc-0.3} 24.985n {vcc-0.3} 25.015n {vcc} 25.385n {vcc}
+ 25.415n {vcc-0.3} 26.585n {vcc-0.3} 26.615n {vcc} 26.985n {vcc} 27.015n {vcc-0.3}
+ 27.385n {vcc-0.3} 27.415n {vcc} 28.585n {vcc} 28.615n {vcc-0.3} 28.985n {vcc-0.3}
+ 29.015n {vcc} 29.785n {vcc} 29.815n {vcc-0.3} 30.185n {vcc-0.3} 30.215n {vcc}
+ 30.585n {vcc} 30.615n {vcc-0.3} 30.985n {vcc-0.3} 31.015n {vcc} 31.385n {vcc}
+ 31.415n {vcc-0.3} 31.785n {vcc-0.3} 31.815n {vcc} 32.585n {vcc} 32.615n {vcc-0.3}
+ 32.985n {vcc-0.3} 33.015n {vcc} 33.385n {vcc} 33.415n {vcc-0.3} 33.785n {vcc-0.3}
+ 33.815n {vcc} 34.185n {vcc} 34.215n {vcc-0.3})
vs1p s1ps 0 pwl(0n {vcc} 2.185n {vcc} 2.215n {vcc-0.3} 2.985n {vcc-0.3} 3.015n {vcc} 3.785n {vcc}
+ 3.815n {vcc-0.3} 4.585n {vcc-0.3} 4.615n {vcc} 5.385n {vcc} 5.415n {vcc-0.3}
+ 6.185n {vcc-0.3} 6.215n {vcc} 6.985n {vcc} 7.015n {vcc-0.3} 7.785n {vcc-0.3}
+ 7.815n {vcc} 8.585n {vcc} 8.615n {vcc-0.3} 9.385n {vcc-0.3} 9.415n {vcc} 10.185n {vcc}
+ 10.215n {vcc-0.3} 10.985n {vcc-0.3} 11.015n {vcc} 11.785n {vcc} 11.815n {vcc-0.3}
+ 12.585n {vcc-0.3} 12.615n {vcc} 13.385n {vcc} 13.415n {vcc-0.3} 14.185n {vcc-0.3}
+ 14.215n {vcc} 14.985n {vcc} 15.015n {vcc-0.3} 15.785n {vcc-0.3} 15.815n {vcc}
+ 16.585n {vcc} 16.615n {vcc-0.3} 17.385n {vcc-0.3} 17.415n {vcc} 17.785n {vcc}
+ 17.815n {vcc-0.3} 18.985n {vcc-0.3} 19.015n {vcc} 19.385n {vcc} 19.415n {vcc-0.3}
+ 20.985n {vcc-0.3} 21.015n {vcc} 22.585n {vcc} 22.615n {vcc-0.3} 22.985n {vcc-0.3}
+ 23.015n {vcc} 23.385n {vcc} 23.415n {vcc-0.3} 23.785n {vcc-0.3} 23.815n {vcc}
+ 24.185n {vcc} 24.215n {vcc-0.3} 24.585n {vcc-0.3} 24.615n {vcc} 24.985n {vcc}
+ 25.015n {vcc-0.3} 25.785n {vcc-0.3} 25.815n {vcc} 26.585n {vcc} 26.615n {vcc-0.3}
+ 27.385n {vcc-0.3} 27.415n {vcc} 27.785n {vcc} 27.815n {vcc-0.3} 30.185n {vcc-0.3}
+ 30.215n {vcc} 32.585n {vcc} 32.615n {vcc-0.3} 32.985n {vcc-0.3} 33.015n {vcc}
+ 33.385n {vcc} 33.415n {vcc-0.3})
vs1n s1ns 0 pwl(0n {vcc-0.3} 2.185n {vcc-0.3} 2.215n {vcc} 2.985n {vcc} 3.015n {vcc-0.3}
+ 3.785n {vcc-0.3} 3.815n {vcc} 4.585n {vcc} 4.615n {vcc-0.3} 5.385n {vcc-0.3}
+ 5.415n {vcc} 6.185n {vcc} 6.215n {vcc-0.3} 6.985n {vcc-0.3} 7.015n {vcc} 7.785n {vcc}
+ 7.815n {vcc-0.3} 8.585n {vcc-0.3} 8.615n {vcc} 9.385n {vcc} 9.415n {vcc-0.3}
+ 10.185n {vcc-0.3} 10.215n {vcc} 10.985n {vcc} 11.015n {vcc-0.3} 11.785n {vcc-0.3}
+ 11.815n {vcc} 12.585n {vcc} 12.615n {vcc-0.3} 13.385n {vcc-0.3} 13.415n {vcc}
+ 14.185n {vcc} 14.215n {vcc-0.3} 14.985n {vcc-0.3} 15.015n {vcc} 15.785n {vcc}
+ 15.815n {vcc-0.3} 16.585n {vcc-0.3} 16.615n {vcc} 17.385n {vcc} 17.415n {vcc-0.3}
+ 17.785n {vcc-0.3} 17.815n {vcc} 18.985n {vcc} 19.015n {vcc-0.3} 19.385n {vcc-0.3}
+ 19.415n {vcc} 20.985n {vcc} 21.015n {vcc-0.3} 22.585n {vcc-0.3} 22.615n {vcc}
+ 22.985n {vcc} 23.015n {vcc-0.3} 23.385n {vcc-0.3} 23.415n {vcc} 23.785n {vcc}
+ 23.815n {vcc-0.3} 24.185n {vcc-0.3} 24.215n {vcc} 24.585n {vcc} 24.615n {vcc-0.3}
+ 24.985n {vcc-0.3} 25.015n {vcc} 25.785n {vcc} 25.815n {vcc-0.3} 26.585n {vcc-0.3}
+ 26.615n {vcc} 27.385n {vcc} 27.415n {vcc-0.3} 27.785n {vcc-0.3} 27.815n {vcc}
+ 30.185n {vcc} 30.215n {vcc-0.3} 32.585n {vcc-0.3} 32.615n {vcc} 32.985n {vcc}
+ 33.015n {vcc-0.3} 33.385n {vcc-0.3} 33.415n {vcc})
vs2p s2ps 0 pwl(0n {vcc-0.3} 2.185n {vcc-0.3} 2.215n {vcc} 2.985n {vcc} 3.015n {vcc-0.3}
+ 3.785n {vcc-0.3} 3.815n {vcc} 4.585n {vcc} 4.615n {vcc-0.3} 5.385n {vcc-0.3}
+ 5.415n {vcc} 6.185n {vcc} 6.215n {vcc-0.3} 6.985n {vcc-0.3} 7.015n {vcc} 7.785n {vcc}
+ 7.815n {vcc-0.3} 8.585n {vcc-0.3} 8.615n {vcc} 9.385n {vcc} 9.415n {vcc-0.3}
+ 10.185n {vcc-0.3} 10.215n {vcc} 10.985n {vcc} 11.015n {vcc-0.3} 11.785n {vcc-0.3}
+ 11.815n {vcc} 12.585n {vcc} 12.615n {vcc-0.3} 13.385n {vcc-0.3} 13.415n {vcc}
+ 14.185n {vcc} 14.215n {vcc-0.3} 14.985n {vcc-0.3} 15.015n {vcc} 15.785n {vcc}
+ 15.815n {vcc-0.3} 16.585n {vcc-0.3} 16.615n {vcc} 17.385n {vcc} 17.415n {vcc-0.3}
+ 17.785n {vcc-0.3} 17.815n {vcc} 18.185n {vcc} 18.215n {vcc-0.3} 19.385n {vcc-0.3}
+ 19.415n {vcc} 19.785n {vcc} 19.815n {vcc-0.3} 20.985n {vcc-0.3} 21.015n {vcc}
+ 21.385n {vcc} 21.415n {vcc-0.3} 22.185n {vcc-0.3} 22.215n {vcc} 22.585n {vcc}
+ 22.615n {vcc-0.3} 23.385n {vcc-0.3} 23.415n {vcc} 23.785n {vcc} 23.815n {vcc-0.3}
+ 24.185n {vcc-0.3} 24.215n {vcc} 24.585n {vcc} 24.615n {vcc-0.3} 24.985n {vcc-0.3}
+ 25.015n {vcc} 25.385n {vcc} 25.415n {vcc-0.3} 25.785n {vcc-0.3} 25.815n {vcc}
+ 26.185n {vcc} 26.215n {vcc-0.3} 26.585n {vcc-0.3} 26.615n {vcc} 27.385n {vcc}
+ 27.415n {vcc-0.3} 27.785n {vcc-0.3} 27.815n {vcc} 28.585n {vcc} 28.615n {vcc-0.3}
+ 31.785n {vcc-0.3} 31.815n {vcc} 32.585n {vcc} 32.615n {vcc-0.3} 32.985n {vcc-0.3}
+ 33.015n {vcc} 34.185n {vcc} 34.215n {vcc-0.3})
vs2n s2ns 0 pwl(0n {vcc} 2.185n {vcc} 2.215n {vcc-0.3} 2.985n {vcc-0.3} 3.015n {vcc} 3.785n {vcc}
+ 3.815n {vcc-0.3} 4.585n {vcc-0.3} 4.615n {vcc} 5.385n {vcc} 5.415n {vcc-0.3}
+ 6.185n {vcc-0.3} 6.215n {vcc} 6.985n {vcc} 7.015n {vcc-0.3} 7.785n {vcc-0.3}
+ 7.815n {vcc} 8.585n {vcc} 8.615n {vcc-0.3} 9.385n {vcc-0.3} 9.415n {vcc} 10.185n {vcc}
+ 10.215n {vcc-0.3} 10.985n {vcc-0.3} 11.015n {vcc} 11.785n {vcc} 11.815n {vcc-0.3}
+ 12.585n {vcc-0.3} 12.615n {vcc} 13.385n {vcc} 13.415n {vcc-0.3} 14.185n {vcc-0.3}
+ 14.215n {vcc} 14.985n {vcc} 15.015n {vcc-0.3} 15.785n {vcc-0.3} 15.815n {vcc}
+ 16.585n {vcc} 16.615n {vcc-0.3} 17.385n {vcc-0.3} 17.415n {vcc} 17.785n {vcc}
+ 17.815n {vcc-0.3} 18.185n {vcc-0.3} 18.215n {vcc} 19.385n {vcc} 19.415n {vcc-0.3}
+ 19.785n {vcc-0.3} 19.815n {vcc} 20.985n {vcc} 21.015n {vcc-0.3} 21.385n {vcc-0.3}
+ 21.415n {vcc} 22.185n {vcc} 22.215n {vcc-0.3} 22.585n {vcc-0.3} 22.615n {vcc}
+ 23.385n {vcc} 23.415n {vcc-0.3} 23.785n {vcc-0.3} 23.815n {vcc} 24.185n {vcc}
+ 24.215n {vcc-0.3} 24.585n {vcc-0.3} 24.615n {vcc} 24.985n {vcc} 25.015n {vcc-0.3}
+ 25.385n {vcc-0.3} 25.415n {vcc} 25.785n {vcc} 25.815n {vcc-0.3} 26.185n {vcc-0.3}
+ 26.215n {vcc} 26.585n {vcc} 26.615n {vcc-0.3} 27.385n {vcc-0.3} 27.415n {vcc}
+ 27.785n {vcc} 27.815n {vcc-0.3} 28.585n {vcc-0.3} 28.615n {vcc} 31.785n {vcc}
+ 31.815n {vcc-0.3} 32.585n {vcc-0.3} 32.615n {vcc} 32.985n {vcc} 33.015n {vcc-0.3}
+ 34.185n {vcc-0.3} 34.215n {vcc})
vs3p s3ps 0 pwl(0n {vcc} 2.185n {vcc} 2.215n {vcc-0.3} 2.985n {vcc-0.3} 3.015n {vcc} 3.785n {vcc}
+ 3.815n {vcc-0.3} 4.585n {vcc-0.3} 4.615n {vcc} 5.385n {vcc} 5.415n {vcc-0.3}
+ 6.185n {vcc-0.3} 6.215n {vcc} 6.985n {vcc} 7.015n {vcc-0.3} 7.785n {vcc-0.3}
+ 7.815n {vcc} 8.585n {vcc} 8.615n {vcc-0.3} 9.385n {vcc-0.3} 9.415n {vcc} 10.185n {vcc}
+ 10.215n {vcc-0.3} 10.985n {vcc-0.3} 11.015n {vcc} 11.785n {vcc} 11.815n {vcc-0.3}
+ 12.585n {vcc-0.3} 12.615n {vcc} 13.385n {vcc} 13.415n {vcc-0.3} 14.185n {vcc-0.3}
+ 14.215n {vcc} 14.985n {vcc} 15.015n {vcc-0.3} 15.785n {vcc-0.3} 15.815n {vcc}
+ 16.585n {vcc} 16.615n {vcc-0.3} 17.785n {vcc-0.3} 17.815n {vcc} 19.385n {vcc}
+ 19.415n {vcc-0.3} 20.585n {vcc-0.3} 20.615n {vcc} 20.985n {vcc} 21.015n {vcc-0.3}
+ 22.585n {vcc-0.3} 22.615n {vcc} 23.385n {vcc} 23.415n {vcc-0.3} 24.185n {vcc-0.3}
+ 24.215n {vcc} 24.985n {vcc} 25.015n {vcc-0.3} 25.385n {vcc-0.3} 25.415n {vcc}
+ 25.785n {vcc} 25.815n {vcc-0.3} 26.185n {vcc-0.3} 26.215n {vcc} 26.585n {vcc}
+ 26.615n {vcc-0.3} 27.385n {vcc-0.3} 27.415n {vcc} 30.185n {vcc} 30.215n {vcc-0.3}
+ 31.785n {vcc-0.3} 31.815n {vcc} 32.985n {vcc} 33.015n {vcc-0.3})
vs3n s3ns 0 pwl(0n {vcc-0.3} 2.185n {vcc-0.3} 2.215n {vcc} 2.985n {vcc} 3.015n {vcc-0.3}
+ 3.785n {vcc-0.3} 3.815n {vcc} 4.585n {vcc} 4.615n {vcc-0.3} 5.385n {vcc-0.3}
+ 5.415n {vcc} 6.185n {vcc} 6.215n {vcc-0.3} 6.985n {vcc-0.3} 7.015n {vcc} 7.785n {vcc}
+ 7.815n {vcc-0.3} 8.585n {vcc-0.3} 8.615n {vcc} 9.385n {vcc} 9.415n {vcc-0.3}
+ 10.185n {vcc-0.3} 10.215n {vcc} 10.985n {vcc} 11.015n {vcc-0.3} 11.785n {vcc-0.3}
+ 11.815n {vcc} 12.585n {vcc} 12.615n {vcc-0.3} 13.385n {vcc-0.3} 13.415n {vcc}
+ 14.185n {vcc} 14.215n {vcc-0.3} 14.985n {vcc-0.3} 15.015n {vcc} 15.785n {vcc}
+ 15.815n {vcc-0.3} 16.585n {vcc-0.3} 16.615n {vcc} 17.785n {vcc} 17.815n {vcc-0.3}
+ 19.385n {vcc-0.3} 19.415n {vcc} 20.585n {vcc} 20.615n {vcc-0.3} 20.985n {vcc-0.3}
+ 21.015n {vcc} 22.585n {vcc} 22.615n {vcc-0.3} 23.385n {vcc-0.3} 23.415n {vcc}
+ 24.185n {vcc} 24.215n {vcc-0.3} 24.985n {vcc-0.3} 25.015n {vcc} 25.385n {vcc}
+ 25.415n {vcc-0.3} 25.785n {vcc-0.3} 25.815n {vcc} 26.185n {vcc} 26.215n {vcc-0.3}
+ 26.585n {vcc-0.3} 26.615n {vcc} 27.385n {vcc} 27.415n {vcc-0.3} 30.185n {vcc-0.3}
+ 30.215n {vcc} 31.785n {vcc} 31.815n {vcc-0.3} 32.985n {vcc-0.3} 33.015n {vcc})
rs0p s0ps s0p 50
rs0n s0ns s0n 50
rs1p s1ps s1p 50
rs1n s1ns s1n 50
rs2p s2ps s2p 50
rs2n s2ns s2n 50
rs3p s3ps s3p 50
rs3n s3ns s3n 50

* DEMUX14 SECOND STAGE
* d0 to d3 close on the fall of CK/4, d4 to d7 on its rise, each into its converter.
xh0 s0p s0n ckp ckn d0p d0n ib_dmx vccl 0 dlatch
xh1 s1p s1n ckp ckn d1p d1n ib_dmx vccl 0 dlatch
xh2 s2p s2n ckp ckn d2p d2n ib_dmx vccl 0 dlatch
xh3 s3p s3n ckp ckn d3p d3n ib_dmx vccl 0 dlatch
xl4 s0p s0n ckn ckp d4p d4n ib_dmx vccl 0 dlatch
xl5 s1p s1n ckn ckp d5p d5n ib_dmx vccl 0 dlatch
xl6 s2p s2n ckn ckp d6p d6n ib_dmx vccl 0 dlatch
xl7 s3p s3n ckn ckp d7p d7n ib_dmx vccl 0 dlatch
xc2c0 d0p d0n dd0 ib vccc vddc 0 cml2cmos
xc2c1 d1p d1n dd1 ib vccc vddc 0 cml2cmos
xc2c2 d2p d2n dd2 ib vccc vddc 0 cml2cmos
xc2c3 d3p d3n dd3 ib vccc vddc 0 cml2cmos
xc2c4 d4p d4n dd4 ib vccc vddc 0 cml2cmos
xc2c5 d5p d5n dd5 ib vccc vddc 0 cml2cmos
xc2c6 d6p d6n dd6 ib vccc vddc 0 cml2cmos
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
* KLU takes a fifth less CPU a time step than Sparse here
.options klu

.control
set num_threads=1
define least(a, b) ((a lt b)*a+(a ge b)*b)
define most(a, b) ((a gt b)*a+(a le b)*b)
* SAVED VECTORS
* Only what the figures read
save ckp ck4 xdut.ckin xdut.ckinb xdut.launch clk250 vddd outhi outlo
save dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 i(vvddd) i(vvccc) i(vvddc) i(vvccl)
let k = 0
while k < 40
  save q$&k
  let k = k + 1
end
foreach c xc2cck xc2c0 xc2c1 xc2c2 xc2c3 xc2c4 xc2c5 xc2c6 xc2c7
  save {$c}.nl {$c}.nr
end
* 10 ps largest step: with sixteen bias lines it met a NaN at 5.77 ns (tt); with the three
* lines it feeds it runs, and against 5 ps setup moves by 0.6 ps at most, hold by 0.11 ps.
* The run ends once the last input margin (a rise near 33.5 ns) and the last word are read.
tran 10p 34.5n 0 10p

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
let tstop = 34.5n

* CK/4 TO INTERNAL CLOCK DELAY
* Measured in steady state at the 30th CK/4 rise, in two pieces that are each shorter
* than a CK/4 period: the converter (0.5 to 0.65 ns) and the CK buffer. The whole
* passes one period at the slow corners, and the converter's set-reset latch starts
* from its metastable point, so a first rise from rest can be missed.
let vmid = mean(v(ckp))
meas tran tcml when v(ckp)=$&vmid rise=30
meas tran tk4 when v(ck4)=0.6 rise=1 td=$&tcml
meas tran tin when v(xdut.ckin)=0.6 rise=1 td=$&tk4
let dck = tin - tcml
let dck_ps = dck * 1e12

* WORDS
* The word launched before a clk250 fall holds, as its last bit, the sample of the
* internal CK rise before the CK fall that gated the launch.
let bit_errors = 0
let words_checked = 0
let tco_min_ps = 1e6
let tco_max_ps = 0
let m = 1
while m <= 7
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
* The converters' input current comes from the latches' loads, so it is in latch_ma.
meas tran idemux avg i(vvddd) from=8n to=32n
meas tran ic2cvcc avg i(vvccc) from=8n to=32n
meas tran ic2cvdd avg i(vvddc) from=8n to=32n
meas tran ilatch avg i(vvccl) from=8n to=32n
let demux15_ma = -idemux * 1e3
let cml2cmos_ma = -(ic2cvcc + ic2cvdd) / 9 * 1e3
let cml2cmos_vdd_ma = -ic2cvdd / 9 * 1e3
let latch_ma = -ilatch * 1e3

* LV DEVICE VOLTAGES
* the converters' input resistors are the only lv gates fed from the 2.5 V side
let lv_vmax = vecmax(v(vddd))
foreach c xc2cck xc2c0 xc2c1 xc2c2 xc2c3 xc2c4 xc2c5 xc2c6 xc2c7
  let lv_vmax = most(lv_vmax, vecmax(v({$c}.nl)))
  let lv_vmax = most(lv_vmax, vecmax(v({$c}.nr)))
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
echo "latch_ma = $&latch_ma"
echo "lv_vmax = $&lv_vmax"
echo "lsh_high_v = $&lsh_high_v"
echo "lsh_low_v = $&lsh_low_v"

* INPUT MARGINS
* Each first flip-flop against its clock: d0 to d3 are taken on the rise of ckinb, d4 to
* d7 on the rise of ckin, from the release of reset to the end. A crossing lies between
* grid points where the signal passes 0.6 V, at the straight line's crossing; cx holds
* those instants, and 10 s where it does not cross.
linearize v(xdut.ckin) v(xdut.ckinb) v(dd0) v(dd1) v(dd2) v(dd3) v(dd4) v(dd5) v(dd6) v(dd7)
let n1 = length(time)-1
let t1 = time[0,n1-1]
let t2 = time[1,n1]
let ix = vector(n1)+1
* rises of ckinb (rise0) and ckin (rise1) as lists, count in nrise
let rise0 = vector(200)*0
let rise1 = vector(200)*0
let nrise = vector(2)*0
foreach g 0 1
  let x = v(xdut.ckinb)-0.6
  if $g eq 1
    let x = v(xdut.ckin)-0.6
  end
  let x1 = x[0,n1-1]
  let x2 = x[1,n1]
  let up = ((x1 lt 0) ne (x2 lt 0))*(x2 ge 0)
  let cx = t1-x1*(t2-t1)/(x2-x1+1-up)
  let cum = floor(avg(up)*ix+0.5)
  let m = 0
  while m lt cum[n1-1]
    let sel = up*(cum eq m+1)
    let rise{$g}[m] = vecmax(cx*sel-10*(1-sel))
    let m = m+1
  end
  let nrise[$g] = m
end
let in_setup = 1
let in_hold = 1
foreach d 0 1 2 3 4 5 6 7
  let g = floor($d/4)
  let x = v(dd{$d})-0.6
  let x1 = x[0,n1-1]
  let x2 = x[1,n1]
  let cr = (x1 lt 0) ne (x2 lt 0)
  let cx = cr*(t1-x1*(t2-t1)/(x2-x1+1-cr))+10*(1-cr)
  let rise = (g eq 0)*rise0+(g eq 1)*rise1
  let m = 0
  while m lt nrise[g]
    if (rise[m] gt 6n)*(rise[m] lt 34n)
      let dt = rise[m]-cx
      let in_setup = least(in_setup, vecmin(dt+100*(dt lt 0)))
      let in_hold = least(in_hold, vecmin(-dt+100*(dt ge 0)))
    end
    let m = m+1
  end
end
let margin_in_setup_ps = 1e12*in_setup
let margin_in_hold_ps = 1e12*in_hold
echo "margin_in_setup_ps = $&margin_in_setup_ps"
echo "margin_in_hold_ps = $&margin_in_hold_ps"
.endc
.end
