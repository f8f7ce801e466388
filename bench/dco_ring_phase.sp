* Cirlock DCO ring phase error
* The ring alone, fed from an ideal current source (output resistance above 100 kohm) at the
* current that gives 500 MHz on the schematic at each corner (doc/dco_ring.md, The row), each
* phase loaded by the gate of one clock buffer input device. dco_rst is high through the
* operating point and falls at 0.3 ns; after 5 ns of settle, two periods of o0 are measured.
* Each o0 rising crossing of vring/2 starts a period T; o90 and o180 must cross T/4 and T/2 later.
* phase_error_ps is the worst of |e90| and |e180| over both periods.

* lock current by corner (vdd tells the corners apart)
.param i_tt = 190.8u
.param i_ss = 233.2u
.param i_ff = 160.3u
.param iring = {vdd < 1.75 ? i_ss : (vdd > 1.85 ? i_ff : i_tt)}

Vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
Iring 0 vring {iring}
Xdut vring rst o0 o90 o180 o270 0 dco_ring

* buffer input devices: XNA_*, XNB_* of spice/clkbuf.sp, drains held at mid-rail
Vld ld 0 {vdd / 2}
XL0   ld o0   0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL90  ld o90  0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL180 ld o180 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL270 ld o270 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 1p 13n
* threshold: half the mean vring over the measured span
meas tran vring_avg avg v(vring) from=5n to=13n
let vh = vring_avg / 2
meas tran t0a when v(o0)=$&vh rise=1 td=5n
meas tran t0b when v(o0)=$&vh rise=2 td=5n
meas tran t0c when v(o0)=$&vh rise=3 td=5n
meas tran t90a when v(o90)=$&vh rise=1 td=$&t0a
meas tran t90b when v(o90)=$&vh rise=1 td=$&t0b
meas tran t180a when v(o180)=$&vh rise=1 td=$&t0a
meas tran t180b when v(o180)=$&vh rise=1 td=$&t0b
let ta = t0b - t0a
let tb = t0c - t0b
let e90a = abs(t90a - t0a - ta / 4) * 1e12
let e90b = abs(t90b - t0b - tb / 4) * 1e12
let e180a = abs(t180a - t0a - ta / 2) * 1e12
let e180b = abs(t180b - t0b - tb / 2) * 1e12
let e90_ps = (e90a + e90b + abs(e90a - e90b)) / 2
let e180_ps = (e180a + e180b + abs(e180a - e180b)) / 2
let worst_ps = (e90_ps + e180_ps + abs(e90_ps - e180_ps)) / 2
let freq_mhz = 2e-6 / (t0c - t0a)
let iring_ua = @Iring[dc] * 1e6
echo "iring_ua = $&iring_ua"
echo "freq_mhz = $&freq_mhz"
echo "vring_v = $&vring_avg"
echo "e90_ps = $&e90_ps"
echo "e180_ps = $&e180_ps"
echo "phase_error_ps = $&worst_ps"
.endc
.end
