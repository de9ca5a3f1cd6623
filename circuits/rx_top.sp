* rx_top: the receiver slice
.subckt rx_top vcc vdd gnd padp padn iref pd rstn b0 b1 b2 sq s0 s1 s2 s3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 c0 c1 c2 c3 v0 v1 v2
+ tah0 tah1 tah2 tah3 tah4 tal0 tal1 tal2 tal3 tal4 tbh0 tbh1 tbh2 tbh3 tbh4 tbl0 tbl1 tbl2 tbl3 tbl4 td0 td1 td2 td3 td4 ts0 ts1 ts2 ts3 ts4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 clk250 cah cal cbh cbl cd cs

* BIAS
xbias iref pd pg vtt vcc vdd gnd bias
xbias_ptat pt pg pd vcc gnd ptat
xbias_ctle ib_ctle pg iref pd vcc gnd bias_line
xbias_mixi ib_mixi pt iref pd vcc gnd bias_line
xbias_mixq ib_mixq pt iref pd vcc gnd bias_line
xbias_bbi ib_bbi pt iref pd vcc gnd bias_line
xbias_bbq ib_bbq pt iref pd vcc gnd bias_line
xbias_vref ib_vref pt iref pd vcc gnd bias_line
xbias_vco ib_vco pg iref pd vcc gnd bias_line
xbias_dac ib_dac pg iref pd vcc gnd bias_line
xbias_clkbuf ib_clkbuf pg iref pd vcc gnd bias_line
xbias_pii ib_pii pg iref pd vcc gnd bias_line
xbias_piq ib_piq pg iref pd vcc gnd bias_line
xbias_pick ib_pick pg iref pd vcc gnd bias_line
xbias_smp ib_smp pg iref pd vcc gnd bias_line
xbias_div ib_div pg iref pd vcc gnd bias_line
xbias_dmx ib_dmx pg iref pd vcc gnd bias_line
xbias_c2c ib_c2c pg iref pd vcc gnd bias_line

* LEVEL SHIFTERS
xlsh_b0 b0 b0h vcc vdd gnd lsh
xlsh_b1 b1 b1h vcc vdd gnd lsh
xlsh_b2 b2 b2h vcc vdd gnd lsh
xlsh_sq sq sqh vcc vdd gnd lsh
xlsh_s0 s0 s0h vcc vdd gnd lsh
xlsh_s1 s1 s1h vcc vdd gnd lsh
xlsh_s2 s2 s2h vcc vdd gnd lsh
xlsh_s3 s3 s3h vcc vdd gnd lsh
xlsh_c0 c0 c0h vcc vdd gnd lsh
xlsh_c1 c1 c1h vcc vdd gnd lsh
xlsh_c2 c2 c2h vcc vdd gnd lsh
xlsh_c3 c3 c3h vcc vdd gnd lsh

* INPUT
xterm padp padn rxp rxn vtt vcc gnd term
xctle rxp rxn yp yn b0h b1h b2h sqh ib_ctle vcc gnd ctle

* CLOCK
xidac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 itune ib_dac vcc vdd gnd idac
xvco vip vin vqp vqn s0h s1h s2h s3h itune ib_vco vcc gnd vco
xclkbuf vip vin vqp vqn cip cin cqp cqn ib_clkbuf vcc gnd clkbuf
* LO paths pass identical interpolators at fixed codes, so their delay cancels
xpii cip cin cqp cqn gnd gnd gnd gnd loip loin ib_pii vcc gnd pi
xpiq cqp cqn cin cip gnd gnd gnd gnd loqp loqn ib_piq vcc gnd pi
xpick cip cin cqn cqp c0h c1h c2h c3h ckp ckn ib_pick vcc gnd pi

* DATA PATH
xsampler yp yn ckp ckn s0p s0n s1p s1n ib_smp vcc gnd sampler
* first divider on CK fall
xdiv1 ckn ckp c2p c2n ib_div vcc gnd div2
xdiv2 c2p c2n c4p c4n ib_div vcc gnd div2
xdemux14 s0p s0n s1p s1n c2p c2n c4p c4n
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n ib_dmx vcc gnd demux14
xc2c0 m0p m0n dd0 ib_c2c vcc vdd gnd cml2cmos
xc2c1 m1p m1n dd1 ib_c2c vcc vdd gnd cml2cmos
xc2c2 m2p m2n dd2 ib_c2c vcc vdd gnd cml2cmos
xc2c3 m3p m3n dd3 ib_c2c vcc vdd gnd cml2cmos
xc2c4 m4p m4n dd4 ib_c2c vcc vdd gnd cml2cmos
xc2c5 m5p m5n dd5 ib_c2c vcc vdd gnd cml2cmos
xc2c6 m6p m6n dd6 ib_c2c vcc vdd gnd cml2cmos
xc2c7 m7p m7n dd7 ib_c2c vcc vdd gnd cml2cmos
xc2cck c4p c4n ck4 ib_c2c vcc vdd gnd cml2cmos
xdemux15 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 ck4 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 clk250 rstn vdd gnd demux15

* CLOCK RECOVERY FRONT END
xmixi yp yn loip loin aip ain ib_mixi vcc gnd mixer
xmixq yp yn loqp loqn bip bin ib_mixq vcc gnd mixer
xbbi aip ain ap an ib_bbi vcc gnd bbamp
xbbq bip bin bp bn ib_bbq vcc gnd bbamp
xcomb ap an bp bn dp dn sp sn combiner
xvref v0 v1 v2 thp thn ib_vref vcc vdd gnd vrefgen
xcmp_ah ap an thp thn tah0 tah1 tah2 tah3 tah4 clk250 cah cahb vdd gnd cmp
xcmp_al an ap thp thn tal0 tal1 tal2 tal3 tal4 clk250 cal calb vdd gnd cmp
xcmp_bh bp bn thp thn tbh0 tbh1 tbh2 tbh3 tbh4 clk250 cbh cbhb vdd gnd cmp
xcmp_bl bn bp thp thn tbl0 tbl1 tbl2 tbl3 tbl4 clk250 cbl cblb vdd gnd cmp
xcmp_d dp dn thn thn td0 td1 td2 td3 td4 clk250 cd cdb vdd gnd cmp
xcmp_s sp sn thn thn ts0 ts1 ts2 ts3 ts4 clk250 cs csb vdd gnd cmp
.ends rx_top
