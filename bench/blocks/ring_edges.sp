* ring_edges: the ring's phases into the clock buffer
* Run from the repository root:
*   SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/ring_edges.sp
* The ring (spice/dco_ring.sp) on a fixed vring of 0.99 V, its lock supply at 500 MHz, with the
* plan's 5 fF on each node, driving the clock buffer's schematic loaded by the lane's 48.87 fF a
* phase, at tt. Prints the ring's period, o0's 10-90 % edges of the ring's swing and its
* extremes, o0 to ck0 and ck0's duty error: the edges that bench/clkbuf_phase.sp gives its
* inputs. Apart, one stage's NMOS and PMOS at vring/2 on gate and drain: their V/I is the
* resistance behind those inputs.
.include build/hand/tt_027C_1v80.spice
.include spice/dco_ring.sp
.include spice/clkbuf.sp

Vdd vddo 0 {vdd}
Vr vring 0 0.99
Vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Xr vring rst o0 o90 o180 o270 0 dco_ring
C0 o0 0 5f
C1 o90 0 5f
C2 o180 0 5f
C3 o270 0 5f
Xb o0 o90 o180 o270 ck0 ck90 ck180 ck270 vddo 0 clkbuf
Cl0 ck0 0 48.87f
Cl1 ck90 0 48.87f
Cl2 ck180 0 48.87f
Cl3 ck270 0 48.87f
* a stage's devices at half swing
Vdn dn 0 0.495
Vdp dp 0 0.495
Vgn gn 0 0.99
XSN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XSP dp 0 vring vring sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18

.control
tran 2p 16n
let vh = v(vddo)[0] / 2
meas tran per trig v(o0) val=0.495 rise=5 targ v(o0) val=0.495 rise=6
meas tran o0_rise trig v(o0) val=0.099 rise=5 targ v(o0) val=0.891 rise=5
meas tran o0_fall trig v(o0) val=0.891 fall=5 targ v(o0) val=0.099 fall=5
meas tran o0_max max v(o0) from=10n to=16n
meas tran o0_min min v(o0) from=10n to=16n
meas tran o0_ck0 trig v(o0) val=0.495 rise=5 targ v(ck0) val=$&vh rise=5
meas tran ck0_high trig v(ck0) val=$&vh rise=5 targ v(ck0) val=$&vh fall=5
meas tran i_n avg i(Vdn) from=1n to=2n
meas tran i_p avg i(Vdp) from=1n to=2n
let rn_kohm = 0.495 / abs(i_n) / 1000
let rp_kohm = 0.495 / abs(i_p) / 1000
let period_ps = per * 1e12
let o0_rise_ps = o0_rise * 1e12
let o0_fall_ps = o0_fall * 1e12
let o0_ck0_ps = o0_ck0 * 1e12
let duty_ck0_ps = (ck0_high - per / 2) * 1e12
echo "period_ps = $&period_ps"
echo "o0_rise_ps = $&o0_rise_ps"
echo "o0_fall_ps = $&o0_fall_ps"
echo "o0_max_v = $&o0_max"
echo "o0_min_v = $&o0_min"
echo "o0_to_ck0_ps = $&o0_ck0_ps"
echo "duty_ck0_ps = $&duty_ck0_ps"
echo "stage_nmos_kohm = $&rn_kohm"
echo "stage_pmos_kohm = $&rp_kohm"
.endc
.end
