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
| hold row | XR0, XD90, XD180, XR270 (nfet_01v8, 2 / 0.15 µm) |
| NMOS row | main (2.4 / 0.5 µm) and keeper (1.8 / 0.5 µm) low-Vt nfets |
| gate contacts | poly to metal 1, one a gate line |
| phase bundle | o0, o90, o180, o270 on metal 2, 0.2 µm lines at a 0.6 µm pitch |
| PMOS row | main (4.8 / 0.5 µm) and keeper (3.6 / 0.5 µm) low-Vt pfets, nwell on `vring` |
| `vring` rail | 1 µm of metal 1 and metal 2, nwell tap under it |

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

Size: 20.10 × 17.00 µm, 341.7 µm² (`dco_ring.area_um2`, signoff's LVS check in the run of commit
326f486 below).

## Ports

All ports are labelled in the top cell. Places are from the cell's lower left corner, in µm.

| port | layer | where |
|---|---|---|
| `vss` | metal 1 (and metal 2) | rail along the bottom edge, y 0 to 1, the whole width |
| `dco_rst` | metal 2 | line at y = 1.65, the whole width |
| `o0` | metal 2 | line at y = 8.4 at both ends, x from 0.8 to 19.2 |
| `o90` | metal 2 | line at y = 9.0 at both ends |
| `o180` | metal 2 | line at y = 9.6 at both ends |
| `o270` | metal 2 | line at y = 10.2 at both ends |
| `vring` | metal 1 (and metal 2) | rail along the top edge, y 16 to 17, the whole width |

`vring` and `vss` carry the ring's current (88-129 µA at the three corners at 500 MHz, more at a
higher band) and are 1 µm wide on two metals. The array's decap sits on `vring` outside this cell.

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
`signoff sim signoff/dco_ring.toml ring --schematic --corner CORNER --at iring=A,B,C`
(commit 326f486, deck as in that commit; about 12 CPU s for three currents).

| corner | current | frequency | `vring` | bracketing runs |
|---|---|---|---|---|
| tt_027C_1v80 | 105.4 µA | 500.05 MHz | 0.947 V | 105 µA: 498.90, 106 µA: 501.76 MHz |
| ss_105C_1v71 | 129.0 µA | 500.10 MHz | 1.036 V | 128 µA: 497.89, 130 µA: 502.31 MHz |
| ff_n40C_1v89 | 88.1 µA | 500.07 MHz | 0.877 V | 87 µA: 496.09, 89 µA: 503.31 MHz |

On the schematic the deck's phase error is 0.04-0.09 ps: the measurement's own floor.

### Result on the extracted layout

Run: `signoff run signoff/dco_ring.toml -j 2` on commit 326f486, extracted layout
(capacitance only), SIGNOFF PASS; the same with `--release`, SIGNOFF PASS.

| corner | current | frequency | e90 | e180 | `ring_phase_error` | limit |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 105.4 µA | 410.42 MHz | 0.110 ps | 0.011 ps | 0.110 ps | ≤ 5 ps |
| ss_105C_1v71 | 129.0 µA | 417.43 MHz | 0.072 ps | 0.017 ps | 0.072 ps | ≤ 5 ps |
| ff_n40C_1v89 | 88.1 µA | 403.49 MHz | 0.096 ps | 0.133 ps | 0.133 ps | ≤ 5 ps |

The figure sits near the measurement's floor, more than 30 times under the limit; the bench
lists it in `as_printed`, since it is printed in ps.

The first drawing (straight bundle, commit 2e0a77f, the same command) gave 2.24 / 2.49 /
1.49 ps at tt / ss / ff.

**Frequency.** At the schematic's 500 MHz current the extracted ring runs at 403-417 MHz, 17-19 %
slower. Magic finds 44.7 fF of wiring in all (`dco_ring.wiring_fF`; per net from
`signoff extract signoff/dco_ring.toml dco_ring` on commit 326f486): 8.5 fF on each phase, of
which 2.5 fF to `vss`, 1.2 fF to `vring` and 4.7 fF to the other three phases (1.73-1.75 fF to
each quadrature neighbour, 1.21-1.26 fF to the opposite phase), where `spice/dco.sp` planned
5 fF to ground. Every bench of the lane simulates the extracted ring, and the DCO's law was
re-centred on it with 1.22 times the ring current (`doc/dco.md`, Centring).

**CPU.** One bench run is about 5.5 CPU s (`signoff sim signoff/dco_ring.toml ring --corner
CORNER`, extracted); the whole `signoff run ... -j 2` took 25 CPU s (15.7 s of wall time), and
the `--release` run 22 CPU s.

## The layout fault

`tests/faults/ring_dummy_missing.patch` leaves the dummy XD90 undrawn (its first lines say it is a
deliberate test bug). The configuration's [[fault]] applies it to a copy, rebuilds the GDS
(`make -B build/layout/dco_ring.gds`) and expects `lvs:dco_ring` to fail.

| fault | caught by | what signoff printed |
|---|---|---|
| `ring_dummy_missing` | `lvs:dco_ring` | nfet_01v8: 3 in the layout, 4 in the schematic; port o90 lacks 1 nfet_01v8 source/drain |

LVS, not the row, is what catches it: on the schematic a missing dummy moves the ring's phase
error by only 2.3-2.5 ps, under the 5 ps limit (design review E15).
