# DCO

The DCO makes the lane's four 500 MHz clock phases. It has three blocks, each in its own file,
all on the quiet supply `vddo`:

- `dco_array` (`spice/dco_array.sp`) turns the codes into a current, and feeds the ring's supply
  `vring` with it;
- `dco_ring` (`spice/dco_ring.sp`) is a two-stage pseudo-differential ring whose frequency follows
  that current;
- `clkbuf` (`spice/clkbuf.sp`) restores the ring's phases to rail clocks `ck0`..`ck270`.

`spice/dco.sp` joins them with the wire between the array and the ring, 50 fF on `vring`; the
ring's and the buffer's own wiring comes with their extractions (they are drawn: `doc/dco_ring.md`,
`doc/clkbuf.md`), and the array is still a schematic. It is a parent, never a cell: your deck
includes the three leaf files (or signoff's `$SIGNOFF_NETLIST`) and then `spice/dco.sp`.
`make dco` runs benches `dco` (the composed law) and `dco_time` (full transients against it) by
hand; the README has their figures at the three corners.

## Ports of `dco`

| port | direction | what |
|---|---|---|
| `vddo` | supply | the quiet 1.8 V supply of the DCO and its clock buffers (design review R2) |
| `b2`..`b0` | in | band, 3 bits |
| `r7`..`r0`, `c7`..`c0` | in | fine code: row and column thermometers of the 8 × 8 array |
| `p7`..`p0` | in | proportional cells; high = cell on = frequency up |
| `dco_rst` | in | high holds the ring stopped; its release starts the ring on its first edge |
| `ck0`, `ck90`, `ck180`, `ck270` | out | rail clocks on `vddo` |
| `vss` | supply | ground |

Every code is a CMOS level on `vddo`, high = 1.

## dco_array: the ring's supply current

| port | direction | what |
|---|---|---|
| `vddo`, `vss` | supply | |
| `vring` | out | the ring's supply, fed as a current |
| `b2`..`b0`, `r7`..`r0`, `c7`..`c0`, `p7`..`p0` | in | the codes, as for `dco` |

**The reference and the bands.** A reference branch carries I_ref = (vddo − Vgs(MN1)) / R_ref,
43 µA at fine code 32. R_ref is mostly res_generic_po, so that poly, not a PMOS, sets the current
(design review R1); it holds the fine ladder and the proportional cells. A double mirror
(MN1 → MN2 → MP1) copies I_ref into the band legs, which feed `vring`:
I_ring = M(band) · I_ref + I_fix. The band is a current ratio, so a fine or proportional step is
the same percentage of the mirrored current in every band. A band made of series resistance would
change the fine step by the band span, about 1.7× from band 0 to 7. The 3-bit band is decoded to a
thermometer of 7 legs; M(b), leg width over MP1's width, runs from 1.60 to 4.43, each increment
sized from the measured f(b, 32) for an 8 % frequency step. Each leg has its own series switch at
the same current density as the always-on dummy in the MP1 diode, so that widths alone set the
ratio. Each leg's gate turns on through an RC of about 1.6 ns, with the mirror's own 1.8 ns, and
off through a small pull-up, so that a band hand-off kicks the phase little.

**RFIX.** The ring's f goes as I^0.64 at band 0 and as I^0.55 at band 7 (`vring` from 0.90 to
1.14 V), which alone would leave band 7's fine step 14 % below band 0's. RFIX, a 69 kΩ poly from
`vddo` to `vring`, adds a current that follows neither code: about 15 % of band 0's ring current
and 5 % of band 7's. It dilutes the low bands' steps more than the high ones' and evens them out.

**The fine ladder** follows the reference paper ("A 2.8Gb/s All-Digital CDR with a 10b Monotonic
DCO", ISSCC, session 12.1, Fig. 12.1.2). Row node `row<i>` is fed from `vddo` through the cells of
row i and from `row<i-1>` through a series poly resistor RS; row 0 is fed through RB. Row 0 fills
first. With RB at the ladder's fixed point, filling a row moves the ladder by one row, so each
cell takes about RS/8 off R_ref: poly sets the step, steady over process, voltage and
temperature, and the cells only set the fixed point. The row-to-row elements are
res_generic_po rather than the paper's PMOS for that reason, and each cell is a small switch in
series with poly, so that the ladder is a ratio of like resistors. RS falls by 2.3 % a row and
the cell conductance rises by about 9 % a turn-on position, against the compression within a
row, which makes the law exponential: equal percentage steps.

Cell (i, j) is on when r[i] OR (r[i−1] AND c′[j]), with c′ = c in even rows and NOT c in odd
rows, and r[−1] = 1: an AOI21 whose low output turns the cell's switch on. Code n = 8 · row + col;
one cell switches a step, across row boundaries too.

**The proportional cells** are eight switched PMOS paths that bypass a 478 Ω poly (RPQ) in series
with the ladder. A local bypass of a series element makes a step that does not depend on the fine
code.

**Centring** (design review D1). The law was first centred on the schematic ring with 5 fF on
each ring node: MP1 and RFIX 6 % larger than the first cut (10.6 µm, 418.9 µm), so that 500 MHz
lay 3.1 % inside band 0 at ff_n40C_1v89 and 3.0 % inside band 7 at ss_105C_1v71. The drawn ring
(`doc/dco_ring.md`) carries 8.5 fF of wiring on each phase, 4.7 fF of it to the other phases, and
runs 17 to 19 % slower than the schematic ring without the 5 fF at the same current. MP1 and its
switch are now 8.69 µm and RFIX 343.4 µm, 1/1.22 of before, so every ring current is 1.22 times
what it was:

| corner | schematic ring with 5 fF a node, MP1 10.6 µm | drawn ring, MP1 7.57 µm | drawn ring, MP1 8.69 µm |
|---|---|---|---|
| tt_027C_1v80 | band 3, 1.53 % | band 2, 2.29 % | band 3, 2.25 % |
| ss_105C_1v71 | band 7, 3.01 % | band 6, 2.75 % | band 7, 3.37 % |
| ff_n40C_1v89 | band 0, 3.06 % | none: f_min 530.0 MHz, −5.99 % | band 0, 2.33 % |

Runs: bench `dco` (`signoff sim -j 3 signoff/cirlock.toml dco`), ring and buffer extracted, on
the tree of ee46b49 with `bench/lib/dcolaw.py`'s ring deck corrected (`doc/failures.md`) and the mirror of
each column; the first column is the clean-clone CI of a12daab. Over the three corners the drawn
ring leaves 500 MHz less room than the schematic one did: f_max at ss_105C_1v71 over f_min at
ff_n40C_1v89 is 1.058 with MP1 8.69 µm, so the margins cannot both exceed about 2.9 %. Two
earlier scales (MP1 7.91 and 7.57 µm) were set against a law whose ring deck still carried the
ring nodes' 5 fF on top of the extraction (`doc/failures.md`).

At typical, bench `dco` gave a median fine step of 0.157 % in band 0, 0.161 % in band 3 and
0.160 % in band 7, a largest step of 1.03 times the median, and all eight proportional cells
together 0.64 of a fine step (schematic, commit 6041960); the band steps measured 7.90 to 8.00 %
(commit c6528eb).

## dco_ring: the ring

| port | direction | what |
|---|---|---|
| `vring` | supply | from `dco_array`, a current |
| `dco_rst` | in | a 0/`vddo` level; high holds the ring |
| `o0`, `o90`, `o180`, `o270` | out | the four phases, swinging 0 to `vring` |
| `vss` | supply | ground |

Stage 1 drives o0 → o270 and o180 → o90; stage 2 drives o90 → o0 and o270 → o180. The crossing
gives the differential loop its odd inversion. Cross-coupled keepers on o0/o180 and o90/o270
make the two rails of each stage complementary, and give the negative conductance that a
two-stage ring needs to oscillate. The keepers are 0.75 times the main inverters. Measured on a
fixed `vring`, keepers of a third let the ring decay to its mid-rail equilibrium at every `vring`
from 0.7 to 1.3 V, keepers of twice latch it, and 0.5 and 0.83 times ran from 0.7-0.8 V up to
1.8 V; 0.75 sits inside that window (commit c6528eb, schematic).

The devices are low-Vt: `vring` is 0.99 V at 500 MHz (0.90 V at band 0, 1.17 V at band 7), where
a pfet_01v8 with L ≥ 0.35 µm gives about 1 µA/µm (|Vt| near 1 V). L = 0.5 µm keeps the stage slow
(500 ps) at a useful current (115-130 µA), and its output conductance low.

`dco_rst` high pulls o0 and o270 to `vss`. The held state is o0 = 0, o270 = 0, o180 = 1,
o90 = 0, with every main inverter but X3 (o0) and X1/K3 (o270) agreeing with it. There is no
latched state to escape, and the release starts the ring on its first edge (design review R8).
The reset devices are nfet_01v8 with the full 1.8 V on the gate. o90 and o180 carry matching
dummies, so that all four nodes see the same load (quadrature).

The ring is drawn (`layout/dco_ring.py`) and signed off alone by `signoff/dco_ring.toml`: its
drawing, ports, phase error and layout fault are in `doc/dco_ring.md`. At the schematic's 500 MHz
current the extracted ring runs 17-19 % slower (`signoff run signoff/dco_ring.toml` on commit
326f486, extracted layout); the lane's configuration does not simulate the extraction yet.

## clkbuf: the clock buffers

| port | direction | what |
|---|---|---|
| `o0`, `o90`, `o180`, `o270` | in | the ring's phases, 0 to `vring` (about 1.0 V) |
| `ck0`, `ck90`, `ck180`, `ck270` | out | rail clocks on `vddo` |
| `vddo`, `vss` | supply | |

The plan asks quadrature and duty errors of at most 10 ps each, and at most 1.0 mW at typical;
each output drives what `spice/lane.sp` puts on a phase: 30 fF of wire, one slicer, one deser4
clock inverter and one divider clock inverter (a dummy divider's on ck90 and ck270), 48.9 fF by
the charge of a rising edge at tt (`doc/clocks.md`).

There is one differential level shifter a ring pair (o0/o180 and o90/o270): low-Vt NMOS inputs at
the ring's swing against cross-coupled PMOS loads on `vddo`. Its fast edges are the falling ones
(a falls when o0 rises, b when o180 rises); the rising ones come later, after the fight. ck0 is
built from a and ck180 from b, through three inverters each, so ck0 is in phase with o0. The
first inverter is NMOS-skewed (low threshold), so that it switches early on the slow rise of a
or b: that sets the duty cycle (1.8/0.55 µm gives −4 ps at typical; 1.5/0.6 gives +6 ps, commit
0db47fe, schematic). A weak cross-coupled pair between the two paths' second nodes pulls each
late edge onto the early one of the other path. The two pairs' devices are the same, so the
quadrature is the ring's.

The ring and the buffers are drawn: `doc/dco_ring.md` and `doc/clkbuf.md` give the drawings,
their ports and their rows at the three corners (phase error at most 0.13 ps and 5.03 ps,
extracted), and every bench of the lane simulates both extractions. The DCO's design failures are in `doc/failures.md` (DCO), and its crossed corners in
`doc/crossed_corners.md` (DCO).
