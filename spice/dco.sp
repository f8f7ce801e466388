* dco: the Cirlock DCO
.subckt dco vddo b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 dco_rst ck0 ck90 ck180 ck270 vss
xarr vddo vring b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 vss dco_array
xring vring dco_rst o0 o90 o180 o270 vss dco_ring
xbuf o0 o90 o180 o270 ck0 ck90 ck180 ck270 vddo vss clkbuf
* wire between the array and the ring: vring 50 fF (its decap is in dco_array)
cwr   vring vss 50f
.ends dco
