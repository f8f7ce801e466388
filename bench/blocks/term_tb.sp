* term_tb: lane termination
* Hand bench of spice/term.sp (design review R7).
* Prints: R at each pad, vcm, supply power, R_on over the swing, the RC with the slicer load
* (from the -3 dB frequency pad to slicer side, the switches' own capacitance included, and
* R_on x 72 fF alone), the vcm decap, the data leak (peak |inp-inn|) and the residual (mean
* inp-inn) with cal = 1, and vcm's excursions under common-mode and crosstalk currents.
* Corner: the header below (tt_027C_1v80); for ss_105C_1v71 swap the header line.
* Run: SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/term_tb.sp
.include build/hand/tt_027C_1v80.spice
.include spice/term.sp

* ---- main instance: bench transmitter, pads, slicer load, cal stepped at 20 ns ----
* TX: 50 ohm a side, open-circuit 0.9 +/- 0.2 V (400 mVppd into 100 ohm: +/-200 mV differential
* at the pads), 80 ps edges, PRBS7; the n side 20 ps late, so every edge also drives a
* common-mode spike into vcm. No channel: the pads see the full 80 ps edges (worst for leak).
Vddm vddm 0 {vdd}
Vtxp txp 0 PWL(
+ 0n 1.1 8n 1.1 8.08n 0.7 14n 0.7 14.08n 1.1 15n 1.1
+ 15.08n 0.7 20n 0.7 20.08n 1.1 22n 1.1 22.08n 0.7 26n 0.7
+ 26.08n 1.1 27n 1.1 27.08n 0.7 28n 0.7 28.08n 1.1 29n 1.1
+ 29.08n 0.7 32n 0.7 32.08n 1.1 36n 1.1 36.08n 0.7 38n 0.7
+ 38.08n 1.1 39n 1.1 39.08n 0.7 42n 0.7 42.08n 1.1 43n 1.1
+ 43.08n 0.7 44n 0.7 44.08n 1.1 46n 1.1 46.08n 0.7 48n 0.7
+ 48.08n 1.1 51n 1.1 51.08n 0.7 52n 0.7 52.08n 1.1 53n 1.1
+ 53.08n 0.7 54n 0.7 54.08n 1.1 55n 1.1 55.08n 0.7 57n 0.7
+ 57.08n 1.1 62n 1.1 62.08n 0.7 63n 0.7 63.08n 1.1 64n 1.1
+ 64.08n 0.7 68n 0.7 68.08n 1.1 )
Vtxn txn 0 PWL(
+ 0n 0.7 8.02n 0.7 8.1n 1.1 14.02n 1.1 14.1n 0.7 15.02n 0.7
+ 15.1n 1.1 20.02n 1.1 20.1n 0.7 22.02n 0.7 22.1n 1.1 26.02n 1.1
+ 26.1n 0.7 27.02n 0.7 27.1n 1.1 28.02n 1.1 28.1n 0.7 29.02n 0.7
+ 29.1n 1.1 32.02n 1.1 32.1n 0.7 36.02n 0.7 36.1n 1.1 38.02n 1.1
+ 38.1n 0.7 39.02n 0.7 39.1n 1.1 42.02n 1.1 42.1n 0.7 43.02n 0.7
+ 43.1n 1.1 44.02n 1.1 44.1n 0.7 46.02n 0.7 46.1n 1.1 48.02n 1.1
+ 48.1n 0.7 51.02n 0.7 51.1n 1.1 52.02n 1.1 52.1n 0.7 53.02n 0.7
+ 53.1n 1.1 54.02n 1.1 54.1n 0.7 55.02n 0.7 55.1n 1.1 57.02n 1.1
+ 57.1n 0.7 62.02n 0.7 62.1n 1.1 63.02n 1.1 63.1n 0.7 64.02n 0.7
+ 64.1n 1.1 68.02n 1.1 68.1n 0.7 )
Rtxp txp padp 50
Rtxn txn padn 50
Cpadp padp 0 200f
Cpadn padn 0 200f
* aggressor: a neighbouring PRBS at the same swing behind 50 ohm and 200 fF, coupled unevenly
* (30 fF to padp, 10 fF to padn), so it injects both common-mode and differential current
Vagg aggs 0 PWL(
+ 0n 0.7 2.3n 0.7 2.38n 1.1 3.3n 1.1 3.38n 0.7 4.3n 0.7
+ 4.38n 1.1 6.3n 1.1 6.38n 0.7 8.3n 0.7 8.38n 1.1 11.3n 1.1
+ 11.38n 0.7 12.3n 0.7 12.38n 1.1 13.3n 1.1 13.38n 0.7 14.3n 0.7
+ 14.38n 1.1 15.3n 1.1 15.38n 0.7 17.3n 0.7 17.38n 1.1 22.3n 1.1
+ 22.38n 0.7 23.3n 0.7 23.38n 1.1 24.3n 1.1 24.38n 0.7 28.3n 0.7
+ 28.38n 1.1 31.3n 1.1 31.38n 0.7 34.3n 0.7 34.38n 1.1 35.3n 1.1
+ 35.38n 0.7 37.3n 0.7 37.38n 1.1 38.3n 1.1 38.38n 0.7 40.3n 0.7
+ 40.38n 1.1 42.3n 1.1 42.38n 0.7 43.3n 0.7 43.38n 1.1 45.3n 1.1
+ 45.38n 0.7 46.3n 0.7 46.38n 1.1 47.3n 1.1 47.38n 0.7 48.3n 0.7
+ 48.38n 1.1 50.3n 1.1 50.38n 0.7 51.3n 0.7 51.38n 1.1 55.3n 1.1
+ 55.38n 0.7 56.3n 0.7 56.38n 1.1 58.3n 1.1 58.38n 0.7 61.3n 0.7
+ 61.38n 1.1 63.3n 1.1 63.38n 0.7 64.3n 0.7 64.38n 1.1 65.3n 1.1
+ 65.38n 0.7 67.3n 0.7 67.38n 1.1 68.3n 1.1 68.38n 0.7 69.3n 0.7
+ 69.38n 1.1 )
Ragg aggs agg 50
Cagg agg 0 200f
Ckp agg padp 30f
Ckn agg padn 10f
* cal from a logic output (about 1 kohm), 100 ps edges, asserted at 20 ns
Vcal cals 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Vcalb calbs 0 PULSE({vdd} 0 20n 100p 100p 1 2)
Rcal cals cal 1k
Rcalb calbs cal_b 1k
XT padp padn inp inn vcm cal cal_b vddm 0 term
* slicer side: 40 fF of wire and four slicer inputs of 8 fF a side
Cwp inp 0 40f
Csp inp 0 32f
Cwn inn 0 40f
Csn inn 0 32f

* ---- R at each pad: +/-0.5 mA differential into the pads, cal = 0 ----
Vddr vddr 0 {vdd}
Vcb1 cb1 0 {vdd}
Irp 0 padpr DC 0.5m
Irn padnr 0 DC 0.5m
XTR padpr padnr inpr innr vcmr 0 cb1 vddr 0 term

* ---- R_on: pad held at vin, 10 uA drawn from the slicer side through the closed switch ----
Vdds vdds 0 {vdd}
Vsp padps 0 0.9
Vsn padns 0 0.9
Isp inps 0 DC 10u
XTS padps padns inps inns vcms 0 cb1 vdds 0 term

* ---- RC with the slicer load: pad driven by an ideal source, ac from pad to slicer side ----
Vdda vdda 0 {vdd}
Vap padpa 0 DC 0.9 AC 1
Van padna 0 DC 0.9
XTA padpa padna inpa inna vcma 0 cb1 vdda 0 term
Cwa inpa 0 40f
Csa inpa 0 32f
Cwb inna 0 40f
Csb inna 0 32f

* ---- vcm decap: 1 A ac into vcm, |Z| at 100 MHz ----
Vddc vddc 0 {vdd}
Icv 0 vcmc DC 0 AC 1
XTC padpc padnc inpc innc vcmc 0 cb1 vddc 0 term

.control
set num_threads=1
op
let r_padp = (v(padpr)-v(vcmr))/0.5m
let r_padn = (v(vcmr)-v(padnr))/0.5m
let r_diff = (v(padpr)-v(padnr))/0.5m
let vcm_v = v(vcm)
let p_term_mw = -i(vddm)*v(vddm)*1e3
let ron_0v9 = (v(padps)-v(inps))/10u
set vcm0 = $&vcm_v
set ron9 = $&ron_0v9
echo "term_r_padp_ohm = $&r_padp"
echo "term_r_padn_ohm = $&r_padn"
echo "term_r_diff_ohm = $&r_diff"
echo "term_vcm_v = $&vcm_v"
echo "term_power_mw = $&p_term_mw"
echo "term_ron_0v9_ohm = $&ron_0v9"
alter vsp dc = 0.8
op
let ron_0v8 = (v(padps)-v(inps))/10u
echo "term_ron_0v8_ohm = $&ron_0v8"
alter vsp dc = 1.0
op
let ron_1v0 = (v(padps)-v(inps))/10u
echo "term_ron_1v0_ohm = $&ron_1v0"
alter vsp dc = 0.9
ac dec 50 1e8 1e12
meas ac f3db when vdb(inpa)=-3.0103
meas ac zvcm find vm(vcmc) at=1e8
let cvcm_pf = 1e12/(2*pi*1e8*zvcm)
let tau_ps = 1e12/(2*pi*f3db)
let rc_load_ps = $ron9*72e-15*1e12
echo "term_tau_slicer_load_ps = $&tau_ps"
echo "term_ron_x_72ff_ps = $&rc_load_ps"
echo "term_vcm_decap_pf = $&cvcm_pf"
tran 5p 70n
let dlk = v(inp)-v(inn)
let dpad = v(padp)-v(padn)
let dvcm = v(vcm)-$vcm0
let idd = -i(vddm)
meas tran vcm_max0 max dvcm from=5n to=19.9n
meas tran vcm_min0 min dvcm from=5n to=19.9n
meas tran vcm_max1 max dvcm from=22n to=70n
meas tran vcm_min1 min dvcm from=22n to=70n
meas tran lk_max max dlk from=22n to=70n
meas tran lk_min min dlk from=22n to=70n
meas tran lk_avg avg dlk from=22n to=70n
meas tran dp_max max dpad from=22n to=70n
meas tran iavg avg idd from=5n to=70n
let vcm_dev0_mv = 1e3*((abs(vcm_max0) gt abs(vcm_min0))*abs(vcm_max0) + (abs(vcm_max0) le abs(vcm_min0))*abs(vcm_min0))
let vcm_dev1_mv = 1e3*((abs(vcm_max1) gt abs(vcm_min1))*abs(vcm_max1) + (abs(vcm_max1) le abs(vcm_min1))*abs(vcm_min1))
let leak_mv = 1e3*((abs(lk_max) gt abs(lk_min))*abs(lk_max) + (abs(lk_max) le abs(lk_min))*abs(lk_min))
let resid_mv = 1e3*lk_avg
let pad_mv = 1e3*dp_max
let ptr_mw = iavg*v(vddm)[0]*1e3
echo "term_vcm_excursion_cal0_mv = $&vcm_dev0_mv"
echo "term_vcm_excursion_cal1_mv = $&vcm_dev1_mv"
echo "term_pad_diff_peak_mv = $&pad_mv"
echo "term_leak_mv = $&leak_mv"
echo "term_residual_mv = $&resid_mv"
echo "term_power_tran_mw = $&ptr_mw"
.endc
.end
