* Cirlock clock buffer phase error
* Four 500 MHz phases at ring swing (0 to 1.0 V), each a trapezoid through 5 kohm, the ring
* stage's drive at half swing (V/I of its low-Vt devices at vring/2: 4.1 kohm NMOS, 6.0 kohm
* PMOS, tt). The ramps (660 ps rising, 545 ps falling, 0 to 100 %) give the buffer's inputs the
* ring's own 10-90 % edges, 550 ps rising and 432 ps falling, as bench/blocks/ring_edges.sp
* measures them on spice/dco_ring.sp at vring 0.99 V with this buffer and the lane's loads
* (tt_027C_1v80); the deck prints the edges it gives (in_rise_ps, in_fall_ps). Each output
* carries the lane's load on a phase as one capacitor, 48.87 fF (doc/clocks.md,
* bench/clock_loads.py at tt).
* After three periods the fourth is measured: each phase's rising crossing of vdd/2 against
* ck0's plus its quarter period, and each phase's high time less T/2; phase_error_ps is the
* largest magnitude of the seven. Every crossing starts at 1 s, so that one not found leaves a
* figure of about 1e12 ps, never a plausible one.

.param tr=660p tf=545p pw={1n - (tr + tf) / 2} ron=5k
Vdd vddo 0 {vdd}
V0 s0 0 pulse(0 1.0 0.2n {tr} {tf} {pw} 2n)
V90 s90 0 pulse(0 1.0 0.7n {tr} {tf} {pw} 2n)
V180 s180 0 pulse(0 1.0 1.2n {tr} {tf} {pw} 2n)
V270 s270 0 pulse(0 1.0 1.7n {tr} {tf} {pw} 2n)
R0 s0 o0 {ron}
R90 s90 o90 {ron}
R180 s180 o180 {ron}
R270 s270 o270 {ron}

Xdut o0 o90 o180 o270 ck0 ck90 ck180 ck270 vddo 0 clkbuf

C0 ck0 0 48.87f
C90 ck90 0 48.87f
C180 ck180 0 48.87f
C270 ck270 0 48.87f

.control
set num_threads=1
tran 2p 9.8n
let vh = v(vddo)[0] / 2
let r0 = 1
let r90 = 1
let r180 = 1
let r270 = 1
let f0 = 1
let f90 = 1
let f180 = 1
let f270 = 1
meas tran r0 when v(ck0)=$&vh rise=1 td=6.2n
let t0 = r0
meas tran r90 when v(ck90)=$&vh rise=1 td=$&t0
meas tran r180 when v(ck180)=$&vh rise=1 td=$&t0
meas tran r270 when v(ck270)=$&vh rise=1 td=$&t0
meas tran f0 when v(ck0)=$&vh fall=1 td=$&t0
let t90 = r90
let t180 = r180
let t270 = r270
meas tran f90 when v(ck90)=$&vh fall=1 td=$&t90
meas tran f180 when v(ck180)=$&vh fall=1 td=$&t180
meas tran f270 when v(ck270)=$&vh fall=1 td=$&t270
* input edges at the buffer (10-90 % of 1.0 V) and the path o0 to ck0
meas tran in_rise trig v(o0) val=0.1 rise=1 td=6n targ v(o0) val=0.9 rise=1 td=6n
meas tran in_fall trig v(o0) val=0.9 fall=1 td=6n targ v(o0) val=0.1 fall=1 td=6n
meas tran o0_ck0 trig v(o0) val=0.5 rise=1 td=5.6n targ v(ck0) val=$&vh rise=1 td=5.6n
let q90_ps = (r90 - r0 - 0.5n) * 1e12
let q180_ps = (r180 - r0 - 1n) * 1e12
let q270_ps = (r270 - r0 - 1.5n) * 1e12
let d0_ps = (f0 - r0 - 1n) * 1e12
let d90_ps = (f90 - r90 - 1n) * 1e12
let d180_ps = (f180 - r180 - 1n) * 1e12
let d270_ps = (f270 - r270 - 1n) * 1e12
let w = abs(q90_ps)
let e = abs(q180_ps)
let w = (w + e + abs(w - e)) / 2
let e = abs(q270_ps)
let w = (w + e + abs(w - e)) / 2
let e = abs(d0_ps)
let w = (w + e + abs(w - e)) / 2
let e = abs(d90_ps)
let w = (w + e + abs(w - e)) / 2
let e = abs(d180_ps)
let w = (w + e + abs(w - e)) / 2
let e = abs(d270_ps)
let w = (w + e + abs(w - e)) / 2
let in_rise_ps = in_rise * 1e12
let in_fall_ps = in_fall * 1e12
let o0_ck0_ps = o0_ck0 * 1e12
echo "quad_ck90_ps = $&q90_ps"
echo "quad_ck180_ps = $&q180_ps"
echo "quad_ck270_ps = $&q270_ps"
echo "duty_ck0_ps = $&d0_ps"
echo "duty_ck90_ps = $&d90_ps"
echo "duty_ck180_ps = $&d180_ps"
echo "duty_ck270_ps = $&d270_ps"
echo "in_rise_ps = $&in_rise_ps"
echo "in_fall_ps = $&in_fall_ps"
echo "o0_to_ck0_ps = $&o0_ck0_ps"
echo "phase_error_ps = $&w"
.endc
.end
