* dco, behavioural stand-in for the parent spice/dco.sp (bench use only): a phase integrator
* whose rate follows the codes by the plan's law (Cirlock architecture, "DCO law"):
*   f = F0 * KB^(band - 3) * S^(n - 32) * (1 + PROP * cells_p)
* with n = 8 * row + col decoded from r and c as the logic drives them (row = number of r high;
* col = number of c high in even rows, 8 minus it in odd rows). ck phases are sharpened sines of
* the phase ph (cycles): ck0 rises at whole ph, ck90 a quarter later, and so on.
* The phase node starts from .ic v(...ph); dco_rst high stops it.
.subckt dco vddo b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 dco_rst ck0 ck90 ck180 ck270 vss
+ params: f0=500e6 kb=1.08 s=1.0015 prop=0.0002 vt=0.9
bband band vss v = 4*u(v(b2)-vt) + 2*u(v(b1)-vt) + u(v(b0)-vt)
brow row vss v = u(v(r0)-vt) + u(v(r1)-vt) + u(v(r2)-vt) + u(v(r3)-vt) + u(v(r4)-vt) + u(v(r5)-vt) + u(v(r6)-vt) + u(v(r7)-vt)
bcol ccount vss v = u(v(c0)-vt) + u(v(c1)-vt) + u(v(c2)-vt) + u(v(c3)-vt) + u(v(c4)-vt) + u(v(c5)-vt) + u(v(c6)-vt) + u(v(c7)-vt)
bpro pcount vss v = u(v(p0)-vt) + u(v(p1)-vt) + u(v(p2)-vt) + u(v(p3)-vt) + u(v(p4)-vt) + u(v(p5)-vt) + u(v(p6)-vt) + u(v(p7)-vt)
bfine fine vss v = 8*v(row) + (abs(v(row)/2 - floor(v(row)/2 + 0.25)) < 0.25 ? v(ccount) : 8 - v(ccount))
bfreq freq vss v = f0 * pwr(kb, v(band) - 3) * pwr(s, v(fine) - 32) * (1 + prop * v(pcount))
* phase integrator: 1 F charged by freq amperes gives ph in cycles
bph vss ph i = v(freq) * (1 - u(v(dco_rst) - vt))
cph ph vss 1
bck0 ck0 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * v(ph)))
bck90 ck90 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * (v(ph) - 0.25)))
bck180 ck180 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * (v(ph) - 0.5)))
bck270 ck270 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * (v(ph) - 0.75)))
.ends dco
