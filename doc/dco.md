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

The port list is the one the array has always had; only its inside changed (design review F3 and
F4: the quiet array and hitless band hand-offs).

**The reference and the bands.** One PMOS diode at `vddo` carries the reference current I_ref
from its drain, the gate node `pg`, through the poly ladder to `vss`. One leg on `pg`, ML
(77.4 µm, L = 1 µm, low Vt), feeds `vring`:

I_ring = (W_L / W_D(b)) · I_ref + I_RFIX

The band b is the diode's width W_D(b): eight segments MD0..MD7 side by side, 77.93 µm in band 0
down to 24.66 µm in band 7; segment k is off when b ≥ k. A band step changes the mirror ratio, so
it is the same percentage at every fine code, and it moves `pg` as a fine step does: both come
from one register edge into the same node and reach the ring through the same leg. The diode
carries 129 µA at typical (band 3, the lock code), 91 µA at ss_105C_1v71 (band 7) and 170 µA at
ff_n40C_1v89 (band 0).

**Noise.** The diode and the leg are the only devices in the chain. Each sits on its own
degeneration poly RD, 30 kΩ·µm over its width (388 Ω under the leg), 0.09 V at typical in band 3
and 0.15 V at ss_105C_1v71 in band 7. A device's drain noise and flicker reach `vring` divided by
(1 + gm·RD), and RD's own noise is 4kT/(V_RD · I) relative to the current: the noise falls
with the current and with the voltage on RD, which the leg's headroom bounds. At ss_105C_1v71
in band 7 the leg keeps its V_dsat:

| ss_105C_1v71, band 7, `vring` held | switch | RD | leg V_sd | leg V_dsat |
|---|---|---|---|---|
| lock code 38, 1.056 V | 14 mV | 138 mV | 501 mV | 353 mV |
| code 63, 1.08 V | 15 mV | 147 mV | 467 mV | 365 mV |

(DC operating points by hand of commit 3335e51's array, schematic; V_dsat as the kit's model
gives it.)

**RBD.** The diode's 1/gm + RD grows as its width falls, so the reference's resistance would rise
from band 0 to band 7 and the fine step, a fixed poly change over that resistance, would fall.
RBD, 1.57 kΩ of poly between RM and the rows, is shorted a segment at a time as the band rises
(NMOS switches SBD0..SBD6 on the band decoder's `edn`), so that the reference's resistance, and
the fine step with it, is the same in every band.

**RFIX**, 36 kΩ of poly (221.7 µm) from `vddo` to `vring`, adds a current that follows neither
code: a larger share of band 0's ring current than of band 7's. The ring's f goes as I^0.64 at
band 0 and I^0.55 at band 7; RFIX dilutes the low bands' steps and evens them out.

**The fine ladder** follows the reference paper ("A 2.8Gb/s All-Digital CDR with a 10b Monotonic
DCO", ISSCC, session 12.1, Fig. 12.1.2), hung from the diode: `pg` → RM → RBD → RPQ → `row7` →
RS → ... → `row0` → RB → `vss`. Row node `row<i>` is tied to `vss` through the cells of row i and
to the row above through a series poly RS; row 0 fills first. With RB at the ladder's fixed point,
filling a row moves the ladder by one row, so each cell takes about RS/8 off the reference's
resistance: poly sets the step, and the cells only set the fixed point. Each cell is an NMOS
switch at `vss` in series with poly (14.1 to 23.7 kΩ by turn-on position), so that the ladder is a
ratio of like resistors and the switch's charge stays off the row node. RS falls by 2.3 % a row
and the cell conductance rises by about 9 % a turn-on position, against the compression within a
row, which makes the law exponential: equal percentage steps.

Cell (i, j) is on when r[i] OR (r[i−1] AND c′[j]), with c′ = c in even rows and NOT c in odd
rows, and r[−1] = 1: an AOI21 and an inverter drive the cell's switch. Code n = 8 · row + col;
one cell switches a step, across row boundaries too.

**The proportional cells** are eight NMOS-switched poly paths of 10.2 kΩ that bypass a 150 Ω poly
(RPQ) in series with the ladder. A local bypass of a series element makes a step that does not
depend on the fine code. Half-size dummies driven by the inverse code cancel each switch's
channel charge on both of its nodes.

**Band hand-offs.** The logic changes the band and the fine code from one register edge. The
segment's switch turns on through a poly RG (about 0.5 ns, as long as the ladder takes to settle
after some 50 cells switch) and off at once through a small pull-up GP; a segment turning off
lets its source down slowly by itself. The kick is what is left of the charge that the segment's
source and the ladder move through `pg`.

**The proportional step** moves I_ref through the ladder, `pg` and the leg: no filter lies on its
way, only the mirror's own pole. On the array alone (`vring` held at the lock voltage, all eight
cells from one register edge through the drivers of bench `dco_time`, DC operating point then a
transient by hand, commit 3335e51, schematic), the output current made half its step 1.0 ns after
the edge and 87 % at 2.0 ns at typical; at ss_105C_1v71, after a 0.5 ns glitch of the switches'
charge, 62 % at 2.0 ns and 83 % at 3.0 ns.

**Centring** (design review D1). The leg's width sets every ring current; RFIX scales with it.
With the ring at twice its widths (`doc/dco_ring.md`) the leg is 77.4 µm, and the band steps 1-3
are about 0.4 % larger than steps 4-7, so that 500 MHz lies near the middle of band 3 at typical
while bands 7 and 0 still hold it at ss_105C_1v71 and ff_n40C_1v89.

### Figures at three corners

Every figure below is of commit 3335e51: the array schematic, the ring at twice its widths and the
clock buffer extracted (the ring's drawing of c0d2dd0, merged at 4dbc98b). The runs:

- law: `signoff sim signoff/cirlock.toml dco --corner CORNER`;
- transients: `signoff sim signoff/cirlock.toml dco_time --corner CORNER`;
- noise: the ring-noise block run by hand, `build/venv/bin/python bench/lib/ringnoise.py
  --corner CORNER --slots 2`, with `SIGNOFF_NETLIST` set to signoff's extraction of the ring and
  buffer and `spice/dco_array.sp` (it composes the law, then injects the array's white density;
  the array's flicker above 1 MHz is `array_flicker_ps_word`, from the fitted density);
- power and headroom: DC operating points of the array alone at the lock code by hand, `vring`
  held at the drawn ring's 500 MHz voltage (0.964 / 1.056 / 0.894 V).

| figure | limit | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| band, code of 500 MHz | | 3, 43.4 | 7, 38.1 | 0, 19.1 |
| `band_margin_pct` | ≥ 0.5 (about 2 kept) | 3.09 | 3.62 | 2.79 |
| `nonmonotonic_steps` | 0 | 0 | 0 | 0 |
| `max_fine_step_pct` | ≤ 0.2 | 0.158 | 0.151 | 0.166 |
| `fine_step_ratio` | ≤ 2 | 1.032 | 1.033 | 1.039 |
| `prop_to_fine` | 0.1 to 1 | 0.547 | 0.506 | 0.530 |
| least overlap of bands (fine steps) | | 8.8 | 8.1 | 9.2 |
| range (MHz) | | 368.1-693.9 | 280.2-518.1 | 486.0-936.9 |
| `law_error_steps` | ≤ 0.25 | 0.058 | 0.136 | 0.055 |
| `start_failures` | 0 | 0 | 0 | 0 |
| `handoff_kick_up_ps` | ±20 | −2.0 | −16.2 | +8.3 |
| `handoff_kick_down_ps` | ±20 | −7.2 | +4.1 | −6.3 |
| `supply_ppm_per_mv` | | 551.8 | 567.1 | 543.2 |
| c, `dco_rw_c_s` (10⁻¹⁶ s; standard error) | | 3.93 (20 %) | 3.06 (24 %) | 4.46 (20 %) |
| `ring_jitter_ps_word` | | 2.51 | 2.21 | 2.67 |
| `array_flicker_ps_word` | | 0.170 | 0.141 | 0.184 |
| word walk, √(c · 16 ns + flicker²) (ps) | ≤ 3 | 2.51 | 2.22 | 2.68 |
| `ring_flicker_ps_word` | | 0.090 | 0.098 | 0.107 |
| L(1 MHz) from c (dBc/Hz) | | −100.1 | −101.2 | −99.5 |
| the array's share of c (%) | | 27.7 | 27.7 | 23.3 |
| array output density: white W (A²/Hz) | | 3.24·10⁻²³ | 4.72·10⁻²³ | 2.13·10⁻²³ |
| flicker F at 1 MHz (A²/Hz) | | 4.49·10⁻²⁴ | 5.14·10⁻²⁴ | 3.70·10⁻²⁴ |
| flicker slope α | | 0.87 | 0.84 | 0.88 |
| ring from `vring` (mW) | | 0.435 | 0.501 | 0.388 |
| the array's own current: diode and logic (mW) | | 0.232 | 0.156 | 0.321 |
| ring and array from `vddo` (mW) | | 0.668 | 0.657 | 0.710 |
| ring, array and clock buffers (mW) | | 1.393 | 1.308 | 1.521 |
| CPU s: `dco` / `dco_time` / ring noise with its law | | 97 / 320 / 95 | 119 / 245 / 90 | 107 / 331 / 98 |

The word walk's limit is design review F4's budget; the kick's and the law's are the plan's
(Cirlock architecture, Quiet DCO and hitless band hand-offs). Before this array (clean-clone CI
of 0bf5684, the first drawn ring) the word walk was 6.83 / 8.03 / 5.94 ps, the array's flicker
3.62 / 3.58 / 3.70 ps a word, the kick +83.70 ps up at ss and −23.36 ps down at ff, and the array
and ring took 0.441 / 0.431 / 0.459 mW from `vddo` (DC operating points by hand of the old array
at its lock codes); the new array and the ring at twice its widths take 0.23 / 0.23 / 0.25 mW
more, 0.23-0.25 pJ a bit at 1 Gb/s. The array's own output noise relative to its current fell
about 27 times (white) and 460 times (flicker at 1 MHz) at typical; the ring's own devices now
carry about three quarters of c. The planted faults on this netlist: row 3 not inverted gives
`nonmonotonic_steps` 56 (bench `dco` by hand at tt_027C_1v80, ring and buffer extracted, on the
patched copy); the proportional switches driven by pn give `prop_to_fine` −0.546 there (the
model's lock row was not run).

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
