* cmp: latched comparator with threshold inputs and offset trim
.subckt cmp inp inn thp thn t0 t1 t2 t3 t4 clk q qb vdd gnd

* CLOCK
xmckn clkb clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmckp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
cwclkb clkb gnd 2f ; wire est

* INPUT STAGE
* pMOS pairs suit the 0.45 to 0.65 V common mode; q goes high when inp - inn > thp - thn
xmtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u
xmi1 xa inp tail vdd sg13_lv_pmos w=4u l=0.13u
xmi2 xb inn tail vdd sg13_lv_pmos w=4u l=0.13u
xmr1 xa thn tail vdd sg13_lv_pmos w=4u l=0.13u
xmr2 xb thp tail vdd sg13_lv_pmos w=4u l=0.13u
cwtail tail gnd 2f ; wire est
cwxa xa gnd 2f ; wire est
cwxb xb gnd 2f ; wire est
xcxa xa gnd cap_cmim w=4.5u l=4.5u ; 30 fF sets the trim step
xcxb xb gnd cap_cmim w=4.5u l=4.5u

* LATCH
xmlpa oa ob xa vdd sg13_lv_pmos w=2u l=0.13u
xmlpb ob oa xb vdd sg13_lv_pmos w=2u l=0.13u
xmlna oa ob gnd gnd sg13_lv_nmos w=1u l=0.13u
xmlnb ob oa gnd gnd sg13_lv_nmos w=1u l=0.13u
cwoa oa gnd 2f ; wire est
cwob ob gnd 2f ; wire est

* RESET WHILE CLK IS LOW
xmrxa xa clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmrxb xb clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmroa oa clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmrob ob clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* OFFSET TRIM
* Bit i moves 2^i unit capacitors from xb to xa; one fixed unit on xb centres code 16.
* A higher code slows xa, so the threshold on inp - inn falls.
xmin0 t0b t0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmip0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmin1 t1b t1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmip1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmin2 t2b t2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmip2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmin3 t3b t3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmip3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmin4 t4b t4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmip4 t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsa0 xa t0 ca0 gnd sg13_lv_nmos w=0.15u l=0.13u m=1
xmca0 vdd ca0 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=1 ; unit, inverted pMOS gate
xmsb0 xb t0b cb0 gnd sg13_lv_nmos w=0.15u l=0.13u m=1
xmcb0 vdd cb0 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=1
xmsa1 xa t1 ca1 gnd sg13_lv_nmos w=0.15u l=0.13u m=2
xmca1 vdd ca1 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=2
xmsb1 xb t1b cb1 gnd sg13_lv_nmos w=0.15u l=0.13u m=2
xmcb1 vdd cb1 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=2
xmsa2 xa t2 ca2 gnd sg13_lv_nmos w=0.15u l=0.13u m=4
xmca2 vdd ca2 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=4
xmsb2 xb t2b cb2 gnd sg13_lv_nmos w=0.15u l=0.13u m=4
xmcb2 vdd cb2 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=4
xmsa3 xa t3 ca3 gnd sg13_lv_nmos w=0.15u l=0.13u m=8
xmca3 vdd ca3 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=8
xmsb3 xb t3b cb3 gnd sg13_lv_nmos w=0.15u l=0.13u m=8
xmcb3 vdd cb3 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=8
xmsa4 xa t4 ca4 gnd sg13_lv_nmos w=0.15u l=0.13u m=16
xmca4 vdd ca4 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=16
xmsb4 xb t4b cb4 gnd sg13_lv_nmos w=0.15u l=0.13u m=16
xmcb4 vdd cb4 vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=16
xmda0 ca0 t0b gnd gnd sg13_lv_nmos w=0.15u l=0.13u ; grounds the unit when off
xmdb0 cb0 t0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmda1 ca1 t1b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmdb1 cb1 t1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmda2 ca2 t2b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmdb2 cb2 t2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmda3 ca3 t3b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmdb3 cb3 t3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmda4 ca4 t4b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmdb4 cb4 t4 gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmsbf xb vdd cbf gnd sg13_lv_nmos w=0.15u l=0.13u m=1
xmcbf vdd cbf vdd vdd sg13_lv_pmos w=0.15u l=0.15u m=1

* OUTPUT INVERTERS
* isolate the latch from the SR latch, whose state would otherwise load oa and ob unequally
xmna na oa gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmpa na oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnb nb ob gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmpb nb ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* SR LATCH
* holds the decision through the reset half of the clock
xmsp1 q nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsn1 q nb sq1 gnd sg13_lv_nmos w=0.6u l=0.13u
xmsn2 sq1 qb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmsp3 qb na vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsp4 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsn3 qb na sq2 gnd sg13_lv_nmos w=0.6u l=0.13u
xmsn4 sq2 q gnd gnd sg13_lv_nmos w=0.6u l=0.13u
cwq q gnd 10f ; wire est, route to the logic
cwqb qb gnd 10f ; wire est, route to the logic
.ends cmp
