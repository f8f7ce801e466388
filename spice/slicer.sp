* slicer: StrongARM latch with offset trim

.subckt slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss

* ---- StrongARM
* tail switch, as wide as the pair: the common source (0.46 V while precharged) falls below
* 50 mV 115 ps after ck crosses vdd/2, while xp/xn integrate (tt, bench/blocks/slicer_tb.sp)
XM0 tail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* input pair, lvt for gm at a 0.9 V common mode; W=4 for gm and xp/xn capacitance (noise,
* trim sensitivity ~9 mV per um of varactor width at l=0.15) with the whole slicer at
* 56 uW (q held) to 96 uW (q toggling every period); drains shared (nf=2) on xp/xn
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled NMOS, regenerate once xp/xn fall a threshold below vdd
XM3 om op xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 op om xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled PMOS, restore the winning side to vdd
XM5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge, small to keep om/op light
XM7 om ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* xp/xn carry the trim varactors: 0.84 clears the previous decision from them in 1 ns of ck
* low at the slow corners (0.42 left 23-45 mV, a memory; doc/slicer.md, Memory)
XM9 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- buffers: om/op see one inverter each whatever the latch holds (a NAND latch on om/op
* directly gave a hysteresis above 1 mV); sp rises when inp wins. Pfets 4x the nfets: only
* sp/sn rising is timed, and 1.68 wins back the 28 ps that the wider xp/xn precharge costs at ss
XM11 sp om vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM12 sp om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 sn op vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM14 sn op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- NOR SR latch: qb = nor(sp, q), q = nor(sn, qb); sp = sn = 0 while precharged (hold).
* Each side drives 15 fF. The pull-down side moves first (qb 70 ps after sp at +10 mV); the
* series PMOS 2/0.15 bring the other side up ~170 ps later, so q rises 410 ps and falls
* 245 ps after ck at +/-10 mV (tt); deser4 retimes q about 1.2 ns after ck (doc/deser.md), and
* a +/-1 mV decision can take 0.9 ns at the slow corners (doc/clocks.md).
XM15 qb sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 qb sp s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 q sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 q sn s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 s2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- trim decode: the kit's sky130_fd_sc_hd cells, one row beside the core
* apk = tk.ts and ank = tk.tsb (and2_1); every control node (cpk, cnk, dpk, dnk) is the
* output of an inv_1, so the varactors' ac ground has the same impedance at every code.
Xdts ts vss vss vdd vdd tsb sky130_fd_sc_hd__inv_1
Xap0 t0 ts vss vss vdd vdd ap0 sky130_fd_sc_hd__and2_1
Xan0 t0 tsb vss vss vdd vdd an0 sky130_fd_sc_hd__and2_1
Xcp0 ap0 vss vss vdd vdd cp0 sky130_fd_sc_hd__inv_1
Xcn0 an0 vss vss vdd vdd cn0 sky130_fd_sc_hd__inv_1
Xdp0 cp0 vss vss vdd vdd dp0 sky130_fd_sc_hd__inv_1
Xdn0 cn0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_1
Xap1 t1 ts vss vss vdd vdd ap1 sky130_fd_sc_hd__and2_1
Xan1 t1 tsb vss vss vdd vdd an1 sky130_fd_sc_hd__and2_1
Xcp1 ap1 vss vss vdd vdd cp1 sky130_fd_sc_hd__inv_1
Xcn1 an1 vss vss vdd vdd cn1 sky130_fd_sc_hd__inv_1
Xdp1 cp1 vss vss vdd vdd dp1 sky130_fd_sc_hd__inv_1
Xdn1 cn1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_1
Xap2 t2 ts vss vss vdd vdd ap2 sky130_fd_sc_hd__and2_1
Xan2 t2 tsb vss vss vdd vdd an2 sky130_fd_sc_hd__and2_1
Xcp2 ap2 vss vss vdd vdd cp2 sky130_fd_sc_hd__inv_1
Xcn2 an2 vss vss vdd vdd cn2 sky130_fd_sc_hd__inv_1
Xap3 t3 ts vss vss vdd vdd ap3 sky130_fd_sc_hd__and2_1
Xan3 t3 tsb vss vss vdd vdd an3 sky130_fd_sc_hd__and2_1
Xcp3 ap3 vss vss vdd vdd cp3 sky130_fd_sc_hd__inv_1
Xcn3 an3 vss vss vdd vdd cn3 sky130_fd_sc_hd__inv_1
Xdp3 cp3 vss vss vdd vdd dp3 sky130_fd_sc_hd__inv_1
Xdn3 cn3 vss vss vdd vdd dn3 sky130_fd_sc_hd__inv_1
Xap4 t4 ts vss vss vdd vdd ap4 sky130_fd_sc_hd__and2_1
Xan4 t4 tsb vss vss vdd vdd an4 sky130_fd_sc_hd__and2_1
Xcp4 ap4 vss vss vdd vdd cp4 sky130_fd_sc_hd__inv_1
Xcn4 an4 vss vss vdd vdd cn4 sky130_fd_sc_hd__inv_1
Xdp4 cp4 vss vss vdd vdd dp4 sky130_fd_sc_hd__inv_1
Xdn4 cn4 vss vss vdd vdd dn4 sky130_fd_sc_hd__inv_1

* ---- trim varactors (gate on xp/xn, source and drain on the control node, channel on when
* the control node is low); bits 0-3 twice the widths first chosen, against the drawn
* slicer's own wiring on xp and xn (about 3 fF each); bit 4's units half as wide, since bit 4
* also switches a current
* bit 0 (1 LSB): 0.825 on each side at code zero, 1.3 instead on the chosen side
* (a pair split across the two sides lost 85 % of its step when bits 1-4 were set)
XMV0A cp0 xp cp0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMV0B dp0 xp dp0 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV0C cn0 xn cn0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMV0D dn0 xn dn0 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
* bit 1 (2 LSB): 0.825 swapped for 1.785
XMV1A cp1 xp cp1 vss sky130_fd_pr__nfet_01v8 w=1.785 l=0.15 ad=0.51765 as=0.51765 pd=4.15 ps=4.15
XMV1B dp1 xp dp1 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV1C cn1 xn cn1 vss sky130_fd_pr__nfet_01v8 w=1.785 l=0.15 ad=0.51765 as=0.51765 pd=4.15 ps=4.15
XMV1D dn1 xn dn1 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
* bit 2 (4 LSB): one 0.825 varactor, length sets the weight
XMV2A cp2 xp cp2 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.29 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV2C cn2 xn cn2 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.29 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
* bit 3 (8 LSB): unit 0.825/0.27 on each side at code zero, moved to the chosen side
XMV3A cp3 xp cp3 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.27 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV3B dn3 xp dn3 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.27 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV3C cn3 xn cn3 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.27 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
XMV3D dp3 xn dp3 vss sky130_fd_pr__nfet_01v8 w=0.825 l=0.27 ad=0.23925 as=0.23925 pd=2.23 ps=2.23
* bit 4 (16 LSB with its current): unit 0.59/0.29, the rest of its weight from XMI4P/XMI4N
XMV4A cp4 xp cp4 vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.29 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMV4B dn4 xp dn4 vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.29 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMV4C cn4 xn cn4 vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.29 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMV4D dp4 xn dp4 vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.29 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* ---- current trim on bit 4: an nfet from xn (xp) to tail, gate on dp4 (dn4), high while bit 4
* is set with ts = 1 (0), adds discharge current on the side the varactors leave light. The
* varactors' offset follows the pair's I/gm and falls to 0.69 of tt's at ss_n40C_1v71; this
* current's rises when cold (about twice its ss_105C_1v71 value there), so the range holds at
* both slow corners. The smallest device already moves the offset by 10 mV or more at tt at
* l = 1.0-1.2; at l = 2 its own channel capacitance (on while it conducts) outweighs its
* current; a bit-3 device of the same kind made 17 mV gaps in the code at ss_n40C_1v71.
XMI4P xp dn4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N xn dp4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends slicer
