* cosim_smoke: rx_logic through d_cosim
*
* The logic runs inside ngspice, Icarus Verilog through ivlng, as the transistor lane uses it
* (Cirlock architecture, Benches: lane; design review R3): analog levels -> adc_bridge ->
* d_cosim (rtl/cosim/rx_cosim.sv) -> dac_bridge -> resistor loads. Printed: the codes the
* state-load port gives at t = 0, before the first clk250 edge; the codes and votes while the
* clock samples late (UP), early (DN) and with no transitions (hold); the transient CPU time, for
* the CPU time per simulated microsecond.
*
* Build and run from a run folder (build outputs stay under build/):
*   root=$PWD; mkdir -p build/work/rtl; cd build/work/rtl     (from the repository root)
*   iverilog -g2012 -Wall -Wno-timescale -o rx_cosim.vvp -s rx_cosim \
*       $(sed "s#^#$root/#" $root/rtl/files.txt) $root/rtl/cosim/rx_cosim.sv
*   SPICE_USERINIT_DIR=$root/build/hand ngspice -b $root/bench/blocks/cosim_smoke.sp
* The deck writes logic_state.txt into the run folder; rx_cosim reads it at time 0.
* CPU: ngspice's "Transient analysis time" runs with the elapsed time here (the Icarus coroutine
* hands over between threads at every time step), so take the CPU time from the process, e.g.
* /usr/bin/time -f "%U %S" in front of ngspice.
*
* Stimulus (ideal sources, bench only). d4/e4 change on clk250's falling edge and are captured on
* its rising edge, as from deser4. Vectors are written most significant bit first. Data
* d4 = {0,1,0,1} (d4[0] = 1 is the earliest bit): a transition at every pair.
*   0 .. 1 us   e4 = {1,0,1,0}: e4[k] = d4[k+1], the clock samples late, vote +16 a word
*   1 .. 2 us   e4 = {0,1,0,1}: e4[k] = d4[k],   the clock samples early, vote -16 a word
*   2 .. 3 us   d4 = e4 = {1,1,1,1}: no transitions, vote 0
* Loaded state: band 1, integrator 20.5 (14800 hex), accumulator 800 hex, p = 01, word phase 1;
* the fine code it shows is 20 + (800 < 800) = 20 (rx_logic, state-load port). Gains through the
* simulator's arguments (d_cosim sim_args): +c_int=6 (0.25 fine code a full word of +16), +c_prop=3.

.param vh = 1.8

* ---------------------------------------------------------------- stimulus
Vld   ld     0 PWL(0 {vh} 300p {vh} 320p 0)
Vrst  rst_n  0 DC {vh}
* clk250: first rising edge at 1 ns, falling edges at 3 ns + k * 4 ns
Vclk  clk250 0 PULSE(0 {vh} 1n 20p 20p 1.98n 4n)
Vd0   d0 0 DC {vh}
Vd1   d1 0 PWL(0 0 1999n 0 1999.02n {vh})
Vd2   d2 0 DC {vh}
Vd3   d3 0 PWL(0 0 1999n 0 1999.02n {vh})
Ve0   e0 0 PWL(0 0 999n 0 999.02n {vh})
Ve1   e1 0 PWL(0 {vh} 999n {vh} 999.02n 0 1999n 0 1999.02n {vh})
Ve2   e2 0 PWL(0 0 999n 0 999.02n {vh})
Ve3   e3 0 PWL(0 {vh} 999n {vh} 999.02n 0 1999n 0 1999.02n {vh})

* ---------------------------------------------------------------- bridges and the logic
* adc_bridge: logic 0 below 0.8 V, 1 above 1.0 V; 1 ps delays (XSPICE's default is 1 ns)
Aadc [ ld rst_n clk250 e3 e2 e1 e0 d3 d2 d1 d0 ]
+ [ ld_d rst_d clk_d e3_d e2_d e1_d e0_d d3_d d2_d d1_d d0_d ] adc_in
.model adc_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p

* d_cosim: ivlng maps each node list most significant bit first, so din[10] (ld) comes first and
* the output list starts with vote[5]; rx_cosim carries dout as dout[50:32] and dout[31:0]
* (ivlng takes at most 32 bits a port), which gives the same list.
*   din  = {ld, rst_n, clk250, e4[3:0], d4[3:0]}
*   dout = {vote[5:0], word[15:0], word_clk, dco_rst, p[7:0], c[7:0], r[7:0], band[2:0]}
Alogic [ ld_d rst_d clk_d e3_d e2_d e1_d e0_d d3_d d2_d d1_d d0_d ]
+ [ vote5_d vote4_d vote3_d vote2_d vote1_d vote0_d word15_d word14_d word13_d word12_d word11_d
+ word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+ word_clk_d dco_rst_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d c7_d c6_d c5_d c4_d c3_d c2_d
+ c1_d c0_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d band2_d band1_d band0_d ]
+ rxlogic
* delay: output delay after the Verilog event (d_cosim's default is 1 ns)
.model rxlogic d_cosim simulation="ivlng" sim_args=["rx_cosim.vvp" "+c_int=6" "+c_prop=3"]
+ delay=1p

* dac_bridge: 0 / 1.8 V, 20 ps edges (XSPICE's default is 1 ns)
Adac
+ [ vote5_d vote4_d vote3_d vote2_d vote1_d vote0_d word15_d word14_d word13_d word12_d word11_d
+ word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+ word_clk_d dco_rst_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d c7_d c6_d c5_d c4_d c3_d c2_d
+ c1_d c0_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d band2_d band1_d band0_d ]
+ [ vote5 vote4 vote3 vote2 vote1 vote0 word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 word_clk dco_rst p7 p6 p5 p4 p3 p2 p1 p0 c7 c6
+ c5 c4 c3 c2 c1 c0 r7 r6 r5 r4 r3 r2 r1 r0 band2 band1 band0 ]
+ dac_out
.model dac_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p

* ---------------------------------------------------------------- loads
Rvote5     vote5     0 100k
Rvote4     vote4     0 100k
Rvote3     vote3     0 100k
Rvote2     vote2     0 100k
Rvote1     vote1     0 100k
Rvote0     vote0     0 100k
Rword15    word15    0 100k
Rword14    word14    0 100k
Rword13    word13    0 100k
Rword12    word12    0 100k
Rword11    word11    0 100k
Rword10    word10    0 100k
Rword9     word9     0 100k
Rword8     word8     0 100k
Rword7     word7     0 100k
Rword6     word6     0 100k
Rword5     word5     0 100k
Rword4     word4     0 100k
Rword3     word3     0 100k
Rword2     word2     0 100k
Rword1     word1     0 100k
Rword0     word0     0 100k
Rword_clk  word_clk  0 100k
Rdco_rst   dco_rst   0 100k
Rp7        p7        0 100k
Rp6        p6        0 100k
Rp5        p5        0 100k
Rp4        p4        0 100k
Rp3        p3        0 100k
Rp2        p2        0 100k
Rp1        p1        0 100k
Rp0        p0        0 100k
Rc7        c7        0 100k
Rc6        c6        0 100k
Rc5        c5        0 100k
Rc4        c4        0 100k
Rc3        c3        0 100k
Rc2        c2        0 100k
Rc1        c1        0 100k
Rc0        c0        0 100k
Rr7        r7        0 100k
Rr6        r6        0 100k
Rr5        r5        0 100k
Rr4        r4        0 100k
Rr3        r3        0 100k
Rr2        r2        0 100k
Rr1        r1        0 100k
Rr0        r0        0 100k
Rband2     band2     0 100k
Rband1     band1     0 100k
Rband0     band0     0 100k

.control
* state to load: band, integrator, dsm accumulator, p, word phase (hex, one a line)
echo 1 > logic_state.txt
echo 14800 >> logic_state.txt
echo 800 >> logic_state.txt
echo 01 >> logic_state.txt
echo 1 >> logic_state.txt

tran 10p 3u 0 20p
rusage trantime

* decode the codes from the dac_bridge levels
let b_band = (v(band2) gt 0.9) * 4 + (v(band1) gt 0.9) * 2 + (v(band0) gt 0.9)
let rsum = (v(r0) gt 0.9) + (v(r1) gt 0.9) + (v(r2) gt 0.9) + (v(r3) gt 0.9)
+        + (v(r4) gt 0.9) + (v(r5) gt 0.9) + (v(r6) gt 0.9) + (v(r7) gt 0.9)
let csum = (v(c0) gt 0.9) + (v(c1) gt 0.9) + (v(c2) gt 0.9) + (v(c3) gt 0.9)
+        + (v(c4) gt 0.9) + (v(c5) gt 0.9) + (v(c6) gt 0.9) + (v(c7) gt 0.9)
let rodd = rsum - 2 * floor(rsum / 2)
let fine = 8 * rsum + csum + rodd * (8 - 2 * csum)
let pcode = (v(p0) gt 0.9) + 2 * (v(p1) gt 0.9) + 4 * (v(p2) gt 0.9) + 8 * (v(p3) gt 0.9)
+         + 16 * (v(p4) gt 0.9) + 32 * (v(p5) gt 0.9) + 64 * (v(p6) gt 0.9) + 128 * (v(p7) gt 0.9)
let vote = (v(vote0) gt 0.9) + 2 * (v(vote1) gt 0.9) + 4 * (v(vote2) gt 0.9)
+        + 8 * (v(vote3) gt 0.9) + 16 * (v(vote4) gt 0.9) - 32 * (v(vote5) gt 0.9)
let wordv = (v(word0) gt 0.9) + 2 * (v(word1) gt 0.9) + 4 * (v(word2) gt 0.9)
+         + 8 * (v(word3) gt 0.9) + 16 * (v(word4) gt 0.9) + 32 * (v(word5) gt 0.9)
+         + 64 * (v(word6) gt 0.9) + 128 * (v(word7) gt 0.9) + 256 * (v(word8) gt 0.9)
+         + 512 * (v(word9) gt 0.9) + 1024 * (v(word10) gt 0.9) + 2048 * (v(word11) gt 0.9)
+         + 4096 * (v(word12) gt 0.9) + 8192 * (v(word13) gt 0.9) + 16384 * (v(word14) gt 0.9)
+         + 32768 * (v(word15) gt 0.9)

* at t = 0.2 ns ld is high; at 0.9 ns ld has fallen and no clk250 edge has come yet
meas tran band_load  find b_band at=0.2n
meas tran fine_load  find fine   at=0.2n
meas tran p_load     find pcode  at=0.2n
meas tran fine_pre   find fine   at=0.9n
meas tran p_pre      find pcode  at=0.9n
* late clock
meas tran vote_late  find vote   at=0.5u
meas tran p_late     find pcode  at=0.5u
meas tran fine_late  find fine   at=0.99u
* word[0] is the earliest bit: d4 = {0,1,0,1} repeated gives 5555 hex = 21845
meas tran word_late  find wordv  at=0.5u
* early clock
meas tran vote_early find vote   at=1.5u
meas tran p_early    find pcode  at=1.5u
meas tran fine_early find fine   at=1.99u
* no transitions: the delta-sigma dithers around the held integrator
meas tran vote_quiet find vote   at=2.5u
meas tran p_quiet    find pcode  at=2.5u
meas tran word_quiet find wordv  at=2.5u
meas tran fine_mean  avg  fine   from=2.2u to=3u
meas tran fine_min   min  fine   from=2.2u to=3u
meas tran fine_max   max  fine   from=2.2u to=3u
meas tran band_end   find b_band at=3u
meas tran dco_rst_max max v(dco_rst) from=0 to=3u
meas tran wclk_t1 when v(word_clk)=0.9 rise=10
meas tran wclk_t2 when v(word_clk)=0.9 rise=20
let word_clk_mhz = 10 / (wclk_t2 - wclk_t1) / 1e6
print word_clk_mhz
echo cosim_smoke: simulated span = 3 us
echo cosim_smoke: CPU per simulated us = process user plus sys time / 3
.endc

.end
