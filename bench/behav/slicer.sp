* slicer, behavioural stand-in: an ideal comparator sampled at ck's rising crossing of 0.9 V,
* held for a clock period, q about 150 ps after the clock. Bench use only; the product block is
* spice/slicer.sp. Trims are ignored.
.subckt slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss
bcmp x vss v = 0.9 + 0.9 * tanh(v(inp, inn) / 1m)
acmp [x ck] [xd ckd] slc_adc
aff xd ckd null null qd qbd slc_ff
aout [qd qbd] [q qb] slc_dac
.model slc_adc adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
.model slc_ff d_dff(clk_delay = 150e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model slc_dac dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 30e-12 t_fall = 30e-12)
.ends slicer
