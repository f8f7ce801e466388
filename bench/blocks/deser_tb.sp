* deser_tb: divider and deserialisers
* Hand bench of spice/clkdiv2.sp and two spice/deser4.sp.
* Ideal quadrature 500 MHz clocks (0/1.8 V, 40 ps edges): ck0 rises at 1 + 2j ns, ck90 at
* 1.5 + 2j, ck180 at 2 + 2j, ck270 at 2.5 + 2j. Data instants t_k = 1 + k ns (k >= 0): D0 samples
* even k (ck0), D180 odd k (ck180). Edge instants t_k + 0.5: E90 even k (ck90), E270 odd k (ck270).
* Ideal slicer outputs (PWL) change 150 ps after their clock (40 ps edges) and hold 2 ns:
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
* Corner: the header below; swap it for ss_105C_1v71 or ff_n40C_1v89.
* Run: SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/deser_tb.sp
.include build/hand/tt_027C_1v80.spice
.include spice/clkdiv2.sp
.include spice/deser4.sp

Vck0   ck0   0 PULSE(0 {vdd} 0.98n 40p 40p 960p 2n)
Vck90  ck90  0 PULSE({vdd} 0 0.48n 40p 40p 960p 2n)
Vck180 ck180 0 PULSE({vdd} 0 0.98n 40p 40p 960p 2n)
Vck270 ck270 0 PULSE(0 {vdd} 0.48n 40p 40p 960p 2n)

* slicer outputs, 0 / vdd (the slicer's SR latch is rail to rail)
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
Vae ae 0 PWL(
+ 0n 0 5.63n 0 5.67n {vdd} 7.63n {vdd} 7.67n 0 13.63n 0 13.67n {vdd} 15.63n {vdd}
+ 15.67n 0 17.63n 0 17.67n {vdd} 21.63n {vdd} 21.67n 0 25.63n 0 25.67n {vdd} 31.63n {vdd}
+ 31.67n 0 33.63n 0 33.67n {vdd} 35.63n {vdd} 35.67n 0 37.63n 0 37.67n {vdd} 39.63n {vdd}
+ 39.67n 0 43.63n 0 43.67n {vdd} 53.63n {vdd} 53.67n 0 55.63n 0 55.67n {vdd} 57.63n {vdd}
+ 57.67n 0 65.63n 0 65.67n {vdd} 71.63n {vdd} 71.67n 0 77.63n 0 77.67n {vdd} 79.63n {vdd}
+ 79.67n 0 83.63n 0 83.67n {vdd} 85.63n {vdd} 85.67n 0 89.63n 0 89.67n {vdd} 93.63n {vdd}
+ 93.67n 0 95.63n 0 95.67n {vdd} 99.63n {vdd} 99.67n 0 101.63n 0 101.67n {vdd} 103.63n {vdd}
+ 103.67n 0 105.63n 0 105.67n {vdd} 109.63n {vdd} 109.67n 0 111.63n 0 111.67n {vdd} 119.63n {vdd}
+ 119.67n 0 121.63n 0 121.67n {vdd} 125.63n {vdd} 125.67n 0 131.63n 0 131.67n {vdd} 135.63n {vdd}
+ 135.67n 0 137.63n 0 137.67n {vdd} 139.63n {vdd} 139.67n 0 )
Vbe be 0 PWL(
+ 0n 0 4.63n 0 4.67n {vdd} 8.63n {vdd} 8.67n 0 10.63n 0 10.67n {vdd} 12.63n {vdd}
+ 12.67n 0 16.63n 0 16.67n {vdd} 18.63n {vdd} 18.67n 0 20.63n 0 20.67n {vdd} 26.63n {vdd}
+ 26.67n 0 28.63n 0 28.67n {vdd} 34.63n {vdd} 34.67n 0 38.63n 0 38.67n {vdd} 42.63n {vdd}
+ 42.67n 0 46.63n 0 46.67n {vdd} 48.63n {vdd} 48.67n 0 50.63n 0 50.67n {vdd} 52.63n {vdd}
+ 52.67n 0 54.63n 0 54.67n {vdd} 56.63n {vdd} 56.67n 0 58.63n 0 58.67n {vdd} 72.63n {vdd}
+ 72.67n 0 84.63n 0 84.67n {vdd} 86.63n {vdd} 86.67n 0 96.63n 0 96.67n {vdd} 100.63n {vdd}
+ 100.67n 0 108.63n 0 108.67n {vdd} 110.63n {vdd} 110.67n 0 112.63n 0 112.67n {vdd} 114.63n {vdd}
+ 114.67n 0 120.63n 0 120.67n {vdd} 128.63n {vdd} 128.67n 0 132.63n 0 132.67n {vdd} 134.63n {vdd}
+ 134.67n 0 140.63n 0 140.67n {vdd} )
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
tran 2p 140n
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
