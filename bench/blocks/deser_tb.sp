* deser_tb: divider and deserialisers
* Hand bench of spice/clkdiv2.sp and two spice/deser4.sp.
* Ideal quadrature 500 MHz clocks (0/1.8 V, 40 ps edges): ck0 rises at 1 + 2j ns, ck90 at
* 1.5 + 2j, ck180 at 2 + 2j, ck270 at 2.5 + 2j. Data instants t_k = 1 + k ns (k >= 0): D0 samples
* even k (ck0), D180 odd k (ck180). Edge instants t_k + 0.5: E90 even k (ck90), E270 odd k (ck270).
* Ideal data slicer outputs (PWL) change 150 ps after their clock (40 ps edges) and hold 2 ns;
* two edge slicers in transistors decide +/-1 mV edge samples (below):
*   d(k) = PRBS7[k mod 127]       (x^7 + x^6 + 1, seed all ones; data)
*   e(k) = PRBS7[(k + 64) mod 127] (edge sample at t_k + 0.5; a distinct known sequence)
* clkdiv2 and two deser4 in transistors, one supply source each; 10 fF on each a/b wire, 25 fF
* on each q, 25 fF of wire on clk250 and clk250_b.
* Check: at each clk250 rising edge T, with Tc = the ck0 rising edge 2 ns + the divider delay
* before T (the one that launched q), data q[i] must be d(kc - 5 + i) and edge q[i] must be
* e(kc - 5 + i), where t_kc = Tc (spice/deser4.sp, frame relation): edge q[i] is the edge sample
* half a UI after data q[i]. Frames with kc - 5 >= 0 are counted (33 frames in 140 ns).
* Prints deser_errors (data and edge), the frames checked, the q valid window around clk250's
* rising edge (earliest q change after it, latest before it), the frame margins (the retiming
* flops' latest change before clk250's falling edge, their next change after it), the divider's
* delay (ck0 rising to clk250) and output skew, and the power of each block from its own supply
* (the clock inputs' charge comes from the ideal clock sources and is not in these figures).
* Writes deser_edge.raw, from which bench/crossed.py counts the late edge decisions.
* Corner: the header below; swap it for ss_105C_1v71 or ff_n40C_1v89.
* Run: SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/deser_tb.sp
.include build/hand/tt_027C_1v80.spice
.include spice/clkdiv2.sp
.include spice/deser4.sp
.include spice/slicer.sp

Vck0   ck0   0 PULSE(0 {vdd} 0.98n 40p 40p 960p 2n)
Vck90  ck90  0 PULSE({vdd} 0 0.48n 40p 40p 960p 2n)
Vck180 ck180 0 PULSE({vdd} 0 0.98n 40p 40p 960p 2n)
Vck270 ck270 0 PULSE(0 {vdd} 0.48n 40p 40p 960p 2n)

* data slicer outputs, 0 / vdd (the slicer's SR latch is rail to rail)
Vad ad 0 PWL(
+ 0n 0 1.13n 0 1.17n {vdd} 9.13n {vdd} 9.17n 0 21.13n 0 21.17n {vdd} 23.13n {vdd}
+ 23.17n 0 33.13n 0 33.17n {vdd} 37.13n {vdd} 37.17n 0 45.13n 0 45.17n {vdd} 47.13n {vdd}
+ 47.17n 0 49.13n 0 49.17n {vdd} 51.13n {vdd} 51.17n 0 57.13n 0 57.17n {vdd} 65.13n {vdd}
+ 65.17n 0 69.13n 0 69.17n {vdd} 71.13n {vdd} 71.17n 0 77.13n 0 77.17n {vdd} 79.13n {vdd}
+ 79.17n 0 81.13n 0 81.17n {vdd} 85.13n {vdd} 85.17n 0 89.13n 0 89.17n {vdd} 95.13n {vdd}
+ 95.17n 0 97.13n 0 97.17n {vdd} 99.13n {vdd} 99.17n 0 101.13n 0 101.17n {vdd} 103.13n {vdd}
+ 103.17n 0 107.13n 0 107.17n {vdd} 117.13n {vdd} 117.17n 0 119.13n 0 119.17n {vdd} 121.13n {vdd}
+ 121.17n 0 129.13n 0 129.17n {vdd} 135.13n {vdd} 135.17n 0 )
Vbd bd 0 PWL(
+ 0n 0 2.13n 0 2.17n {vdd} 8.13n {vdd} 8.17n 0 14.13n 0 14.17n {vdd} 16.13n {vdd}
+ 16.17n 0 20.13n 0 20.17n {vdd} 22.13n {vdd} 22.17n 0 26.13n 0 26.17n {vdd} 30.13n {vdd}
+ 30.17n 0 32.13n 0 32.17n {vdd} 36.13n {vdd} 36.17n 0 38.13n 0 38.17n {vdd} 40.13n {vdd}
+ 40.17n 0 42.13n 0 42.17n {vdd} 46.13n {vdd} 46.17n 0 48.13n 0 48.17n {vdd} 56.13n {vdd}
+ 56.17n 0 58.13n 0 58.17n {vdd} 62.13n {vdd} 62.17n 0 68.13n 0 68.17n {vdd} 72.13n {vdd}
+ 72.17n 0 74.13n 0 74.17n {vdd} 76.13n {vdd} 76.17n 0 80.13n 0 80.17n {vdd} 82.13n {vdd}
+ 82.17n 0 84.13n 0 84.17n {vdd} 90.13n {vdd} 90.17n 0 92.13n 0 92.17n {vdd} 98.13n {vdd}
+ 98.17n 0 102.13n 0 102.17n {vdd} 106.13n {vdd} 106.17n 0 110.13n 0 110.17n {vdd} 112.13n {vdd}
+ 112.17n 0 114.13n 0 114.17n {vdd} 116.13n {vdd} 116.17n 0 118.13n 0 118.17n {vdd} 120.13n {vdd}
+ 120.17n 0 122.13n 0 122.17n {vdd} 136.13n {vdd} 136.17n 0 )
* edge slicers E90 and E270 in transistors (trim code zero, their own supply) in place of
* ideal edge samples, so that a late decision reaches the retiming flop as it would in the
* lane: every edge sample is +/-1 mV of sign e(k), the input changing at t_k. The source
* is PRBS7 from state 0x7a, whose bits are e(0), e(1), ...:
*   python3 bench/prbs.py Vein ein 0 140 --state 0x7a --t0 1e-9 --vhi 1e-3 --vlo=-1e-3
* q and qb as in spice/lane.sp: 10 fF and a deserialiser input, qb's a dummy flop whose
* master is open.
Vein ein 0 PWL(
+ 0 -0.001 3.95e-09 -0.001 4.05e-09 0.001 6.95e-09 0.001 7.05e-09 -0.001 9.95e-09 -0.001
+ 1.005e-08 0.001 1.095e-08 0.001 1.105e-08 -0.001 1.295e-08 -0.001 1.305e-08 0.001 1.395e-08 0.001
+ 1.405e-08 -0.001 1.595e-08 -0.001 1.605e-08 0.001 1.795e-08 0.001 1.805e-08 -0.001 1.895e-08 -0.001
+ 1.905e-08 0.001 2.095e-08 0.001 2.105e-08 -0.001 2.195e-08 -0.001 2.205e-08 0.001 2.295e-08 0.001
+ 2.305e-08 -0.001 2.395e-08 -0.001 2.405e-08 0.001 2.595e-08 0.001 2.605e-08 -0.001 2.695e-08 -0.001
+ 2.705e-08 0.001 3.095e-08 0.001 3.105e-08 -0.001 3.195e-08 -0.001 3.205e-08 0.001 3.395e-08 0.001
+ 3.405e-08 -0.001 3.695e-08 -0.001 3.705e-08 0.001 3.895e-08 0.001 3.905e-08 -0.001 3.995e-08 -0.001
+ 4.005e-08 0.001 4.095e-08 0.001 4.105e-08 -0.001 4.295e-08 -0.001 4.305e-08 0.001 4.395e-08 0.001
+ 4.405e-08 -0.001 4.495e-08 -0.001 4.505e-08 0.001 4.795e-08 0.001 4.805e-08 -0.001 4.895e-08 -0.001
+ 4.905e-08 0.001 5.195e-08 0.001 5.205e-08 -0.001 5.395e-08 -0.001 5.405e-08 0.001 5.595e-08 0.001
+ 5.605e-08 -0.001 5.795e-08 -0.001 5.805e-08 0.001 5.895e-08 0.001 5.905e-08 -0.001 5.995e-08 -0.001
+ 6.005e-08 0.001 6.095e-08 0.001 6.105e-08 -0.001 6.195e-08 -0.001 6.205e-08 0.001 6.295e-08 0.001
+ 6.305e-08 -0.001 6.395e-08 -0.001 6.405e-08 0.001 7.095e-08 0.001 7.105e-08 -0.001 7.695e-08 -0.001
+ 7.705e-08 0.001 7.795e-08 0.001 7.805e-08 -0.001 8.295e-08 -0.001 8.305e-08 0.001 8.495e-08 0.001
+ 8.505e-08 -0.001 8.895e-08 -0.001 8.905e-08 0.001 8.995e-08 0.001 9.005e-08 -0.001 9.095e-08 -0.001
+ 9.105e-08 0.001 9.195e-08 0.001 9.205e-08 -0.001 9.495e-08 -0.001 9.505e-08 0.001 9.895e-08 0.001
+ 9.905e-08 -0.001 1.0095e-07 -0.001 1.0105e-07 0.001 1.0195e-07 0.001 1.0205e-07 -0.001 1.0495e-07 -0.001
+ 1.0505e-07 0.001 1.0595e-07 0.001 1.0605e-07 -0.001 1.0695e-07 -0.001 1.0705e-07 0.001 1.0895e-07 0.001
+ 1.0905e-07 -0.001 1.1095e-07 -0.001 1.1105e-07 0.001 1.1395e-07 0.001 1.1405e-07 -0.001 1.1495e-07 -0.001
+ 1.1505e-07 0.001 1.1595e-07 0.001 1.1605e-07 -0.001 1.1695e-07 -0.001 1.1705e-07 0.001 1.1795e-07 0.001
+ 1.1805e-07 -0.001 1.1995e-07 -0.001 1.2005e-07 0.001 1.2495e-07 0.001 1.2505e-07 -0.001 1.2595e-07 -0.001
+ 1.2605e-07 0.001 1.2695e-07 0.001 1.2705e-07 -0.001 1.3095e-07 -0.001 1.3105e-07 0.001 1.3395e-07 0.001
+ 1.3405e-07 -0.001 1.3695e-07 -0.001 1.3705e-07 0.001 1.3795e-07 0.001 1.3805e-07 -0.001 1.3995e-07 -0.001
+ 1.4005e-07 0.001 1.41e-07 0.001 )
Vcm cm 0 0.9
Einp inp cm ein 0 0.5
Einn inn cm ein 0 -0.5
Vdds vdds 0 {vdd}
XSE90 inp inn ck90 ae qbae 0 0 0 0 0 0 vdds 0 slicer
XSE270 inp inn ck270 be qbbe 0 0 0 0 0 0 vdds 0 slicer
Cqbae qbae 0 10f
Cqbbe qbbe 0 10f
XQBAE qbae 0 vdds nc_qbae vdds 0 deser4_ff
XQBBE qbbe 0 vdds nc_qbbe vdds 0 deser4_ff
Cad ad 0 10f
Cbd bd 0 10f
Cae ae 0 10f
Cbe be 0 10f

Vdddiv vdddiv 0 {vdd}
Vddd   vddd   0 {vdd}
Vdde   vdde   0 {vdd}
XDIV ck0 ck180 clk250 clk250_b vdddiv 0 clkdiv2
Cc1 clk250 0 25f
Cc2 clk250_b 0 25f
XD ad bd ck0 ck180 clk250 clk250_b qd0 qd1 qd2 qd3 vddd 0 deser4
XE ae be ck90 ck270 clk250 clk250_b qe0 qe1 qe2 qe3 vdde 0 deser4
Cqd0 qd0 0 25f
Cqd1 qd1 0 25f
Cqd2 qd2 0 25f
Cqd3 qd3 0 25f
Cqe0 qe0 0 25f
Cqe1 qe1 0 25f
Cqe2 qe2 0 25f
Cqe3 qe3 0 25f

.control
set num_threads=1
* a 10 ps step ceiling: with the two slicers a 2 ps one took 90 CPU s a 10 ns
tran 2p 140n 0 10p
* the edge slicers' q, their clocks and the retiming flops' clocks, for bench/crossed.py
set filetype=binary
write deser_edge.raw v(ck90) v(ck270) v(ae) v(be) v(xe.ckbr) v(xe.ckar)
let vh = v(vddd)[0]/2
* supply power of each block, 10..138 ns
let idiv = -i(vdddiv)
let idd = -i(vddd)
let ide = -i(vdde)
meas tran idiv_avg avg idiv from=10n to=138n
meas tran idd_avg avg idd from=10n to=138n
meas tran ide_avg avg ide from=10n to=138n
let p_div = idiv_avg*v(vddd)[0]*1e3
let p_dd = idd_avg*v(vddd)[0]*1e3
let p_de = ide_avg*v(vddd)[0]*1e3
* divider delay (ck0 rising at 1 + 2j ns to clk250) and output skew
meas tran tr5 when v(clk250)=vh rise=5
meas tran tf5 when v(clk250_b)=vh fall=5
let tdiv_ps = 1e12*(tr5 - 1e-9*(floor((tr5*1e9 - 1)/2)*2 + 1))
let skew_ps = 1e12*(tr5 - tf5)
* expected sequences: PRBS7 by its LFSR
let reg = unitvec(7)
let prbs = vector(127)*0
let k = 0
while k lt 127
  let prbs[k] = reg[6]
  let nb = reg[6] + reg[5] - 2*reg[6]*reg[5]
  let j = 6
  while j gt 0
    let reg[j] = reg[j-1]
    let j = j - 1
  end
  let reg[0] = nb
  let k = k + 1
end
* clk250 rising edges and frame checks. clk250's period is exactly 4 ns (the ideal 2 ns clock
* divided by two), so each edge is searched for within 0.5 ns of its expected time: a measure
* that finds nothing prints an error, and none may.
meas tran t1 when v(clk250)=vh rise=1
let nerr_d = 0
let nerr_e = 0
let nfr = 0
let tm = t1
while tm lt 139.5e-9
  let tlo = tm - 0.5e-9
  let thi = tm + 0.5e-9
  set tlos = $&tlo
  set this = $&thi
  meas tran tme when v(clk250)=vh rise=1 from=$tlos to=$this
  let kc = floor(tme*1e9 - 3)
  let k0 = kc - 5
  if k0 ge 0
    set tt = $&tme
    let nfr = nfr + 1
    let i = 0
    while i lt 4
      let kd = k0 + i - 127*floor((k0 + i)/127)
      let ke = k0 + i + 64 - 127*floor((k0 + i + 64)/127)
      set ii = $&i
      meas tran vqd find v(qd$ii) at=$tt
      meas tran vqe find v(qe$ii) at=$tt
      let bd = vqd gt vh
      let be = vqe gt vh
      if bd ne prbs[kd]
        let nerr_d = nerr_d + 1
      end
      if be ne prbs[ke]
        let nerr_e = nerr_e + 1
      end
      let i = i + 1
    end
  end
  let tm = tme + 4e-9
end
let nerr = nerr_d + nerr_e
meas tran tf1 when v(clk250)=vh fall=1
* Transitions of a node from 10 to 139 ns, found in 1 ns windows: no node here changes twice within
* 2 ns, so a window whose two ends differ holds exactly one crossing, and only those are measured.
* q: against the clk250 rising edges (valid window); the ckb-domain flops A1, A2, B2, B3:
* against clk250's falling edge (frame margins: latest change before it, next change after it).
let after_min = 4e-9
let before_min = 4e-9
let su_d = 4e-9
let ho_d = 4e-9
let su_e = 4e-9
let ho_e = 4e-9
foreach q qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3
  let tw = 10e-9
  while tw lt 139e-9
    let twe = tw + 1e-9
    set tws = $&tw
    set twes = $&twe
    meas tran va find v($q) at=$tws
    meas tran vb find v($q) at=$twes
    if (va gt vh) ne (vb gt vh)
      meas tran tq when v($q)=vh cross=1 from=$tws to=$twes
      let tprev = t1 + 4e-9*floor((tq - t1)/4e-9)
      let aft = tq - tprev
      let bef = tprev + 4e-9 - tq
      let after_min = (aft lt after_min)*aft + (aft ge after_min)*after_min
      let before_min = (bef lt before_min)*bef + (bef ge before_min)*before_min
    end
    let tw = twe
  end
end
foreach q xd.a1 xd.a2 xd.b2 xd.b3
  let tw = 10e-9
  while tw lt 139e-9
    let twe = tw + 1e-9
    set tws = $&tw
    set twes = $&twe
    meas tran va find v($q) at=$tws
    meas tran vb find v($q) at=$twes
    if (va gt vh) ne (vb gt vh)
      meas tran tq when v($q)=vh cross=1 from=$tws to=$twes
      let tprev = tf1 + 4e-9*floor((tq - tf1)/4e-9)
      let aft = tq - tprev
      let bef = tprev + 4e-9 - tq
      let ho_d = (aft lt ho_d)*aft + (aft ge ho_d)*ho_d
      let su_d = (bef lt su_d)*bef + (bef ge su_d)*su_d
    end
    let tw = twe
  end
end
foreach q xe.a1 xe.a2 xe.b2 xe.b3
  let tw = 10e-9
  while tw lt 139e-9
    let twe = tw + 1e-9
    set tws = $&tw
    set twes = $&twe
    meas tran va find v($q) at=$tws
    meas tran vb find v($q) at=$twes
    if (va gt vh) ne (vb gt vh)
      meas tran tq when v($q)=vh cross=1 from=$tws to=$twes
      let tprev = tf1 + 4e-9*floor((tq - tf1)/4e-9)
      let aft = tq - tprev
      let bef = tprev + 4e-9 - tq
      let ho_e = (aft lt ho_e)*aft + (aft ge ho_e)*ho_e
      let su_e = (bef lt su_e)*bef + (bef ge su_e)*su_e
    end
    let tw = twe
  end
end
let su_d_ns = su_d*1e9
let ho_d_ns = ho_d*1e9
let su_e_ns = su_e*1e9
let ho_e_ns = ho_e*1e9
let after_ns = after_min*1e9
let before_ns = before_min*1e9
echo "deser_errors = $&nerr"
echo "deser_errors_data = $&nerr_d"
echo "deser_errors_edge = $&nerr_e"
echo "deser_frames = $&nfr"
echo "deser_q_change_after_rise_ns = $&after_ns"
echo "deser_q_change_before_rise_ns = $&before_ns"
echo "deser_frame_setup_data_ns = $&su_d_ns"
echo "deser_frame_hold_data_ns = $&ho_d_ns"
echo "deser_frame_setup_edge_ns = $&su_e_ns"
echo "deser_frame_hold_edge_ns = $&ho_e_ns"
echo "clkdiv2_delay_ps = $&tdiv_ps"
echo "clkdiv2_skew_ps = $&skew_ps"
echo "clkdiv2_power_mw = $&p_div"
echo "deser4_data_power_mw = $&p_dd"
echo "deser4_edge_power_mw = $&p_de"
.endc
.end
