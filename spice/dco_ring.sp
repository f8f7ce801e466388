* dco_ring: DCO inverter ring
.subckt dco_ring vring dco_rst o0 o90 o180 o270 vss
* stage 1; low Vt for a vring of 0.85-1.0 V, L = 0.5 um for 500 ps a stage at 160-233 uA;
* twice the first ring's widths and current, for 1/sqrt(2) of its random walk
XN1 o270 o0   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP1 o270 o0   vring vring sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
XN2 o90  o180 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP2 o90  o180 vring vring sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
* stage 2
XN3 o0   o90  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP3 o0   o90  vring vring sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
XN4 o180 o270 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XP4 o180 o270 vring vring sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
* keepers, 0.75x of the main inverters (P/N 2:1 as the main ones: equal rise and fall at vring);
* 1/3x lets the ring decay to mid-rail, 2x latches it, 0.5x to 0.83x oscillate
XKN1 o180 o0   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKP1 o180 o0   vring vring sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
XKN2 o0   o180 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKP2 o0   o180 vring vring sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
XKN3 o270 o90  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKP3 o270 o90  vring vring sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
XKN4 o90  o270 vss   vss   sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
XKP4 o90  o270 vring vring sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
* start-up hold: 1.8 V gate drive holds o0 and o270 under 35 mV against one 9.6 um low-Vt PMOS
* (X3, resp. X1 with K3) at the 500 MHz current; 4 um keeps the first ring's ratio to that PMOS
XR0   o0   dco_rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR270 o270 dco_rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies, gate at vss: the same drain load on o90 and o180
XD90  o90  vss     vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD180 o180 vss     vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dco_ring
