* Cirlock slicer memory
* Run from the repository root:
*   SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/slicer_memory.sp
* Other corners and the extracted slicer through bench/crossed.py:
*   bench/crossed.py --bench slicer_memory --corner ss_105C_1v71 --slicer build/x/slicer.spice
* A constant differential input of +V, then -V, for eight decisions each, at 1 mV and 0.5 mV,
* trim code zero, ck and loads as in bench/decision.sp (2 ns period, 1 ns of precharge).
* A slicer that keeps its previous decision on xp/xn or om/op decides against a small constant
* input every other period. Printed: the decisions (1 = q high) and the count against the
* input's sign for each amplitude.

.include build/hand/tt_027C_1v80.spice
.include spice/slicer.sp

Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.5n 125p 125p 875p 2n)
Vts ts 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* input: constant, set by alter before each run
Vp sp 0 0.9005
Vn sn 0 0.8995
Rp sp inp 50
Rn sn inn 50

Xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd 0 slicer

* q and qb loads: 10 fF of wire and deser4_ff's master latch, transparent
Cwq q 0 10f
Cwqb qb 0 10f
Vfck fck 0 0
Vfckn fckn 0 {vdd}
XT1Nq mq fckn q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Pq mq fck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1Pq mbq mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1Nq mbq mq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P1q f1pq mbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2q mq fckn f1pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2q mq fck f1nq 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1q f1nq mbq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Nb mb fckn qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1Pb mb fck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1Pb mbb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1Nb mbb mb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P1b f1pb mbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2b mb fckn f1pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2b mb fck f1nb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1b f1nb mbb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
* +1 mV, -1 mV, +0.5 mV, -0.5 mV
let amps = vector(4)
let amps[0] = 1m
let amps[1] = -1m
let amps[2] = 0.5m
let amps[3] = -0.5m
let bad1 = 0
let bad05 = 0
let j = 0
while j lt 4
  let a = amps[j]
  let vpa = 0.9 + a/2
  let vna = 0.9 - a/2
  alter vp dc = $&vpa
  alter vn dc = $&vna
  echo "slicer_memory: $&a V, 8 decisions"
  * a 2 ps step stopped ngspice with 'timestep too small' at the run's last point
  tran 10p 16.33n
  meas tran vsup find v(vdd) at=1n
  * q read 1.8 ns after each rising edge, just before the next
  let want = a gt 0
  let k = 0
  while k lt 8
    let tq = 2.3e-9 + 2e-9*k
    set tqs = $&tq
    meas tran vq find v(q) at=$tqs
    let d = vq gt vsup/2
    if d ne want
      if j lt 2
        let bad1 = bad1 + 1
      else
        let bad05 = bad05 + 1
      end
    end
    echo "decision $&k: $&d"
    let k = k + 1
  end
  let j = j + 1
end
echo "against_1mv = $&bad1"
echo "against_0p5mv = $&bad05"
.endc
.end
