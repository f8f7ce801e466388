* Cirlock slicer: decisions, clock-to-q, power
* Run from the repository root:
*   SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/slicer_tb.sp
* Ideal bench sources: 500 MHz 0/vdd clock with 40 ps linear edges, inputs at 0.9 V common
* mode, trims low (code zero, as tied in the lane), 15 fF on q and qb (10 fF of wire + a
* deserialiser flip-flop input).
* The differential input v(inp) - v(inn) changes 0.5 ns before each rising edge of ck
* (20 ps ramps); rising edges cross vdd/2 at 1.02 ns + 2 ns (n - 1), n = 1..25:
*   n    1    2   3   4    5    6     7   8     9   10..17               18..25
*   mV  -10  +1  -1  +10  -10  +250  -1  -250  +1   -10,+10,... (toggle)  +10 held
* Printed: the decision of cycles 2-9 (1 = q high), clock-to-q (ck crossing vdd/2 to q crossing
* vdd/2) for +/-1 mV and +/-10 mV, supply power over cycles 10-17 (q toggling every period)
* and 18-25 (q held), and the charge the ck pin draws on a rising edge (its buffer's cost).

.include build/hand/tt_027C_1v80.spice
.include spice/slicer.sp

.param vcm=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
Vts ts 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* differential input dv(t), split symmetrically about vcm
.param d1=-10m d2=1m d3=-1m d4=10m d5=-10m d6=250m d7=-1m d8=-250m d9=1m
.param da=-10m db=10m dh=10m
Vp inp 0 pwl(0 {vcm+d1/2}
+ 2.5n {vcm+d1/2} 2.52n {vcm+d2/2}  4.5n {vcm+d2/2} 4.52n {vcm+d3/2}
+ 6.5n {vcm+d3/2} 6.52n {vcm+d4/2}  8.5n {vcm+d4/2} 8.52n {vcm+d5/2}
+ 10.5n {vcm+d5/2} 10.52n {vcm+d6/2}  12.5n {vcm+d6/2} 12.52n {vcm+d7/2}
+ 14.5n {vcm+d7/2} 14.52n {vcm+d8/2}  16.5n {vcm+d8/2} 16.52n {vcm+d9/2}
+ 18.5n {vcm+d9/2} 18.52n {vcm+da/2}  20.5n {vcm+da/2} 20.52n {vcm+db/2}
+ 22.5n {vcm+db/2} 22.52n {vcm+da/2}  24.5n {vcm+da/2} 24.52n {vcm+db/2}
+ 26.5n {vcm+db/2} 26.52n {vcm+da/2}  28.5n {vcm+da/2} 28.52n {vcm+db/2}
+ 30.5n {vcm+db/2} 30.52n {vcm+da/2}  32.5n {vcm+da/2} 32.52n {vcm+db/2}
+ 34.5n {vcm+db/2} 34.52n {vcm+dh/2})
Vn inn 0 pwl(0 {vcm-d1/2}
+ 2.5n {vcm-d1/2} 2.52n {vcm-d2/2}  4.5n {vcm-d2/2} 4.52n {vcm-d3/2}
+ 6.5n {vcm-d3/2} 6.52n {vcm-d4/2}  8.5n {vcm-d4/2} 8.52n {vcm-d5/2}
+ 10.5n {vcm-d5/2} 10.52n {vcm-d6/2}  12.5n {vcm-d6/2} 12.52n {vcm-d7/2}
+ 14.5n {vcm-d7/2} 14.52n {vcm-d8/2}  16.5n {vcm-d8/2} 16.52n {vcm-d9/2}
+ 18.5n {vcm-d9/2} 18.52n {vcm-da/2}  20.5n {vcm-da/2} 20.52n {vcm-db/2}
+ 22.5n {vcm-db/2} 22.52n {vcm-da/2}  24.5n {vcm-da/2} 24.52n {vcm-db/2}
+ 26.5n {vcm-db/2} 26.52n {vcm-da/2}  28.5n {vcm-da/2} 28.52n {vcm-db/2}
+ 30.5n {vcm-db/2} 30.52n {vcm-da/2}  32.5n {vcm-da/2} 32.52n {vcm-db/2}
+ 34.5n {vcm-db/2} 34.52n {vcm-dh/2})

Xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss slicer
Cq q 0 15f
Cqb qb 0 15f

.option noinit
.control
tran 2p 50.5n
let vh = v(vdd)[0] / 2
* decision of cycle n: q 0.9 ns after its rising edge (1.02 ns + 2 ns (n - 1))
meas tran q_c2 find v(q) at=3.92n
meas tran q_c3 find v(q) at=5.92n
meas tran q_c4 find v(q) at=7.92n
meas tran q_c5 find v(q) at=9.92n
meas tran q_c7 find v(q) at=13.92n
meas tran q_c9 find v(q) at=17.92n
let dec_p1mv = q_c2 gt vh
let dec_m1mv = q_c3 gt vh
let dec_p10mv = q_c4 gt vh
let dec_m10mv = q_c5 gt vh
let dec_m1mv_after_p250mv = q_c7 gt vh
let dec_p1mv_after_m250mv = q_c9 gt vh
* clock-to-q: each window opens 50 ps before the cycle's clock crossing
meas tran ck_c2 when v(ck)=vh rise=1 from=2.97n
meas tran qr_c2 when v(q)=vh rise=1 from=2.97n
meas tran ck_c3 when v(ck)=vh rise=1 from=4.97n
meas tran qf_c3 when v(q)=vh fall=1 from=4.97n
meas tran ck_c4 when v(ck)=vh rise=1 from=6.97n
meas tran qr_c4 when v(q)=vh rise=1 from=6.97n
meas tran ck_c5 when v(ck)=vh rise=1 from=8.97n
meas tran qf_c5 when v(q)=vh fall=1 from=8.97n
let clk_to_q_rise_1mv = qr_c2 - ck_c2
let clk_to_q_fall_1mv = qf_c3 - ck_c3
let clk_to_q_rise_10mv = qr_c4 - ck_c4
let clk_to_q_fall_10mv = qf_c5 - ck_c5
* power over whole periods, each window starting 0.5 ns before a rising edge
meas tran i_tog avg i(Vdd) from=18.5n to=34.5n
meas tran i_held avg i(Vdd) from=34.5n to=50.5n
* clock pin: charge drawn over one rising edge (cycle 11); a buffer driving it spends
* charge x vdd each period
meas tran q_ck integ i(Vck) from=20.9n to=21.9n
let power_toggle_uw = -i_tog * v(vdd)[0] * 1e6
let power_held_uw = -i_held * v(vdd)[0] * 1e6
let ck_charge_fc = -q_ck * 1e15
let power_ck_buffer_uw = -q_ck * v(vdd)[0] * 500e6 * 1e6
echo "dec_p1mv = $&dec_p1mv"
echo "dec_m1mv = $&dec_m1mv"
echo "dec_p10mv = $&dec_p10mv"
echo "dec_m10mv = $&dec_m10mv"
echo "dec_m1mv_after_p250mv = $&dec_m1mv_after_p250mv"
echo "dec_p1mv_after_m250mv = $&dec_p1mv_after_m250mv"
echo "clk_to_q_rise_1mv = $&clk_to_q_rise_1mv"
echo "clk_to_q_fall_1mv = $&clk_to_q_fall_1mv"
echo "clk_to_q_rise_10mv = $&clk_to_q_rise_10mv"
echo "clk_to_q_fall_10mv = $&clk_to_q_fall_10mv"
echo "power_toggle_uw = $&power_toggle_uw"
echo "power_held_uw = $&power_held_uw"
echo "ck_charge_fc = $&ck_charge_fc"
echo "power_ck_buffer_uw = $&power_ck_buffer_uw"
.endc
.end
