* term: lane termination
* Receive termination, common-mode reference and calibration isolation (Cirlock architecture,
* Lane and Blocks and ports; design review R7).
*
*   padp/padn : receive pads (200 fF of pad and ESD each, outside this block)
*   inp/inn   : slicer side (40 fF of wire and four slicer inputs a side, outside this block)
*   vcm       : 0.9 V common-mode reference, also brought out for the lane
*   cal/cal_b : from rx_logic; cal = 1 opens the series switches and shorts inp, inn and vcm
*
* Termination: 2 x 50 ohm res_generic_po from each pad to vcm. The kit model is
* r = 48.2 ohm/sq * l / (w - 0.056) with no separate head term, so w = 4, l = 4.09 gives
* 49.98 ohm at tt (measured: bench/blocks/term_tb.sp). Width 4 um keeps 2 mA of signal
* current at 0.5 mA/um.
*
* vcm: res_generic_po divider, 2 x 16.2 kohm (w = 0.5, l = 149.2: 336 squares each), 55.6 uA,
* 0.1 mW at 1.8 V, Thevenin 8.1 kohm. Data currents are differential and cancel at vcm; only
* common-mode and crosstalk currents reach it, and MOS decap holds it: 2 x 1200 um2 of low-Vt
* gate, 18 pF at 0.9 V (tt, measured), so a 0.1 pC common-mode charge moves it 5.5 mV. Low-Vt
* devices because at 0.9 V of gate bias the standard ones are less strongly inverted (14 pF for the
* same area). The decap is split vcm-vss and vcm-vdd so that vcm keeps the divider's ratio of
* the supply at all frequencies. vcm is set by this divider only where the link's common mode
* is free (AC coupled, or a far end whose common mode is 0.9 V): against a
* DC-coupled source of another common mode, 25 ohm of pads against 8.1 kohm lets the source win.
*
* Series switches (pad -> slicer side), closed when cal = 0: transmission gates, nfet_01v8_lvt
* w = 100 (10 fingers) and pfet_01v8 w = 20 (4 fingers), bodies at the rails. At 0.9 V the
* nfet sees 0.81 V of gate drive at ss_105C_1v71 and its threshold is raised by 0.9 V of
* source-body bias, so width buys R_on: 85 ohm at 0.9 V, ss (<= 100 ohm required). The pfet adds
* little at 0.9 V and lowers R_on at the top of the +/-100 mV swing, where the nfet fades.
* R_on x 72 fF of slicer load is 6.2 ps at ss. The switches' own capacitance (about 95 fF a side
* at ss) adds to that load, and the pad-to-slicer time constant is 14.4 ps at ss (5.2 ps at tt):
* R_on x C_self of this device at 0.9 V is about 8 ps whatever the width, so no width brings the
* whole time constant under 10 ps.
* Drain (fewer diffusion strips) faces the slicer side, where capacitance costs time constant.
*
* Shunt switches (slicer side), closed when cal = 1: nfet_01v8_lvt inp-inn w = 4 and inp-vcm,
* inn-vcm w = 2 each (about 0.8 and 1.5 kohm at tt). Their off capacitance on inp/inn is a few fF.
* With the series switches open, the pads reach inp/inn only through the switches' off
* capacitance, and these shunts hold the result under 1 mV (bench/blocks/term_tb.sp).
*
.subckt term padp padn inp inn vcm cal cal_b vdd vss

* termination: 49.98 ohm each at tt (body only; the model has no head term)
XRTP padp vcm sky130_fd_pr__res_generic_po w=4 l=4.09
XRTN padn vcm sky130_fd_pr__res_generic_po w=4 l=4.09

* vcm divider: 16.2 kohm each, 55.6 uA from 1.8 V (0.1 mW)
XRDT vdd vcm sky130_fd_pr__res_generic_po w=0.5 l=149.2
XRDB vcm vss sky130_fd_pr__res_generic_po w=0.5 l=149.2

* vcm decap: 1200 um2 of gate each, about 9 pF each at 0.9 V; l = 2 keeps the channel's series
* resistance low for edges of a few hundred ps. Junction areas: 60 fingers of 10 um, strips
* 0.29 um long (source and drain at the body, so they load only the rail)
XCDN vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638
XCDP vdd vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* series isolation switches, on when cal = 0 (cal_b = 1): R_on 85 ohm at 0.9 V, ss_105C_1v71
* nfet: 10 fingers of 10 um; 5 drain strips on the slicer side, 6 source strips on the pad
XSNP inp cal_b padp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSPP inp cal   padp vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74
XSNN inn cal_b padn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSPN inn cal   padn vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74

* calibration short on the slicer side, on when cal = 1
* inp-inn carries the differential leak: the wider one
XHPN inp cal inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inp, inn to vcm: set the common mode during calibration
XHP  inp cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN  inn cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends term
