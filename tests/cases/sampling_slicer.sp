* Synthetic sampler for the aperture tests
* A noise-free sampler with the slicer's ports: q = 1 when the input weighted by a triangular
* sampling function w is above zero. w is zero before stck, rises to its peak at stck + sa,
* falls to zero at stck + sb, and has unit area, so its mean is stck + (sa + sb) / 3 and, for
* sa < sb / 2, its median is stck + sb - sqrt(sb (sb - sa) / 2). The header that includes it sets
* stck (the deck's second clock crossing), sa and sb (seconds); only that decision is weighted.
.subckt slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss
Bw vss x I = v(w) * (v(inp) - v(inn))
Cx x vss 1
Rx x vss 1e12
Bwt w vss V = (time < stck ? 0 : (time < stck + sa ? 2 * (time - stck) / (sa * sb) : (time < stck + sb ? 2 * (stck + sb - time) / (sb * (sb - sa)) : 0)))
Rw w vss 1meg
Bq qi vss V = v(x) > 0 ? v(vdd) : 0
Bqb qbi vss V = v(vdd) - v(qi)
* about 150 ps clock to q with the deck's 15 fF on q and qb
Rq qi q 10k
Rqb qbi qb 10k
.ends slicer
