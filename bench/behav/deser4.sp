* deser4, behavioural stand-in (bench use only; the product block is spice/deser4.sp), with the
* product's framing: rb takes b mid-window on cka; on each ckb rising edge at T, a1 <= a
* (sampled at T - 1 UI), a2 <= a1, b2 <= rb (sampled at T - 2 UI), b3 <= b2; on clk250's falling
* edge Tc, q0..q3 <= b3, a2, b2, a1: the samples at Tc - 5 + k UI for data (ckb = ck180 rising at
* Tc - 1), and at Tc - 4.5 + k UI for the edge instance (ckb = ck270), so edge q[k] lies half a
* UI after data q[k] (review R5: q launched on clk250's falling edge).
.subckt deser4 a b cka ckb clk250 clk250_b q0 q1 q2 q3 vdd vss
ain [a b cka ckb clk250] [ad bd kad kbd kd] des_adc
arb bd kad null null rb nrb des_ff
aa1 ad kbd null null a1 na1 des_ff
aa2 a1 kbd null null a2 na2 des_ff
ab2 rb kbd null null b2 nb2 des_ff
ab3 b2 kbd null null b3 nb3 des_ff
ainv kd kdn des_inv
aq0 b3 kdn null null y0 ny0 des_ff
aq1 a2 kdn null null y1 ny1 des_ff
aq2 b2 kdn null null y2 ny2 des_ff
aq3 a1 kdn null null y3 ny3 des_ff
aout [y0 y1 y2 y3] [q0 q1 q2 q3] des_dac
.model des_adc adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
.model des_inv d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
.model des_ff d_dff(clk_delay = 80e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
.model des_dac dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 40e-12 t_fall = 40e-12)
.ends deser4
