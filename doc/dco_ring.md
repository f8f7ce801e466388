# DCO ring layout

The DCO's inverter ring (`spice/dco_ring.sp`) is drawn by `layout/dco_ring.py`, a klayout.db
script run with KLayout's Python (`make build/layout/dco_ring.gds`, or `make layout`). It writes
`build/layout/dco_ring.gds` and the picture `doc/dco_ring_layout.png`. `signoff/dco_ring.toml`
signs the ring off on its own: DRC (KLayout and Magic), LVS (Magic and netgen), capacitance
extraction, the row `ring_phase_error` at three corners and one layout fault.

![dco_ring layout](dco_ring_layout.png)

## The drawing

The ring is four equal slices side by side, one for each phase (o0, o90, o180, o270, left to
right). The slice of phase k holds everything that drives k: its main inverter (gate on phase
k+1), its keeper (gate on phase k+2) and its hold device (XR0, XR270, gate on `dco_rst`) or dummy
(XD90, XD180, gate on `vss`). Bottom to top:

| band | what |
|---|---|
| `vss` rail | 1 µm of metal 1 and metal 2, substrate tap under it |
| `dco_rst` line | metal 2, to the hold gates of o0 and o270 |
| hold row | XR0, XD90, XD180, XR270 (nfet_01v8, 4 / 0.15 µm) |
| NMOS row | main (4.8 / 0.5 µm) and keeper (3.6 / 0.5 µm) low-Vt nfets |
| gate contacts | poly to metal 1, one a gate line |
| phase bundle | o0, o90, o180, o270 on metal 2, 0.2 µm lines at a 0.6 µm pitch |
| PMOS row | main (9.6 / 0.5 µm) and keeper (7.2 / 0.5 µm) low-Vt pfets, nwell on `vring` |
| `vring` rail | 1 µm of metal 1 and metal 2, nwell tap under it |

Each device is one finger of the schematic's width, so each row is as tall as its widest device.
The ring runs at twice its first current with every device twice as wide (commit 9bfbc6c); its
rows grew in height, and the slices, the bundle and its transpositions kept their widths and
places, so that the phase lines, which cross the ring's width, kept their length.

Each slice's output line and its two gate lines (metal 1, 0.14 µm) cross the whole bundle and
take a via on their own phase. The bundle is transposed after every slice: its lowest line rises
to the top on metal 1 and the other three step down one place. In slice k the lines therefore lie
k, k+1, k+2, k+3 from the bottom, so every slice sees its own three phases in the same places. A
fourth transposition after the last slice brings the bundle back to its first order, so every
phase spends the same length in each place and beside each neighbour. The lines stop short of
the cell's edges, so that their first place, left and right together, is as long as each of the
others.

Why the bundle turns: coupling between two phase lines falls with their distance in the bundle,
and a straight bundle of four lines cannot put the four quadrature pairs (o0-o90, o90-o180,
o180-o270, o270-o0) at one distance. The first drawing, a straight bundle with `vss` lines
between the phases, gave o270-o0 1.05 fF against 1.71-1.78 fF for the other three pairs, and the
lowest line about 1 fF more to `vss` than the others (its extraction in the run of commit
2e0a77f below; `doc/failures.md`, DCO ring layout).

Size: 20.10 × 26.20 µm, 526.6 µm² (`dco_ring.area_um2`, signoff's LVS check in the run of commit
c0d2dd0 below). The ring at its first widths was 20.10 × 17.00 µm, 341.7 µm² (commit 326f486).

## Ports

All ports are labelled in the top cell. Places are from the cell's lower left corner, in µm.

| port | layer | where |
|---|---|---|
| `vss` | metal 1 (and metal 2) | rail along the bottom edge, y 0 to 1, the whole width |
| `dco_rst` | metal 2 | line at y = 1.65, the whole width |
| `o0` | metal 2 | line at y = 12.8 at both ends, x from 0.8 to 19.2 |
| `o90` | metal 2 | line at y = 13.4 at both ends |
| `o180` | metal 2 | line at y = 14.0 at both ends |
| `o270` | metal 2 | line at y = 14.6 at both ends |
| `vring` | metal 1 (and metal 2) | rail along the top edge, y 25.2 to 26.2, the whole width |

`vring` and `vss` carry the ring's current (200-287 µA at the three corners at 500 MHz on the
extracted ring, more at a higher band) and are 1 µm wide on two metals. The array's decap sits on `vring` outside this cell.

## The row: phase error

`bench/dco_ring_phase.sp` feeds `vring` from an ideal current source (its output resistance is
infinite, above the row's 100 kΩ) at the current that gives 500 MHz on the schematic at each
corner, and loads each phase with the gate of one clock buffer input device (XNA_*, XNB_* of
`spice/clkbuf.sp`: nfet_01v8_lvt 2 / 0.15 µm with their own ad, as, pd, ps; drains held at
`vdd`/2). The ring's own 5 fF a node of `spice/dco.sp` is not in the deck: the extraction
stands for it. `dco_rst` is high through the operating point and falls at 0.3 ns; after 5 ns of
settle, two periods of o0 are measured. For each period T from an o0 rising crossing of
`vring`/2, e90 = |t(o90) − t(o0) − T/4| and e180 = |t(o180) − t(o0) − T/2|; the figure is the
worst over both periods. The deck picks the corner's current by `vdd`. Its measurement has its
own tests (`tests/test_ring_phase.py`: known answers on ideal phases in both orders, the current
by corner, a missing phase that must fail).

### The current that gives 500 MHz (hand run, schematic)

You find it with the same deck on the schematic, sweeping the current:
`signoff sim signoff/dco_ring.toml ring --schematic --corner CORNER --at iring=A,B,C -j 2`
(commit c0d2dd0, ring and deck as in that commit; about 6.5 CPU s for three currents).

| corner | current | frequency | `vring` | bracketing runs |
|---|---|---|---|---|
| tt_027C_1v80 | 190.8 µA | 500.01 MHz | 0.916 V | 190 µA: 498.74, 191 µA: 500.33 MHz |
| ss_105C_1v71 | 233.2 µA | 500.08 MHz | 0.995 V | 233 µA: 499.83, 234 µA: 501.06 MHz |
| ff_n40C_1v89 | 160.3 µA | 500.10 MHz | 0.854 V | 160 µA: 499.49, 161 µA: 501.50 MHz |

That is 1.81-1.82 times the ring's first currents (105.4 / 129.0 / 88.1 µA, commit 326f486): the
clock buffer's input gates, which load each phase, did not double. On the schematic the deck's
phase error is 0.02-0.13 ps: the measurement's own floor.

### Result on the extracted layout

Run: `signoff run signoff/dco_ring.toml -j 2` on commit c0d2dd0, extracted layout
(capacitance only), SIGNOFF PASS; the same with `--release`, SIGNOFF PASS, the same figures.

| corner | current | frequency | e90 | e180 | `ring_phase_error` | limit |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 190.8 µA | 438.44 MHz | 0.097 ps | 0.001 ps | 0.097 ps | ≤ 5 ps |
| ss_105C_1v71 | 233.2 µA | 443.80 MHz | 0.075 ps | 0.026 ps | 0.075 ps | ≤ 5 ps |
| ff_n40C_1v89 | 160.3 µA | 433.06 MHz | 0.152 ps | 0.063 ps | 0.152 ps | ≤ 5 ps |

The figure sits near the measurement's floor, more than 30 times under the limit; the bench
lists it in `as_printed`, since it is printed in ps.

The ring at its first widths gave 0.110 / 0.072 / 0.133 ps at tt / ss / ff (commit 326f486, the
same command), and its first drawing (straight bundle, commit 2e0a77f) 2.24 / 2.49 / 1.49 ps.

**Frequency.** At the schematic's 500 MHz current the extracted ring runs at 433-444 MHz, 11-13 %
slower (the ring at its first widths: 403-417 MHz, 17-19 % slower). Magic finds 62.6 fF of
wiring in all (`dco_ring.wiring_fF`, of which 28.7 fF between the `vring` and `vss` rails; per net
from `signoff extract signoff/dco_ring.toml dco_ring` on commit c0d2dd0): 10.4 fF on each phase,
of which 3.2-3.3 fF to `vss`, 1.8 fF to `vring` and 5.3-5.4 fF to the other three phases
(1.90-1.94 fF to each quadrature neighbour, 1.47-1.53 fF to the opposite phase), where
`spice/dco.sp` planned 5 fF to ground. At the first widths it was 8.5 fF a phase (44.7 fF in
all, commit 326f486): the bundle and the lines that cross it are as before, so the 1.9 fF more
lies along the taller devices. Every bench of the lane simulates the extracted ring.

### The current that gives 500 MHz on the extracted ring (hand run)

The same sweep without `--schematic`:
`signoff sim signoff/dco_ring.toml ring --corner CORNER --at iring=A,B,C -j 2` (commit c0d2dd0,
extracted layout, capacitance only). The power is the current times `vring` (what the ring
itself takes) and the current times `vdd` (what the supply gives through the array's current
source).

| corner | current | frequency | `vring` | bracketing runs | I·`vring` | I·`vdd` |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 236.0 µA | 499.99 MHz | 0.964 V | 235 µA: 498.69, 237 µA: 501.28 MHz | 227.6 µW | 424.8 µW |
| ss_105C_1v71 | 286.7 µA | 499.98 MHz | 1.056 V | 286 µA: 499.29, 287 µA: 500.28 MHz | 302.6 µW | 490.3 µW |
| ff_n40C_1v89 | 199.6 µA | 500.05 MHz | 0.894 V | 199 µA: 499.08, 200 µA: 500.70 MHz | 178.4 µW | 377.2 µW |

That is 1.23-1.25 times the schematic's current. The ring at its first widths, drawn (the layout
of commit 4cd5379, the same deck and command at its own schematic currents), needed 145.2 /
176.3 / 122.5 µA at tt / ss / ff for 500 MHz (interpolated between runs 2 µA apart at tt and ss,
1 µA at ff), at a `vring` of 1.028 / 1.136 / 0.943 V: 1.37-1.39 times its schematic's current.
The ring at twice the widths thus takes 1.63 times the first drawn ring's current at 500 MHz, and
1.51-1.55 times its I·`vring`, not twice: its wiring grew by a fifth while its devices doubled.
These figures are on this bench's loads (one buffer input device a phase); the DCO's law is
centred on the whole DCO (`doc/dco.md`, Centring).

**CPU.** One bench run is about 3 CPU s (2.6-3.3 s, `signoff sim signoff/dco_ring.toml ring
--corner CORNER`, extracted, commit c0d2dd0); the whole `signoff run ... -j 2` took 13.1 CPU s
(8.5 s of wall time), and the `--release` run 11.4 CPU s.

## The layout fault

`tests/faults/ring_dummy_missing.patch` leaves the dummy XD90 undrawn (its first lines say it is a
deliberate test bug). The configuration's [[fault]] applies it to a copy, rebuilds the GDS
(`make -B build/layout/dco_ring.gds`) and expects `lvs:dco_ring` to fail.

| fault | caught by | what signoff printed |
|---|---|---|
| `ring_dummy_missing` | `lvs:dco_ring` | nfet_01v8: 3 in the layout, 4 in the schematic; port o90 lacks 1 nfet_01v8 source/drain |

LVS is what names the missing device. The row would now catch it as well: with XD90 taken out of
both the layout and the schematic, the extracted ring's row reads 6.63 / 5.76 / 7.11 ps at
tt / ss / ff (e90; hand run of `signoff sim signoff/dco_ring.toml ring --corner CORNER` on a copy
of commit c0d2dd0 with the patch applied and XD90 deleted from `spice/dco_ring.sp`), and the
schematic without XD90 6.10 / 5.36 / 6.43 ps (hand deck: the kit header of
`bench/hand/header.sh`, the ring without XD90 and the bench). The same hand deck on the ring at
its first widths (its ring and bench of commit 4cd5379) reads 5.63 / 5.06 / 5.92 ps, more than the 2.3-2.5 ps
written here before for it.
