* dco_tb: Cirlock DCO at the start code
* Band 3, fine code 32, no proportional cell, typical corner (Cirlock architecture, Blocks and
* ports, DCO law and Budgets).
* Run from the repository root:
*   SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/dco_tb.sp
* dco_rst is held through the operating point and released at 0.5 ns (start from rest, R8); the
* ring settles for 10 ns (about 7 vring time constants) and four periods are measured on the
* rail clocks. Prints name = number: frequency, duty error of each clock (high time - T/2),
* quadrature error of ck90, ck180, ck270 against ck0 (rising crossings of vdd/2 against their
* share of the period), o0 to o180 in degrees, time to the first ck0 edge after the release,
* and supply power: total, ring + array (from the currents of its supply branches) and clkbuf
* (the rest).
.include build/hand/tt_027C_1v80.spice
.include spice/dco_array.sp
.include spice/dco_ring.sp
.include spice/clkbuf.sp
.include spice/dco.sp

Vdd vddo 0 {vdd}
* band 3 = 011; fine code 32 = row 4, column 0: r0..r3 = 1, every c = 0 (row 4 is even)
Vb2 b2 0 0
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Vr7 r7 0 0
Vr6 r6 0 0
Vr5 r5 0 0
Vr4 r4 0 0
Vr3 r3 0 {vdd}
Vr2 r2 0 {vdd}
Vr1 r1 0 {vdd}
Vr0 r0 0 {vdd}
Vc7 c7 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vp7 p7 0 0
Vp6 p6 0 0
Vp5 p5 0 0
Vp4 p4 0 0
Vp3 p3 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

xdco vddo b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 rst ck0 ck90 ck180 ck270 0 dco
* each rail clock: 30 fF of wire and two slicer clock inputs (15 fF each)
Cl0   ck0   0 60f
Cl90  ck90  0 60f
Cl180 ck180 0 60f
Cl270 ck270 0 60f

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
* ring + array supply current, exactly: the diode's segments and the leg (their switches) and
* RFIX; the rest of dco_array on vddo is static CMOS logic
.save all
+ @m.xdco.xarr.xsd0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsd7.msky130_fd_pr__pfet_01v8[id]
+ @m.xdco.xarr.xsl.msky130_fd_pr__pfet_01v8[id]
+ @r.xdco.xarr.xrfix.rsky130_fd_pr__res_generic_po[i]

.control
tran 5p 21n
let vh = 0.5*v(vddo)[0]
meas tran t_first when v(ck0)=vh rise=1
meas tran ta when v(ck0)=vh rise=1 td=10.5n
meas tran tb when v(ck0)=vh rise=5 td=10.5n
let period = (tb - ta)/4
let dco_freq_mhz = 1e-6/period
* duty: high time of each clock minus half a period (first full pulse after ta)
meas tran r0a when v(ck0)=vh rise=1 td=10.5n
meas tran f0a when v(ck0)=vh fall=1 td=$&r0a
meas tran r90a when v(ck90)=vh rise=1 td=$&ta
meas tran f90a when v(ck90)=vh fall=1 td=$&r90a
meas tran r180a when v(ck180)=vh rise=1 td=$&ta
meas tran f180a when v(ck180)=vh fall=1 td=$&r180a
meas tran r270a when v(ck270)=vh rise=1 td=$&ta
meas tran f270a when v(ck270)=vh fall=1 td=$&r270a
let duty0_err_ps = 1e12*(f0a - r0a - period/2)
let duty90_err_ps = 1e12*(f90a - r90a - period/2)
let duty180_err_ps = 1e12*(f180a - r180a - period/2)
let duty270_err_ps = 1e12*(f270a - r270a - period/2)
let quad90_err_ps = 1e12*(r90a - ta - period/4)
let quad180_err_ps = 1e12*(r180a - ta - period/2)
let quad270_err_ps = 1e12*(r270a - ta - 3*period/4)
* ring phases: o180 against o0 at vring/2
meas tran vring_v avg v(xdco.vring) from=$&ta to=$&tb
let vrh = vring_v/2
meas tran o0r when v(xdco.o0)=vrh rise=1 td=$&ta
meas tran o180r when v(xdco.o180)=vrh rise=1 td=$&o0r
let o0_o180_deg = 360*(o180r - o0r)/period
let start_ns = 1e9*(t_first - 0.55n)
* supply power over the four periods
meas tran itot avg i(Vdd) from=$&ta to=$&tb
let iarr = @m.xdco.xarr.xsd0.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd1.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd2.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd3.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd4.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd5.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd6.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsd7.msky130_fd_pr__pfet_01v8[id] + @m.xdco.xarr.xsl.msky130_fd_pr__pfet_01v8[id] + @r.xdco.xarr.xrfix.rsky130_fd_pr__res_generic_po[i]
meas tran iarr_avg avg iarr from=$&ta to=$&tb
let p_total_mw = -1e3*itot*v(vddo)[0]
let p_ring_array_mw = 1e3*iarr_avg*v(vddo)[0]
let p_clkbuf_mw = p_total_mw - p_ring_array_mw
print dco_freq_mhz duty0_err_ps duty90_err_ps duty180_err_ps duty270_err_ps
print quad90_err_ps quad180_err_ps quad270_err_ps o0_o180_deg start_ns vring_v
print p_total_mw p_clkbuf_mw p_ring_array_mw
.endc
.end
