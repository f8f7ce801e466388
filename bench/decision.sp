* Cirlock slicer decision time
* ck rising through vdd/2 to the outputs crossing vdd/2, for a +/-1 mV differential input at
* 0.9 V common mode driven through 50 ohm, trim code zero. Decisions alternate in sign
* (-1, +1, -1 mV at the rising edges of 0.5, 2.5 and 4.5 ns), so the SR latch moves at the two
* measured edges. For each sign the delay is that of the later of q and qb; ck_to_q_ps is the
* slower sign. The clock's 125 ps ramp is the lane's clock buffer edge (100 ps 10-90 %).

Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.5n 125p 125p 875p 2n)
Vts ts 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* input: the sign changes in the middle of each clock-low phase
Vp sp 0 pwl(0 0.8995 2n 0.8995 2.01n 0.9005 4n 0.9005 4.01n 0.8995)
Vn sn 0 pwl(0 0.9005 2n 0.9005 2.01n 0.8995 4n 0.8995 4.01n 0.9005)
Rp sp inp 50
Rn sn inn 50

Xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd 0 slicer

* q and qb loads: 10 fF of wire and the input of a deserialiser flop, the master latch of
* deser4_ff (spice/deser4.sp) with its sizes, transparent (its clock low) as when the slicer
* decides: the transmission gate into the master node, its inverter and its keeper
Cwq q 0 10f
Cwqb qb 0 10f
Vfck fck 0 0
Vfckn fckn 0 {vdd}
XT1Nq mq fckn q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Pq mq fck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1Pq mbq mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1Nq mbq mq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P1q f1pq mbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2q mq fckn f1pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2q mq fck f1nq 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1q f1nq mbq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Nb mb fckn qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Pb mb fck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1Pb mbb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1Nb mbb mb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P1b f1pb mbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2b mb fckn f1pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2b mb fck f1nb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1b f1nb mbb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
tran 1p 5.6n
let vh = v(vdd)[0] / 2
* +1 mV at the second edge: q rises, qb falls
meas tran q_rise trig v(ck) val=$&vh rise=2 targ v(q) val=$&vh rise=1 td=2.4n
meas tran qb_fall trig v(ck) val=$&vh rise=2 targ v(qb) val=$&vh fall=1 td=2.4n
* -1 mV at the third edge: q falls, qb rises
meas tran q_fall trig v(ck) val=$&vh rise=3 targ v(q) val=$&vh fall=1 td=4.4n
meas tran qb_rise trig v(ck) val=$&vh rise=3 targ v(qb) val=$&vh rise=1 td=4.4n
let q_rise_ps = q_rise * 1e12
let qb_fall_ps = qb_fall * 1e12
let q_fall_ps = q_fall * 1e12
let qb_rise_ps = qb_rise * 1e12
let pos_ps = (q_rise_ps + qb_fall_ps + abs(q_rise_ps - qb_fall_ps)) / 2
let neg_ps = (q_fall_ps + qb_rise_ps + abs(q_fall_ps - qb_rise_ps)) / 2
let worst_ps = (pos_ps + neg_ps + abs(pos_ps - neg_ps)) / 2
echo "q_rise_ps = $&q_rise_ps"
echo "qb_fall_ps = $&qb_fall_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "qb_rise_ps = $&qb_rise_ps"
echo "ck_to_q_pos_ps = $&pos_ps"
echo "ck_to_q_neg_ps = $&neg_ps"
echo "ck_to_q_ps = $&worst_ps"
.endc
.end
