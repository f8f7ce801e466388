* term, behavioural stand-in for the lane's first closing (Cirlock architecture, Blocks and ports).
* Bench use only: ideal 0.9 V common mode, ideal 50 ohm termination, 20 ohm series switches that
* ignore cal. The product block is spice/term.sp.
.subckt term padp padn inp inn vcm cal cal_b vdd vss
rtp padp vcm 50
rtn padn vcm 50
vcm vcm vss 0.9
rsp padp inp 20
rsn padn inn 20
.ends term
