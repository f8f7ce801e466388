* clkdiv2, behavioural stand-in: a toggle flip-flop on ck0's rising edge. Bench use only; the
* product block is spice/clkdiv2.sp.
.subckt clkdiv2 ck0 ck180 clk250 clk250_b vdd vss
ain [ck0] [ckd] div_adc
aff nq ckd null null qd nq div_ff
aout [qd nq] [clk250 clk250_b] div_dac
.model div_adc adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
.model div_ff d_dff(clk_delay = 60e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
.model div_dac dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 30e-12 t_fall = 30e-12)
.ends clkdiv2
