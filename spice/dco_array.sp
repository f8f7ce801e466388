* dco_array: DCO ring supply
.subckt dco_array vddo vring b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0
+ p7 p6 p5 p4 p3 p2 p1 p0 vss

*---- reference branch: vddo -> diode (segments) -> pg -> RM -> RBD -> RPQ -> row ladder -> RB -> vss
* one PMOS diode and one leg: the only devices in the chain; each sits on degeneration poly RD
* (0.09 V at typical, band 3; 0.15 V at ss_105C_1v71, band 7) that divides its noise and flicker
* by 1 + gm RD
* the band is the diode's width, 78.23 um at band 0 down to 24.68 um at band 7, so that a band
* step moves pg as a fine step does, through the same node at the same edge
* each segment: a switch at vddo, its poly RD (rho / W) and its diode, at the leg's current density;
* a segment turns on through RG (about 0.5 ns, as the ladder settles) and off through GP at once
* segment 0: base, always on
XSD0 sd0 vss vddo vddo sky130_fd_pr__pfet_01v8 w=24.68 l=0.15 ad=7.157 as=7.157 pd=49.94 ps=49.94
XRD0 sd0 td0 sky130_fd_pr__res_generic_po w=1 l=23.81
XMD0 pg pg td0 vddo sky130_fd_pr__pfet_01v8_lvt w=24.68 l=1 ad=7.157 as=7.157 pd=49.94 ps=49.94
* segment 1: off when band >= 1
XRG1 edn1 sg1 sky130_fd_pr__res_generic_po w=0.35 l=120
XGP1 sg1 ed1 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD1 sd1 sg1 vddo vddo sky130_fd_pr__pfet_01v8 w=13.38 l=0.15 ad=3.88 as=3.88 pd=27.34 ps=27.34
XRD1 sd1 td1 sky130_fd_pr__res_generic_po w=1 l=43.91
XMD1 pg pg td1 vddo sky130_fd_pr__pfet_01v8_lvt w=13.38 l=1 ad=3.88 as=3.88 pd=27.34 ps=27.34
* segment 2: off when band >= 2
XRG2 edn2 sg2 sky130_fd_pr__res_generic_po w=0.35 l=149.3
XGP2 sg2 ed2 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD2 sd2 sg2 vddo vddo sky130_fd_pr__pfet_01v8 w=10.75 l=0.15 ad=3.118 as=3.118 pd=22.08 ps=22.08
XRD2 sd2 td2 sky130_fd_pr__res_generic_po w=1 l=54.65
XMD2 pg pg td2 vddo sky130_fd_pr__pfet_01v8_lvt w=10.75 l=1 ad=3.118 as=3.118 pd=22.08 ps=22.08
* segment 3: off when band >= 3
XRG3 edn3 sg3 sky130_fd_pr__res_generic_po w=0.35 l=183.8
XGP3 sg3 ed3 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD3 sd3 sg3 vddo vddo sky130_fd_pr__pfet_01v8 w=8.735 l=0.15 ad=2.533 as=2.533 pd=18.05 ps=18.05
XRD3 sd3 td3 sky130_fd_pr__res_generic_po w=1 l=67.27
XMD3 pg pg td3 vddo sky130_fd_pr__pfet_01v8_lvt w=8.735 l=1 ad=2.533 as=2.533 pd=18.05 ps=18.05
* segment 4: off when band >= 4
XRG4 edn4 sg4 sky130_fd_pr__res_generic_po w=0.35 l=245.2
XGP4 sg4 ed4 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD4 sd4 sg4 vddo vddo sky130_fd_pr__pfet_01v8 w=6.545 l=0.15 ad=1.898 as=1.898 pd=13.67 ps=13.67
XRD4 sd4 td4 sky130_fd_pr__res_generic_po w=1 l=89.77
XMD4 pg pg td4 vddo sky130_fd_pr__pfet_01v8_lvt w=6.545 l=1 ad=1.898 as=1.898 pd=13.67 ps=13.67
* segment 5: off when band >= 5
XRG5 edn5 sg5 sky130_fd_pr__res_generic_po w=0.35 l=292.7
XGP5 sg5 ed5 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD5 sd5 sg5 vddo vddo sky130_fd_pr__pfet_01v8 w=5.485 l=0.15 ad=1.591 as=1.591 pd=11.55 ps=11.55
XRD5 sd5 td5 sky130_fd_pr__res_generic_po w=1 l=107.1
XMD5 pg pg td5 vddo sky130_fd_pr__pfet_01v8_lvt w=5.485 l=1 ad=1.591 as=1.591 pd=11.55 ps=11.55
* segment 6: off when band >= 6
XRG6 edn6 sg6 sky130_fd_pr__res_generic_po w=0.35 l=344.2
XGP6 sg6 ed6 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD6 sd6 sg6 vddo vddo sky130_fd_pr__pfet_01v8 w=4.664 l=0.15 ad=1.352 as=1.352 pd=9.908 ps=9.908
XRD6 sd6 td6 sky130_fd_pr__res_generic_po w=1 l=126
XMD6 pg pg td6 vddo sky130_fd_pr__pfet_01v8_lvt w=4.664 l=1 ad=1.352 as=1.352 pd=9.908 ps=9.908
* segment 7: off when band >= 7
XRG7 edn7 sg7 sky130_fd_pr__res_generic_po w=0.35 l=402.4
XGP7 sg7 ed7 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD7 sd7 sg7 vddo vddo sky130_fd_pr__pfet_01v8 w=3.989 l=0.15 ad=1.157 as=1.157 pd=8.558 ps=8.558
XRD7 sd7 td7 sky130_fd_pr__res_generic_po w=1 l=147.3
XMD7 pg pg td7 vddo sky130_fd_pr__pfet_01v8_lvt w=3.989 l=1 ad=1.157 as=1.157 pd=8.558 ps=8.558

*---- the output leg into vring, always on; its switch matches the diode's; its width centres the law
XSL sl vss vddo vddo sky130_fd_pr__pfet_01v8 w=77.4 l=0.15 ad=22.45 as=22.45 pd=155.4 ps=155.4
XRL sl tl sky130_fd_pr__res_generic_po w=1 l=7.591
XML vring pg tl vddo sky130_fd_pr__pfet_01v8_lvt w=77.4 l=1 ad=22.45 as=22.45 pd=155.4 ps=155.4

*---- ladder: RM sets I_ref; RS falls 2.3 % a row; each filled row takes about one RS off
XRM pg ra sky130_fd_pr__res_generic_po w=0.5 l=40.75
XRPQ nprop row7 sky130_fd_pr__res_generic_po w=1 l=2.928
XRS6 row7 row6 sky130_fd_pr__res_generic_po w=1 l=3.804
XRS5 row6 row5 sky130_fd_pr__res_generic_po w=1 l=3.914
XRS4 row5 row4 sky130_fd_pr__res_generic_po w=1 l=4.018
XRS3 row4 row3 sky130_fd_pr__res_generic_po w=1 l=4.116
XRS2 row3 row2 sky130_fd_pr__res_generic_po w=1 l=4.226
XRS1 row2 row1 sky130_fd_pr__res_generic_po w=1 l=4.324
XRS0 row1 row0 sky130_fd_pr__res_generic_po w=1 l=4.429
XRB row0 vss sky130_fd_pr__res_generic_po w=0.5 l=8.067
CW0 row0 vss 15f
CW1 row1 vss 15f
CW2 row2 vss 15f
CW3 row3 vss 15f
CW4 row4 vss 15f
CW5 row5 vss 15f
CW6 row6 vss 15f
CW7 row7 vss 15f

*---- fine cells, 8 x 8, row to vss: even rows count c from the left, odd rows cb from the right
* row 0: columns counted from the left (c)
Xc00 row0 r0 vddo c0 vddo vss dco_array_cell lsw=1.650
Xc01 row0 r0 vddo c1 vddo vss dco_array_cell lsw=1.535
Xc02 row0 r0 vddo c2 vddo vss dco_array_cell lsw=1.420
Xc03 row0 r0 vddo c3 vddo vss dco_array_cell lsw=1.305
Xc04 row0 r0 vddo c4 vddo vss dco_array_cell lsw=1.190
Xc05 row0 r0 vddo c5 vddo vss dco_array_cell lsw=1.075
Xc06 row0 r0 vddo c6 vddo vss dco_array_cell lsw=0.960
Xc07 row0 r0 vddo c7 vddo vss dco_array_cell lsw=0.845
* row 1: columns counted from the right (cb)
Xc10 row1 r1 r0 cb0 vddo vss dco_array_cell lsw=0.845
Xc11 row1 r1 r0 cb1 vddo vss dco_array_cell lsw=0.960
Xc12 row1 r1 r0 cb2 vddo vss dco_array_cell lsw=1.075
Xc13 row1 r1 r0 cb3 vddo vss dco_array_cell lsw=1.190
Xc14 row1 r1 r0 cb4 vddo vss dco_array_cell lsw=1.305
Xc15 row1 r1 r0 cb5 vddo vss dco_array_cell lsw=1.420
Xc16 row1 r1 r0 cb6 vddo vss dco_array_cell lsw=1.535
Xc17 row1 r1 r0 cb7 vddo vss dco_array_cell lsw=1.650
* row 2: columns counted from the left (c)
Xc20 row2 r2 r1 c0 vddo vss dco_array_cell lsw=1.650
Xc21 row2 r2 r1 c1 vddo vss dco_array_cell lsw=1.535
Xc22 row2 r2 r1 c2 vddo vss dco_array_cell lsw=1.420
Xc23 row2 r2 r1 c3 vddo vss dco_array_cell lsw=1.305
Xc24 row2 r2 r1 c4 vddo vss dco_array_cell lsw=1.190
Xc25 row2 r2 r1 c5 vddo vss dco_array_cell lsw=1.075
Xc26 row2 r2 r1 c6 vddo vss dco_array_cell lsw=0.960
Xc27 row2 r2 r1 c7 vddo vss dco_array_cell lsw=0.845
* row 3: columns counted from the right (cb)
Xc30 row3 r3 r2 cb0 vddo vss dco_array_cell lsw=0.845
Xc31 row3 r3 r2 cb1 vddo vss dco_array_cell lsw=0.960
Xc32 row3 r3 r2 cb2 vddo vss dco_array_cell lsw=1.075
Xc33 row3 r3 r2 cb3 vddo vss dco_array_cell lsw=1.190
Xc34 row3 r3 r2 cb4 vddo vss dco_array_cell lsw=1.305
Xc35 row3 r3 r2 cb5 vddo vss dco_array_cell lsw=1.420
Xc36 row3 r3 r2 cb6 vddo vss dco_array_cell lsw=1.535
Xc37 row3 r3 r2 cb7 vddo vss dco_array_cell lsw=1.650
* row 4: columns counted from the left (c)
Xc40 row4 r4 r3 c0 vddo vss dco_array_cell lsw=1.650
Xc41 row4 r4 r3 c1 vddo vss dco_array_cell lsw=1.535
Xc42 row4 r4 r3 c2 vddo vss dco_array_cell lsw=1.420
Xc43 row4 r4 r3 c3 vddo vss dco_array_cell lsw=1.305
Xc44 row4 r4 r3 c4 vddo vss dco_array_cell lsw=1.190
Xc45 row4 r4 r3 c5 vddo vss dco_array_cell lsw=1.075
Xc46 row4 r4 r3 c6 vddo vss dco_array_cell lsw=0.960
Xc47 row4 r4 r3 c7 vddo vss dco_array_cell lsw=0.845
* row 5: columns counted from the right (cb)
Xc50 row5 r5 r4 cb0 vddo vss dco_array_cell lsw=0.845
Xc51 row5 r5 r4 cb1 vddo vss dco_array_cell lsw=0.960
Xc52 row5 r5 r4 cb2 vddo vss dco_array_cell lsw=1.075
Xc53 row5 r5 r4 cb3 vddo vss dco_array_cell lsw=1.190
Xc54 row5 r5 r4 cb4 vddo vss dco_array_cell lsw=1.305
Xc55 row5 r5 r4 cb5 vddo vss dco_array_cell lsw=1.420
Xc56 row5 r5 r4 cb6 vddo vss dco_array_cell lsw=1.535
Xc57 row5 r5 r4 cb7 vddo vss dco_array_cell lsw=1.650
* row 6: columns counted from the left (c)
Xc60 row6 r6 r5 c0 vddo vss dco_array_cell lsw=1.650
Xc61 row6 r6 r5 c1 vddo vss dco_array_cell lsw=1.535
Xc62 row6 r6 r5 c2 vddo vss dco_array_cell lsw=1.420
Xc63 row6 r6 r5 c3 vddo vss dco_array_cell lsw=1.305
Xc64 row6 r6 r5 c4 vddo vss dco_array_cell lsw=1.190
Xc65 row6 r6 r5 c5 vddo vss dco_array_cell lsw=1.075
Xc66 row6 r6 r5 c6 vddo vss dco_array_cell lsw=0.960
Xc67 row6 r6 r5 c7 vddo vss dco_array_cell lsw=0.845
* row 7: columns counted from the right (cb)
Xc70 row7 r7 r6 cb0 vddo vss dco_array_cell lsw=0.845
Xc71 row7 r7 r6 cb1 vddo vss dco_array_cell lsw=0.960
Xc72 row7 r7 r6 cb2 vddo vss dco_array_cell lsw=1.075
Xc73 row7 r7 r6 cb3 vddo vss dco_array_cell lsw=1.190
Xc74 row7 r7 r6 cb4 vddo vss dco_array_cell lsw=1.305
Xc75 row7 r7 r6 cb5 vddo vss dco_array_cell lsw=1.420
Xc76 row7 r7 r6 cb6 vddo vss dco_array_cell lsw=1.535
Xc77 row7 r7 r6 cb7 vddo vss dco_array_cell lsw=1.650
* column inverse for the odd rows
XCI0 cb0 c0 vddo vss dco_array_inv
XCI1 cb1 c1 vddo vss dco_array_inv
XCI2 cb2 c2 vddo vss dco_array_inv
XCI3 cb3 c3 vddo vss dco_array_inv
XCI4 cb4 c4 vddo vss dco_array_inv
XCI5 cb5 c5 vddo vss dco_array_inv
XCI6 cb6 c6 vddo vss dco_array_inv
XCI7 cb7 c7 vddo vss dco_array_inv

*---- proportional cells: local bypasses of RPQ, each an NMOS switch (gate p) and poly;
* dummies (S = D, gate pn) cancel the switch's channel charge on both of its nodes
XPI0  pn0 p0 vddo vss dco_array_inv
XPDA0 row7 pn0 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS0 mp0 p0 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB0 mp0 pn0 mp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR0 mp0 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI1  pn1 p1 vddo vss dco_array_inv
XPDA1 row7 pn1 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1 mp1 p1 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB1 mp1 pn1 mp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1 mp1 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI2  pn2 p2 vddo vss dco_array_inv
XPDA2 row7 pn2 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 mp2 p2 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB2 mp2 pn2 mp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2 mp2 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI3  pn3 p3 vddo vss dco_array_inv
XPDA3 row7 pn3 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3 mp3 p3 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB3 mp3 pn3 mp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR3 mp3 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI4  pn4 p4 vddo vss dco_array_inv
XPDA4 row7 pn4 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS4 mp4 p4 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB4 mp4 pn4 mp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR4 mp4 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI5  pn5 p5 vddo vss dco_array_inv
XPDA5 row7 pn5 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS5 mp5 p5 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB5 mp5 pn5 mp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR5 mp5 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI6  pn6 p6 vddo vss dco_array_inv
XPDA6 row7 pn6 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS6 mp6 p6 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB6 mp6 pn6 mp6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR6 mp6 nprop sky130_fd_pr__res_generic_po w=0.35 l=62
XPI7  pn7 p7 vddo vss dco_array_inv
XPDA7 row7 pn7 row7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS7 mp7 p7 row7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDB7 mp7 pn7 mp7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR7 mp7 nprop sky130_fd_pr__res_generic_po w=0.35 l=62

*---- RBD: series poly that falls with the band as the diode's 1/gm + RD rises, so that the
* reference's resistance, and with it the fine step, is the same in every band
XRBD1 ra rk1 sky130_fd_pr__res_generic_po w=1 l=7.488
XRBD2 rk1 rk2 sky130_fd_pr__res_generic_po w=1 l=6.24
XRBD3 rk2 rk3 sky130_fd_pr__res_generic_po w=1 l=5.138
XRBD4 rk3 rk4 sky130_fd_pr__res_generic_po w=1 l=4.064
XRBD5 rk4 rk5 sky130_fd_pr__res_generic_po w=1 l=3.197
XRBD6 rk5 rk6 sky130_fd_pr__res_generic_po w=1 l=2.238
XRBD7 rk6 nprop sky130_fd_pr__res_generic_po w=1 l=2.424
XSBD0 ra edn7 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD1 rk1 edn6 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD2 rk2 edn5 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD3 rk3 edn4 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD4 rk4 edn3 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD5 rk5 edn2 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD6 rk6 edn1 nprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- band decoder: ed<k> low when band >= k; edn<k> turns diode segment k off and shorts RBD
XD1 ed1 b2 b1 b0 vddo vss dco_array_nor3
XD2 ed2 b2 b1 vddo vss dco_array_nor2
XD3 ed3 b1 b0 b2 vddo vss dco_array_aoi21
XD4 ed4 b2 vddo vss dco_array_inv
XD5 ed5 b1 b0 b2 vddo vss dco_array_oai21
XD6 ed6 b2 b1 vddo vss dco_array_nand2
XD7 ed7 b2 b1 b0 vddo vss dco_array_nand3
XGI1 edn1 ed1 vddo vss dco_array_inv
XGI2 edn2 ed2 vddo vss dco_array_inv
XGI3 edn3 ed3 vddo vss dco_array_inv
XGI4 edn4 ed4 vddo vss dco_array_inv
XGI5 edn5 ed5 vddo vss dco_array_inv
XGI6 edn6 ed6 vddo vss dco_array_inv
XGI7 edn7 ed7 vddo vss dco_array_inv

* vring decap and RFIX (a current that follows neither code: evens the fine step over the bands)
XCD vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRFIX vddo vring sky130_fd_pr__res_generic_po w=0.35 l=221.7
.ends dco_array

* unit fine cell: on = ri OR (rp AND cs); an NMOS switch at vss in series with poly, so that the
* ladder is a ratio of like resistors; lsw sizes the poly by turn-on position
.subckt dco_array_cell row ri rp cs vddo vss lsw=1
XN1 g rp x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 x cs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 g ri vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 y rp vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y cs vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 g ri y vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 on g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 on g vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSW m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR  row m sky130_fd_pr__res_generic_po w=0.35 l={0.31275*(233.8*lsw+96.5)-6.1}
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
