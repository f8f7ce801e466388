* Synthetic slicer for the offset bench's tests
* A noise-free comparator with the slicer's ports: q = 1 when v(inp) - v(inn) exceeds
* soff + sstep * code, code the signed trim {ts, t4..t0} (ts high: +mag). The header that
* includes it sets soff and sstep (volts).
.subckt slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss
Bmag mag vss V = 16 * (v(t4) > 0.9) + 8 * (v(t3) > 0.9) + 4 * (v(t2) > 0.9) + 2 * (v(t1) > 0.9) + (v(t0) > 0.9)
Bcode code vss V = (v(ts) > 0.9 ? 1 : -1) * v(mag)
Bq q vss V = (v(inp) - v(inn) > soff + sstep * v(code)) ? v(vdd) : 0
Bqb qb vss V = v(vdd) - v(q)
Rmag mag vss 1meg
Rcode code vss 1meg
.ends slicer
