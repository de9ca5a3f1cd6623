* demux15, behavioural stand-in: /5 counter, 5-bit shift register a lane, word register
.subckt demux15 d0 d1 d2 d3 d4 d5 d6 d7 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 clk250 rstn vlow gnd
aad [d0 d1 d2 d3 d4 d5 d6 d7 ck rstn] [e0 e1 e2 e3 e4 e5 e6 e7 eck erstn] adc
ainv erstn ers inv
* counter 0..4: n0 = !c0 & !c2, n1 = c0 ^ c1, n2 = c0 & c1
an0 [c0b c2b] n0 and2
ax1 [c0 c1] n1 xor2
an2 [c0 c1] n2 and2
af0 n0 eck zero ers c0 c0b dff
af1 n1 eck zero ers c1 c1b dff
af2 n2 eck zero ers c2 c2b dff
* the word register loads after the shift that enters state 4
abuf c2 load buf
as0_0 e0 eck zero zero r0_0 r0_0b dff
as0_1 r0_0 eck zero zero r0_1 r0_1b dff
as0_2 r0_1 eck zero zero r0_2 r0_2b dff
as0_3 r0_2 eck zero zero r0_3 r0_3b dff
as0_4 r0_3 eck zero zero r0_4 r0_4b dff
aw0_0 r0_4 load zero zero w0 w0b dff
aw0_1 r0_3 load zero zero w1 w1b dff
aw0_2 r0_2 load zero zero w2 w2b dff
aw0_3 r0_1 load zero zero w3 w3b dff
aw0_4 r0_0 load zero zero w4 w4b dff
as1_0 e1 eck zero zero r1_0 r1_0b dff
as1_1 r1_0 eck zero zero r1_1 r1_1b dff
as1_2 r1_1 eck zero zero r1_2 r1_2b dff
as1_3 r1_2 eck zero zero r1_3 r1_3b dff
as1_4 r1_3 eck zero zero r1_4 r1_4b dff
aw1_0 r1_4 load zero zero w5 w5b dff
aw1_1 r1_3 load zero zero w6 w6b dff
aw1_2 r1_2 load zero zero w7 w7b dff
aw1_3 r1_1 load zero zero w8 w8b dff
aw1_4 r1_0 load zero zero w9 w9b dff
as2_0 e2 eck zero zero r2_0 r2_0b dff
as2_1 r2_0 eck zero zero r2_1 r2_1b dff
as2_2 r2_1 eck zero zero r2_2 r2_2b dff
as2_3 r2_2 eck zero zero r2_3 r2_3b dff
as2_4 r2_3 eck zero zero r2_4 r2_4b dff
aw2_0 r2_4 load zero zero w10 w10b dff
aw2_1 r2_3 load zero zero w11 w11b dff
aw2_2 r2_2 load zero zero w12 w12b dff
aw2_3 r2_1 load zero zero w13 w13b dff
aw2_4 r2_0 load zero zero w14 w14b dff
as3_0 e3 eck zero zero r3_0 r3_0b dff
as3_1 r3_0 eck zero zero r3_1 r3_1b dff
as3_2 r3_1 eck zero zero r3_2 r3_2b dff
as3_3 r3_2 eck zero zero r3_3 r3_3b dff
as3_4 r3_3 eck zero zero r3_4 r3_4b dff
aw3_0 r3_4 load zero zero w15 w15b dff
aw3_1 r3_3 load zero zero w16 w16b dff
aw3_2 r3_2 load zero zero w17 w17b dff
aw3_3 r3_1 load zero zero w18 w18b dff
aw3_4 r3_0 load zero zero w19 w19b dff
as4_0 e4 eck zero zero r4_0 r4_0b dff
as4_1 r4_0 eck zero zero r4_1 r4_1b dff
as4_2 r4_1 eck zero zero r4_2 r4_2b dff
as4_3 r4_2 eck zero zero r4_3 r4_3b dff
as4_4 r4_3 eck zero zero r4_4 r4_4b dff
aw4_0 r4_4 load zero zero w20 w20b dff
aw4_1 r4_3 load zero zero w21 w21b dff
aw4_2 r4_2 load zero zero w22 w22b dff
aw4_3 r4_1 load zero zero w23 w23b dff
aw4_4 r4_0 load zero zero w24 w24b dff
as5_0 e5 eck zero zero r5_0 r5_0b dff
as5_1 r5_0 eck zero zero r5_1 r5_1b dff
as5_2 r5_1 eck zero zero r5_2 r5_2b dff
as5_3 r5_2 eck zero zero r5_3 r5_3b dff
as5_4 r5_3 eck zero zero r5_4 r5_4b dff
aw5_0 r5_4 load zero zero w25 w25b dff
aw5_1 r5_3 load zero zero w26 w26b dff
aw5_2 r5_2 load zero zero w27 w27b dff
aw5_3 r5_1 load zero zero w28 w28b dff
aw5_4 r5_0 load zero zero w29 w29b dff
as6_0 e6 eck zero zero r6_0 r6_0b dff
as6_1 r6_0 eck zero zero r6_1 r6_1b dff
as6_2 r6_1 eck zero zero r6_2 r6_2b dff
as6_3 r6_2 eck zero zero r6_3 r6_3b dff
as6_4 r6_3 eck zero zero r6_4 r6_4b dff
aw6_0 r6_4 load zero zero w30 w30b dff
aw6_1 r6_3 load zero zero w31 w31b dff
aw6_2 r6_2 load zero zero w32 w32b dff
aw6_3 r6_1 load zero zero w33 w33b dff
aw6_4 r6_0 load zero zero w34 w34b dff
as7_0 e7 eck zero zero r7_0 r7_0b dff
as7_1 r7_0 eck zero zero r7_1 r7_1b dff
as7_2 r7_1 eck zero zero r7_2 r7_2b dff
as7_3 r7_2 eck zero zero r7_3 r7_3b dff
as7_4 r7_3 eck zero zero r7_4 r7_4b dff
aw7_0 r7_4 load zero zero w35 w35b dff
aw7_1 r7_3 load zero zero w36 w36b dff
aw7_2 r7_2 load zero zero w37 w37b dff
aw7_3 r7_1 load zero zero w38 w38b dff
aw7_4 r7_0 load zero zero w39 w39b dff
ada [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 c1] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 clk250] dac
azero zero pulldown
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
.model xor2 d_xor(rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model buf d_buffer(rise_delay=100p fall_delay=100p)
.model pulldown d_pulldown
.ends demux15
