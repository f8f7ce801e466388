* dco_array: DCO ring supply
.subckt dco_array vddo vring b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 vss

*---- reference branch: vddo -> RB -> ladder -> RPQ (proportional) -> RM -> MN1 diode
* RB: row 0's feed, at the ladder's fixed point (2.8 kohm)
XRB vddo row0 sky130_fd_pr__res_generic_po w=0.5 l=26.06
* RS: row-to-row poly, 723 ohm falling 2.3 % a row; each filled row takes about one RS off R_ref
XRS0 row0 row1 sky130_fd_pr__res_generic_po w=1 l=14.16   $ 723 ohm
XRS1 row1 row2 sky130_fd_pr__res_generic_po w=1 l=13.84   $ 706 ohm
XRS2 row2 row3 sky130_fd_pr__res_generic_po w=1 l=13.50   $ 690 ohm
XRS3 row3 row4 sky130_fd_pr__res_generic_po w=1 l=13.17   $ 672 ohm
XRS4 row4 row5 sky130_fd_pr__res_generic_po w=1 l=12.84   $ 656 ohm
XRS5 row5 row6 sky130_fd_pr__res_generic_po w=1 l=12.51   $ 639 ohm
XRS6 row6 row7 sky130_fd_pr__res_generic_po w=1 l=12.17   $ 621 ohm
* RPQ: 478 ohm in series, bypassed by the proportional cells
XRPQ row7 nprop sky130_fd_pr__res_generic_po w=1 l=9.36
* RM: the main poly, most of R_ref (20.0 kohm); with RB and RS it sets I_ref = 43.1 uA at code 32
XRM nprop na sky130_fd_pr__res_generic_po w=0.5 l=184.4
* wire loads on the row nodes until the block is drawn (Cirlock architecture, Wire loads)
CW0 row0 vss 15f
CW1 row1 vss 15f
CW2 row2 vss 15f
CW3 row3 vss 15f
CW4 row4 vss 15f
CW5 row5 vss 15f
CW6 row6 vss 15f
CW7 row7 vss 15f

*---- fine cells, 8 x 8: lsw is the cell's size by turn-on position k (k = j in even rows, 7 - j in
* odd rows): 1.65 (79 kohm with the switch) at k = 0 down to 0.845 (48 kohm) at k = 7
* row 0: columns counted from the left (c)
Xc00 vddo row0 r0 vddo c0 vss dco_array_cell lsw=1.650
Xc01 vddo row0 r0 vddo c1 vss dco_array_cell lsw=1.535
Xc02 vddo row0 r0 vddo c2 vss dco_array_cell lsw=1.420
Xc03 vddo row0 r0 vddo c3 vss dco_array_cell lsw=1.305
Xc04 vddo row0 r0 vddo c4 vss dco_array_cell lsw=1.190
Xc05 vddo row0 r0 vddo c5 vss dco_array_cell lsw=1.075
Xc06 vddo row0 r0 vddo c6 vss dco_array_cell lsw=0.960
Xc07 vddo row0 r0 vddo c7 vss dco_array_cell lsw=0.845
* row 1: columns counted from the right (cb)
Xc10 vddo row1 r1 r0 cb0 vss dco_array_cell lsw=0.845
Xc11 vddo row1 r1 r0 cb1 vss dco_array_cell lsw=0.960
Xc12 vddo row1 r1 r0 cb2 vss dco_array_cell lsw=1.075
Xc13 vddo row1 r1 r0 cb3 vss dco_array_cell lsw=1.190
Xc14 vddo row1 r1 r0 cb4 vss dco_array_cell lsw=1.305
Xc15 vddo row1 r1 r0 cb5 vss dco_array_cell lsw=1.420
Xc16 vddo row1 r1 r0 cb6 vss dco_array_cell lsw=1.535
Xc17 vddo row1 r1 r0 cb7 vss dco_array_cell lsw=1.650
* row 2: columns counted from the left (c)
Xc20 vddo row2 r2 r1 c0 vss dco_array_cell lsw=1.650
Xc21 vddo row2 r2 r1 c1 vss dco_array_cell lsw=1.535
Xc22 vddo row2 r2 r1 c2 vss dco_array_cell lsw=1.420
Xc23 vddo row2 r2 r1 c3 vss dco_array_cell lsw=1.305
Xc24 vddo row2 r2 r1 c4 vss dco_array_cell lsw=1.190
Xc25 vddo row2 r2 r1 c5 vss dco_array_cell lsw=1.075
Xc26 vddo row2 r2 r1 c6 vss dco_array_cell lsw=0.960
Xc27 vddo row2 r2 r1 c7 vss dco_array_cell lsw=0.845
* row 3: columns counted from the right (cb)
Xc30 vddo row3 r3 r2 cb0 vss dco_array_cell lsw=0.845
Xc31 vddo row3 r3 r2 cb1 vss dco_array_cell lsw=0.960
Xc32 vddo row3 r3 r2 cb2 vss dco_array_cell lsw=1.075
Xc33 vddo row3 r3 r2 cb3 vss dco_array_cell lsw=1.190
Xc34 vddo row3 r3 r2 cb4 vss dco_array_cell lsw=1.305
Xc35 vddo row3 r3 r2 cb5 vss dco_array_cell lsw=1.420
Xc36 vddo row3 r3 r2 cb6 vss dco_array_cell lsw=1.535
Xc37 vddo row3 r3 r2 cb7 vss dco_array_cell lsw=1.650
* row 4: columns counted from the left (c)
Xc40 vddo row4 r4 r3 c0 vss dco_array_cell lsw=1.650
Xc41 vddo row4 r4 r3 c1 vss dco_array_cell lsw=1.535
Xc42 vddo row4 r4 r3 c2 vss dco_array_cell lsw=1.420
Xc43 vddo row4 r4 r3 c3 vss dco_array_cell lsw=1.305
Xc44 vddo row4 r4 r3 c4 vss dco_array_cell lsw=1.190
Xc45 vddo row4 r4 r3 c5 vss dco_array_cell lsw=1.075
Xc46 vddo row4 r4 r3 c6 vss dco_array_cell lsw=0.960
Xc47 vddo row4 r4 r3 c7 vss dco_array_cell lsw=0.845
* row 5: columns counted from the right (cb)
Xc50 vddo row5 r5 r4 cb0 vss dco_array_cell lsw=0.845
Xc51 vddo row5 r5 r4 cb1 vss dco_array_cell lsw=0.960
Xc52 vddo row5 r5 r4 cb2 vss dco_array_cell lsw=1.075
Xc53 vddo row5 r5 r4 cb3 vss dco_array_cell lsw=1.190
Xc54 vddo row5 r5 r4 cb4 vss dco_array_cell lsw=1.305
Xc55 vddo row5 r5 r4 cb5 vss dco_array_cell lsw=1.420
Xc56 vddo row5 r5 r4 cb6 vss dco_array_cell lsw=1.535
Xc57 vddo row5 r5 r4 cb7 vss dco_array_cell lsw=1.650
* row 6: columns counted from the left (c)
Xc60 vddo row6 r6 r5 c0 vss dco_array_cell lsw=1.650
Xc61 vddo row6 r6 r5 c1 vss dco_array_cell lsw=1.535
Xc62 vddo row6 r6 r5 c2 vss dco_array_cell lsw=1.420
Xc63 vddo row6 r6 r5 c3 vss dco_array_cell lsw=1.305
Xc64 vddo row6 r6 r5 c4 vss dco_array_cell lsw=1.190
Xc65 vddo row6 r6 r5 c5 vss dco_array_cell lsw=1.075
Xc66 vddo row6 r6 r5 c6 vss dco_array_cell lsw=0.960
Xc67 vddo row6 r6 r5 c7 vss dco_array_cell lsw=0.845
* row 7: columns counted from the right (cb)
Xc70 vddo row7 r7 r6 cb0 vss dco_array_cell lsw=0.845
Xc71 vddo row7 r7 r6 cb1 vss dco_array_cell lsw=0.960
Xc72 vddo row7 r7 r6 cb2 vss dco_array_cell lsw=1.075
Xc73 vddo row7 r7 r6 cb3 vss dco_array_cell lsw=1.190
Xc74 vddo row7 r7 r6 cb4 vss dco_array_cell lsw=1.305
Xc75 vddo row7 r7 r6 cb5 vss dco_array_cell lsw=1.420
Xc76 vddo row7 r7 r6 cb6 vss dco_array_cell lsw=1.535
Xc77 vddo row7 r7 r6 cb7 vss dco_array_cell lsw=1.650

* column inverse for the odd rows
XCI0 cb0 c0 vddo vss dco_array_inv
XCI1 cb1 c1 vddo vss dco_array_inv
XCI2 cb2 c2 vddo vss dco_array_inv
XCI3 cb3 c3 vddo vss dco_array_inv
XCI4 cb4 c4 vddo vss dco_array_inv
XCI5 cb5 c5 vddo vss dco_array_inv
XCI6 cb6 c6 vddo vss dco_array_inv
XCI7 cb7 c7 vddo vss dco_array_inv

*---- proportional cells: eight local bypasses of RPQ, each a switch (gate pn = NOT p) in series
* with a static PMOS (gate at vss) of about 40 kohm: about 4 ohm off RPQ a cell. Half-size
* dummies (S = D) driven by p cancel the switch's channel charge on both of its nodes.
XPI0  pn0  p0   vddo  vss  dco_array_inv
XPDA0 row7 p0   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS0  mp0  pn0  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB0 mp0  p0   mp0  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR0  nprop vss   mp0  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1  pn1  p1   vddo  vss  dco_array_inv
XPDA1 row7 p1   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1  mp1  pn1  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB1 mp1  p1   mp1  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1  nprop vss   mp1  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2  pn2  p2   vddo  vss  dco_array_inv
XPDA2 row7 p2   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2  mp2  pn2  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB2 mp2  p2   mp2  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2  nprop vss   mp2  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3  pn3  p3   vddo  vss  dco_array_inv
XPDA3 row7 p3   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3  mp3  pn3  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB3 mp3  p3   mp3  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR3  nprop vss   mp3  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4  pn4  p4   vddo  vss  dco_array_inv
XPDA4 row7 p4   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS4  mp4  pn4  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB4 mp4  p4   mp4  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR4  nprop vss   mp4  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5  pn5  p5   vddo  vss  dco_array_inv
XPDA5 row7 p5   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS5  mp5  pn5  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB5 mp5  p5   mp5  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR5  nprop vss   mp5  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI6  pn6  p6   vddo  vss  dco_array_inv
XPDA6 row7 p6   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS6  mp6  pn6  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB6 mp6  p6   mp6  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR6  nprop vss   mp6  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI7  pn7  p7   vddo  vss  dco_array_inv
XPDA7 row7 p7   row7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS7  mp7  pn7  row7  vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB7 mp7  p7   mp7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR7  nprop vss   mp7  vddo sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- mirrors. L = 1 um everywhere for output resistance; I_ref in each branch
* MN1: diode of the reference branch, Vgs about 0.72 V at 43.1 uA; wide for a small 1/gm, which
* is in series with R_ref and grows when hot
XMN1 na na vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MN2: 1:1 copy into the PMOS diode
XMN2 pg na vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MP1: PMOS diode (low Vt), 8.69 um to centre the law on the drawn ring (1.22 times the legs'
* current of 10.6 um), behind an always-on switch at the legs' current density (5.0 uA/um)
XSW0 sd  vss vddo vddo sky130_fd_pr__pfet_01v8 w=8.69 l=0.15 ad=2.5201 as=2.5201 pd=17.96 ps=17.96
XMP1 pg  pg  sd   vddo sky130_fd_pr__pfet_01v8_lvt w=8.69 l=1 ad=2.5201 as=2.5201 pd=17.96 ps=17.96

*---- band legs: L = 1 um low-Vt PMOS under pg; the base leg (always on) and seven increments,
* each sized from the measured f(b, 32) for an 8 % band step (16.96 um ... 47.0 um in total)
XSWB sb  vss vddo vddo sky130_fd_pr__pfet_01v8 w=16.96 l=0.15 ad=4.9184 as=4.9184 pd=34.5 ps=34.5
XLB  vring pg sb vddo sky130_fd_pr__pfet_01v8_lvt w=16.96 l=1 ad=4.9184 as=4.9184 pd=34.5 ps=34.5
XSW1 s1 en1 vddo vddo sky130_fd_pr__pfet_01v8 w=2.61 l=0.15 ad=0.7569 as=0.7569 pd=5.8 ps=5.8
XL1  vring pg s1 vddo sky130_fd_pr__pfet_01v8_lvt w=2.61 l=1 ad=0.7569 as=0.7569 pd=5.8 ps=5.8
XSW2 s2 en2 vddo vddo sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.8642 as=0.8642 pd=6.54 ps=6.54
XL2  vring pg s2 vddo sky130_fd_pr__pfet_01v8_lvt w=2.98 l=1 ad=0.8642 as=0.8642 pd=6.54 ps=6.54
XSW3 s3 en3 vddo vddo sky130_fd_pr__pfet_01v8 w=3.48 l=0.15 ad=1.0092 as=1.0092 pd=7.54 ps=7.54
XL3  vring pg s3 vddo sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1 ad=1.0092 as=1.0092 pd=7.54 ps=7.54
XSW4 s4 en4 vddo vddo sky130_fd_pr__pfet_01v8 w=4.08 l=0.15 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XL4  vring pg s4 vddo sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XSW5 s5 en5 vddo vddo sky130_fd_pr__pfet_01v8 w=4.80 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XL5  vring pg s5 vddo sky130_fd_pr__pfet_01v8_lvt w=4.80 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XSW6 s6 en6 vddo vddo sky130_fd_pr__pfet_01v8 w=5.59 l=0.15 ad=1.6211 as=1.6211 pd=11.76 ps=11.76
XL6  vring pg s6 vddo sky130_fd_pr__pfet_01v8_lvt w=5.59 l=1 ad=1.6211 as=1.6211 pd=11.76 ps=11.76
XSW7 s7 en7 vddo vddo sky130_fd_pr__pfet_01v8 w=6.54 l=0.15 ad=1.8966 as=1.8966 pd=13.66 ps=13.66
XL7  vring pg s7 vddo sky130_fd_pr__pfet_01v8_lvt w=6.54 l=1 ad=1.8966 as=1.8966 pd=13.66 ps=13.66

*---- band decoder: ed<k> low (leg k on) when band >= k
* ed1 = NOR3(b2,b1,b0); ed2 = NOR2(b2,b1); ed3 = AOI21(b1,b0,b2); ed4 = NOT b2;
* ed5 = OAI21(b1,b0,b2); ed6 = NAND2(b2,b1); ed7 = NAND3(b2,b1,b0)
XD1 ed1 b2 b1 b0 vddo vss dco_array_nor3
XD2 ed2 b2 b1 vddo vss dco_array_nor2
XD3 ed3 b1 b0 b2 vddo vss dco_array_aoi21
XD4 ed4 b2 vddo vss dco_array_inv
XD5 ed5 b1 b0 b2 vddo vss dco_array_oai21
XD6 ed6 b2 b1 vddo vss dco_array_nand2
XD7 ed7 b2 b1 b0 vddo vss dco_array_nand3

*---- leg gate filters: ed<k> -> en<k>. A leg turns on through RG into CG (about 1.6 ns), with the
* fine codes' change through the mirror (about 1.8 ns), and off through the small pull-up GP
* (about 0.5 ns), so that a band hand-off kicks the phase little
XRG1 ed1 en1 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG1 en1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI1 edn1 ed1 vddo vss dco_array_inv
XGP1 en1 edn1 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG2 ed2 en2 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG2 en2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI2 edn2 ed2 vddo vss dco_array_inv
XGP2 en2 edn2 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG3 ed3 en3 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG3 en3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI3 edn3 ed3 vddo vss dco_array_inv
XGP3 en3 edn3 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG4 ed4 en4 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG4 en4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI4 edn4 ed4 vddo vss dco_array_inv
XGP4 en4 edn4 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG5 ed5 en5 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG5 en5 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI5 edn5 ed5 vddo vss dco_array_inv
XGP5 en5 edn5 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG6 ed6 en6 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG6 en6 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI6 edn6 ed6 vddo vss dco_array_inv
XGP6 en6 edn6 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG7 ed7 en7 sky130_fd_pr__res_generic_po w=0.35 l=95
XCG7 en7 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XGI7 edn7 ed7 vddo vss dco_array_inv
XGP7 en7 edn7 vddo vddo sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

*---- decap on vring: 0.2 pF MIM and 50 fF of wire against the ring's 2.2 kohm give tau about
* 0.6 ns, fast beside the mirror's poles, with 8-10 mV of ripple (0.7 pF: 3 mV, but tau 1.7 ns)
XCD vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* RFIX: 57 kohm poly, 13-17 uA into vring that follows neither code: evens the fine step over the bands
XRFIX vddo vring sky130_fd_pr__res_generic_po w=0.35 l=343.4
.ends dco_array

* unit fine cell: g = NOT((rp AND cs) OR ri); a small switch at vddo in series with poly, so that
* the ladder is a ratio of like resistors and the switch's charge stays off the row node; lsw
* sizes the poly by turn-on position (76 to 48 kohm with the switch)
.subckt dco_array_cell vddo row ri rp cs vss lsw=1
XN1 g  rp x    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 x  cs vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 g  ri vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 y  rp vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y  cs vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 g  ri y    vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switch: about 4.4 kohm on (under 10 % of the cell), 1 fC of channel charge
XSW m   g   vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR  m   row sky130_fd_pr__res_generic_po w=0.35 l={233.8*lsw+69.7}
.ends dco_array_cell

* static gates of the decoders (minimum devices: the codes are static within a word)
.subckt dco_array_inv y a vddo vss
XN y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_inv

.subckt dco_array_nor2 y a b vddo vss
XNA y a vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA m a vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b m    vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_nor2

.subckt dco_array_nor3 y a b c vddo vss
XNA y a vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC y c vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA m1 a vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB m2 b m1   vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y  c m2   vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_nor3

.subckt dco_array_nand2 y a b vddo vss
XNA y a m   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB m b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA y a vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_nand2

.subckt dco_array_nand3 y a b c vddo vss
XNA y  a m1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB m1 b m2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC m2 c vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA y a vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_nand3

* y = NOT((a1 AND a2) OR b)
.subckt dco_array_aoi21 y a1 a2 b vddo vss
XN1 y a1 m   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 m a2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 y b  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 k a1 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 k a2 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 y b  k    vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_aoi21

* y = NOT((a1 OR a2) AND b)
.subckt dco_array_oai21 y a1 a2 b vddo vss
XN1 m a1 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 m a2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 y b  m   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 k a1 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y a2 k    vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 y b  vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_array_oai21
