* Cirlock slicer: offset against trim code
* Trim codes 0, +1, -1, +31, -31.
* Run from the repository root:
*   SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/slicer_trim.sp
* Signed code c: ts = 1 for c > 0, |c| on t4..t0. For each code, bisection on the
* differential input v(inp) - v(inn) over +/-128 mV, 14 steps (7.8 uV), one decision a step,
* noise-free: each step is a two-period transient with the input held, and the second decision
* is read (the first brings the SR latch to the steady state of a held input).
* Printed: offset_<code>_mv (the input at which q flips), trim_lsb_mv from codes +/-1,
* trim_range_pos_mv / trim_range_neg_mv at codes +31 / -31, all relative to code 0.

.include build/hand/tt_027C_1v80.spice
.include spice/slicer.sp

.param vcm=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
Vts ts 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vp inp 0 dc {vcm}
Vn inn 0 dc {vcm}
Xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss slicer
Cq q 0 15f
Cqb qb 0 15f

.option noinit
.control
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 0 - 1
let codes[3] = 31
let codes[4] = 0 - 31
let res = codes * 0
let vcm = 0.9
let vddv = 0
let j = 0
while j < length(codes)
  let c = codes[j]
  let m = abs(c)
  let sgn = c gt 0
  let b4 = floor(m / 16)
  let b3 = floor(m / 8) - 2 * floor(m / 16)
  let b2 = floor(m / 4) - 2 * floor(m / 8)
  let b1 = floor(m / 2) - 2 * floor(m / 4)
  let b0 = m - 2 * floor(m / 2)
  * trim levels from the corner's supply, read from the first transient
  if vddv = 0
    tran 5p 1n
    let vddv = v(vdd)[0]
    destroy all
  end
  let vts = sgn * vddv
  let v4 = b4 * vddv
  let v3 = b3 * vddv
  let v2 = b2 * vddv
  let v1 = b1 * vddv
  let v0 = b0 * vddv
  alter vts dc = $&vts
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  let lo = -0.128
  let hi = 0.128
  let k = 0
  while k < 14
    let mid = (lo + hi) / 2
    let vpv = vcm + mid / 2
    let vnv = vcm - mid / 2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    * ck rises at 0.52 ns and 2.52 ns; q is read 0.9 ns after the second edge
    tran 5p 3.42n
    let last = length(v(q)) - 1
    let dq = v(q)[last] - v(qb)[last]
    if dq > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let res[j] = (lo + hi) / 2
  let j = j + 1
end
let offset_0_mv = res[0] * 1e3
let offset_p1_mv = res[1] * 1e3
let offset_m1_mv = res[2] * 1e3
let offset_p31_mv = res[3] * 1e3
let offset_m31_mv = res[4] * 1e3
let trim_lsb_mv = (res[1] - res[2]) / 2 * 1e3
let trim_range_pos_mv = (res[3] - res[0]) * 1e3
let trim_range_neg_mv = (res[4] - res[0]) * 1e3
echo "offset_0_mv = $&offset_0_mv"
echo "offset_p1_mv = $&offset_p1_mv"
echo "offset_m1_mv = $&offset_m1_mv"
echo "offset_p31_mv = $&offset_p31_mv"
echo "offset_m31_mv = $&offset_m31_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
.endc
.end
