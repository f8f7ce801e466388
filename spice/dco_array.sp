* dco_array: DCO ring supply
* vddo -> vring; set by the 3b band, the 6b segmented-thermometer fine code, 8 proportional cells.
* Cirlock architecture, Blocks and ports (dco_array) and DCO law; design review R1 and R2.
*
* Topology. A reference branch carries I_ref = (vddo - Vgs(MN1)) / R_ref (43 uA at code 32),
* where R_ref is mostly res_generic_po (R1: poly sets the current, not a PMOS) and holds the fine
* ladder and the proportional cells. A double mirror (MN1 -> MN2 -> MP1) copies I_ref to the band
* legs, which feed vring: I_ring = M(band) * I_ref + I_fix. The band is a current ratio, so a fine
* or proportional step is the same percentage of the mirrored current in every band: the fine
* network's share scales with the band (R1: the same percentage law in every band). A band made of
* series resistance would change the fine step by the band span, about 1.7x from band 0 to 7.
* The ring's f goes as I^0.64 at band 0 and as I^0.55 at band 7 (vring 0.90 -> 1.14 V), which
* alone would leave band 7's fine step 14 % below band 0's. RFIX, a 69 kohm poly from vddo to
* vring, adds a current that follows neither code: about 15 % of band 0's ring current and 5 % of
* band 7's, so it dilutes the low bands' steps more than the high ones' and evens them out
* (bench dco at typical: fine step median 0.157 % in band 0, 0.161 % in band 3, 0.160 % in band 7).
*
* Centring (design review D1): MP1 and RFIX are 6 % larger than the first cut, so every ring
* current is 0.943 of it and the whole law 3.2 % slower; 500 MHz then lies 3.1 % inside band 0 at
* ff_n40C_1v89 and 3.0 % inside band 7 at ss_105C_1v71 (bench dco, with the wide MN1 below).
*
* Fine ladder (reference paper, Fig. 12.1.2): row node row<i> is fed from vddo through the cells of
* row i and from row<i-1> through a series poly resistor RS; row 0 is fed through RB. Row 0 fills
* first. With RB at the ladder's fixed point, filling a row moves the ladder by one row, so each
* cell takes about RS/8 off R_ref: the step is set by poly (PVT-steady, R1), the cells only set
* the fixed point, and they are poly too. The row-to-row elements are res_generic_po rather than
* the paper's PMOS for that reason. RS falls by 2.3 % a row and the cell conductance rises by about
* 9 % a turn-on position (against the compression within a row), which makes the law exponential
* (equal percentage steps; bench dco: largest step 1.03 times the median at typical). Cell (i,j) is
* on when r[i] OR (r[i-1] AND c'[j]), c' = c in even rows and NOT c in odd rows, r[-1] = 1: an
* AOI21 whose low output turns the cell's switch on. Codes n = 8*row + col; one cell switches a
* step, also across row boundaries.
*
* Proportional cells: eight switched PMOS paths bypass a 478 ohm poly (RPQ) in series with the
* ladder: a local bypass of a series element, so the step does not depend on the fine code.
* p[k] high = cell on = f up. All eight are 0.64 of a fine step at typical (bench dco).
*
* Bands: 3b decoded to a thermometer of 7 legs, M(b) (leg width / MP1 width) from 1.60 to 4.43, each
* increment sized from the measured f(b, 32) for an 8 % frequency step (7.90 to 8.00 % measured).
* Each leg has its own series switch at the same current density as the always-on dummy in the
* MP1 diode, so the ratio is set by widths alone.
*
* Ports: vddo vring b2 b1 b0 r7..r0 c7..c0 p7..p0 vss (all codes CMOS 0/vddo, high = 1)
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
* with a static PMOS (gate at vss) of about 40 kohm: about 4 ohm off RPQ a cell, all eight about 0.6 of
* a fine step. The switch's channel charge is cancelled on both of its nodes by dummies (S = D) of
* half its size driven by p, the opposite edge: a plain switch (0.42/0.65 um, no dummies) drew
* about 10 fC from row7 and nprop and kicked the ring by about 30 ps the wrong way for an
* eight-cell step, more than the step itself gives in a word.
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
* MN1: diode of the reference branch, Vgs about 0.72 V at 43.1 uA. Wide for a small 1/gm: a fine
* step is RS/8 over R_ref + 1/gm, and 1/gm grows when hot; at 4 um it left 11.0 fine steps of
* band overlap at ss_105C_1v71 with low passives, at 16 um 11.9 (bench dco)
XMN1 na na vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MN2: 1:1 copy into the PMOS diode
XMN2 pg na vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MP1: PMOS diode (low Vt: Vsg about 0.87 V; the legs keep 0.65 V to 0.9 V of Vsd), 10.6 um for
* the centring above, behind an always-on switch at the legs' current density (4.1 uA/um)
XSW0 sd  vss vddo vddo sky130_fd_pr__pfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
XMP1 pg  pg  sd   vddo sky130_fd_pr__pfet_01v8_lvt w=10.6 l=1 ad=3.074 as=3.074 pd=21.78 ps=21.78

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

*---- leg gate filters: ed<k> -> en<k>. A band hand-off changes the band and 47 fine codes from one
* register edge; the fine change reaches vring through the mirror (pg, about 1.8 ns), so a leg
* that switched at once kicked the phase by -180 ps at tt (the ring runs fast until the mirror
* catches up). A leg turns on through RG into CG (about 1.6 ns), with the mirror; it turns off
* through the small pull-up GP (about 0.5 ns): turned off through RG as well, it came late and
* kicked -150 ps at ss. Measured kicks: -8 to +6 ps at tt, -26 to -18 ps at ff, -5 ps
* down and +75 ps up at ss (both directions at each corner, bench dco_time's hand-off).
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

*---- decap on vring: with the legs as a current source the ring alone loads vring (about
* 2.2 kohm at band 0); 0.2 pF MIM plus 50 fF of wire gives tau about 0.6 ns. With the mirror's
* own poles (na, pg) a fine or proportional step has 97 % of its period change after 6 ns and
* 99.7 % after 8 ns of the 16 ns word, always the right way. The ring's two complementary edges a
* stage keep the ripple small: 8-10 mV peak to peak on vring (0.7 pF gave 3 mV but a 1.7 ns tau)
XCD vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* RFIX: 69 kohm poly (6 % longer for the centring), 11-14 uA into vring that follows neither code (see the band note above)
XRFIX vddo vring sky130_fd_pr__res_generic_po w=0.35 l=418.9
.ends dco_array

* unit fine cell: g = NOT((rp AND cs) OR ri). The cell is a small switch at vddo in series with a
* poly resistor, so that the ladder is a ratio of like resistors: with a static PMOS as the cell's
* resistance, strong PMOS against high-resistance poly moved the ladder's fixed point and gave
* 0.249 % steps at ff_n40C_1v89 (high passives), weak PMOS against low poly an overlap of 7.7
* steps at ss_105C_1v71 (low passives). lsw is the cell's size by turn-on position, 1.65 at k = 0
* down to 0.845 at k = 7: the poly is 233.8 * lsw + 69.7 um long (76 to 48 kohm with the switch).
* The switch's channel charge goes to vddo and to node m, not to the row node (a 10 um PMOS
* switched at its gate drew about 15 fC from the row and kicked the ring about 40 ps the wrong way
* for one fine step).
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
