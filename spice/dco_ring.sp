* dco_ring: DCO inverter ring
* Two stages, pseudo-differential, four phases at 500 MHz.
* Cirlock architecture, Blocks and ports (dco_ring); design review R8 (start-up hold).
*
* Supply is vring, fed by dco_array as a current; the ring's frequency follows that current.
* Stage 1: o0 -> o270, o180 -> o90; stage 2: o90 -> o0, o270 -> o180 (the crossing gives the odd
* inversion of the differential loop). Cross-coupled keepers on o0/o180 and o90/o270 make the two
* rails of each stage complementary and give the negative conductance a two-stage ring needs to
* oscillate. Measured on a fixed vring: keepers at 1/3 of the main inverters let the ring decay to
* its mid-rail equilibrium at every vring from 0.7 to 1.3 V, at 0.42x below 0.9 V; at 2x they latch
* it at 1.8 V; 0.5x and 0.83x ran from 0.7-0.8 V up to 1.8 V. 0.75x sits inside that window.
* Low-Vt devices: vring is 0.99 V at 500 MHz (0.90 V at band 0, 1.17 V at band 7), where a
* pfet_01v8 with L >= 0.35 um gives about 1 uA/um (|Vt| near 1 V). L = 0.5 um keeps the stage slow
* (500 ps) at a useful current (115-130 uA) and its gds low.
*
* dco_rst high pulls o0 and o270 to vss: the held state is o0 = 0, o270 = 0, o180 = 1, o90 = 0,
* with every main inverter except X3 (o0) and X1/K3 (o270) agreeing with it, so there is no
* latched state to escape and release starts the ring on its first edge. dco_rst is a 0/vddo
* level; the reset devices are nfet_01v8 with the full 1.8 V on the gate. o90 and o180 carry
* matching dummies so that all four nodes see the same load (quadrature).
*
* Ports: vring dco_rst o0 o90 o180 o270 vss
.subckt dco_ring vring dco_rst o0 o90 o180 o270 vss
* stage 1
XN1 o270 o0   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XP1 o270 o0   vring vring sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XN2 o90  o180 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XP2 o90  o180 vring vring sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
* stage 2
XN3 o0   o90  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XP3 o0   o90  vring vring sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XN4 o180 o270 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XP4 o180 o270 vring vring sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
* keepers, 0.75x of the main inverters (P/N 2:1 as the main ones: equal rise and fall at vring)
XKN1 o180 o0   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
XKP1 o180 o0   vring vring sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKN2 o0   o180 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
XKP2 o0   o180 vring vring sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKN3 o270 o90  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
XKP3 o270 o90  vring vring sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKN4 o90  o270 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
XKP4 o90  o270 vring vring sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
* start-up hold: 1.8 V gate drive holds o0 and o270 near 0.1 V against one 4.8 um low-Vt PMOS
* (X3, resp. X1 with K3) at vring
XR0   o0   dco_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR270 o270 dco_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummies, gate at vss: the same drain load on o90 and o180
XD90  o90  vss     vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD180 o180 vss     vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dco_ring
