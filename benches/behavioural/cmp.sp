* cmp, behavioural stand-in: decides at the rising clock edge, trim ignored
.subckt cmp inp inn thp thn t0 t1 t2 t3 t4 clk q qb vlow gnd
bd d gnd v = (v(inp) - v(inn)) - (v(thp) - v(thn)) > 0 ? 1 : 0
aad [d clk] [dd cd] adc
aff dd cd zero zero qd qbd dff
ada [qd qbd] [q qb] dac
azero zero pulldown
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model pulldown d_pulldown
.ends cmp
