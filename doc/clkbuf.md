# DCO clock buffer layout

The clock buffer (`spice/clkbuf.sp`, described in `doc/dco.md`) turns the ring's four phases,
0 to `vring`, into rail clocks `ck0`..`ck270` on `vddo`. This page covers its drawing
(`layout/clkbuf.py`), its sign-off on its own (`signoff/clkbuf.toml`) and its results.

## Drawing

![clkbuf layout](clkbuf_layout.png)

The cell is 24.00 × 15.66 µm (375.8 µm²). You rebuild it and this picture with `make layout`
(or `make build/layout/clkbuf.gds`), which runs `layout/clkbuf.py` in KLayout's Python and
writes `build/layout/clkbuf.gds`.

It holds two identical pairs: o0/o180 → ck0/ck180 on the left and o90/o270 → ck90/ck270 on the
right, the right pair the mirror image of the left about the cell's centre line. Inside a pair,
side B (o180 → ck180) is the mirror image of side A (o0 → ck0) about the pair's axis. Each side
runs outwards from the axis in five columns: level shifter (XNA, XPA), first inverter, keeper,
second inverter, output inverter. Every device is one finger with the schematic's W, L, area
and perimeter. From bottom to top:

| band | what |
|---|---|
| vss rail | metal 1, 1.2 µm, over a substrate tap along the whole cell |
| NMOS row | tops aligned; input gate contacts under the level shifters |
| channel | five metal-1 tracks, bottom up: ya, a, xa and xb, b, yb (the pair's nets on each side of the middle track), reached on li1 |
| PMOS row | bottoms aligned, in one nwell; a poly plate on xa and xb above each second inverter's PMOS |
| vddo rail | metal 1, 1.2 µm, over the nwell tap |

Every gate is contacted at the middle track's height on li1, so each net on one side of the
middle track has its twin at the same distance on the other, and the two sides of a pair see
the same wiring. The outputs ck0 and ck90 lie at the cell's ends, ck180 and ck270 beside its
centre, each from its own output inverter through the same strap and lead.

### Ports

Coordinates are the label's, in µm from the cell's centre line (x) and the bottom of its NMOS
row (y); the cell spans x −12.00 to 12.00 and y −1.90 to 13.76.

| port | direction | layer | edge | x | y |
|---|---|---|---|---|---|
| `o0` | in | metal 2, 0.28 µm | bottom | −6.935 | −1.70 |
| `o180` | in | metal 2, 0.28 µm | bottom | −4.965 | −1.70 |
| `o270` | in | metal 2, 0.28 µm | bottom | 4.965 | −1.70 |
| `o90` | in | metal 2, 0.28 µm | bottom | 6.935 | −1.70 |
| `ck0` | out | metal 2, 0.4 µm | top | −11.255 | 13.56 |
| `ck180` | out | metal 2, 0.4 µm | top | −0.645 | 13.56 |
| `ck270` | out | metal 2, 0.4 µm | top | 0.645 | 13.56 |
| `ck90` | out | metal 2, 0.4 µm | top | 11.255 | 13.56 |
| `vss` | supply | metal 1 rail, y −1.40 to −0.20 | whole width | | |
| `vddo` | supply | metal 1 rail, y 12.06 to 13.26 | whole width | | |

### Supplies and output wires

The currents come from bench `clkbuf` (`bench/clkbuf_phase.sp`) on the extraction at
ff_n40C_1v89, the highest supply and fastest edges, on commit 20e3b12. The limits are the kit's
tech LEF figures at Tj = 90 °C (2.8 mA/µm average, 6.1 mA/µm rms on metal 1 and 2,
0.29 mA a via1).

| wire | width | current | limit at that width |
|---|---|---|---|
| vddo and vss rails | 1.2 µm metal 1 | 0.42 mA average, 0.59 mA rms, 1.48 mA peak (whole cell) | 3.4 mA average, 7.3 mA rms |
| each output strap | 0.3 µm metal 1 over li1 | 0.29 mA rms, 1.0 mA peak | 1.8 mA rms |
| each output lead | 0.4 µm metal 2, two via1 | 0.29 mA rms; 0.05 mA average one way | 2.4 mA rms; 0.58 mA through the vias |

### The duty trim

The level shifter's nodes a and b rise slowly (after the fight with the cross-coupled PMOS), and
every femtofarad of wiring on them lengthens each clock's high time: 5.7 / 7.6 / 4.1 ps/fF at
tt / ss / ff. A femtofarad on xa and xb shortens it by as much at each corner (5.9 / 7.9 /
4.1 ps/fF). These are hand runs of bench `clkbuf`'s deck on the schematic with 1 fF added to
each such net, on the tree of 01c438d. The first inverter therefore sits next to the
level shifter (a and b carry 2.23 fF of wire each), and a poly plate, 0.93 × 2.3 µm over the
nwell above the second inverter's PMOS, brings xa and xb to 2.53 fF each. The plate's height
sets the balance between ss and ff (see Results and `doc/failures.md`).

## Sign-off

`signoff run signoff/clkbuf.toml` judges the buffer on its own. Its limits are locked in
`signoff/clkbuf.limits.toml`.

| check | what |
|---|---|
| drc | the kit's KLayout deck and Magic's full rules |
| lvs | Magic's extraction against `spice/clkbuf.sp` in netgen: 40 devices, 10 ports |
| pex | capacitance only (`parasitics = "c"`): 66.65 fF of wiring |
| spec | row `clkbuf_phase_error` (bench `clkbuf`, `bench/clkbuf_phase.sp`) at the three corners |
| faults | `clkbuf_pair_cross_wired`: the leads of o0 and o90 exchanged, so the pair that makes ck0 and ck180 takes o90; LVS fails (the level shifters' cross-coupled PMOS are wired differently) |

### The bench

Each input is a trapezoid from 0 to 1.0 V through 5 kΩ, the ring stage's drive at half swing
(V/I of its low-Vt devices at vring/2: 4.1 kΩ NMOS, 6.0 kΩ PMOS, tt). The ramps, 660 ps rising and
545 ps falling, give the buffer's inputs the ring's own 10-90 % edges: 550 ps rising and 432 ps
falling. Both come from `SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/ring_edges.sp`
(after `bash bench/hand/setup.sh`; 6.8 CPU s), which runs `spice/dco_ring.sp` at a fixed vring
of 0.99 V (495 MHz) into this buffer's schematic with 48.87 fF a phase at tt; bench `clkbuf`
prints the edges it gives, 546 / 430 ps at tt. Each output carries one capacitor
of 48.87 fF, the lane's load on a phase at tt (`doc/clocks.md`, `bench/clock_loads.py`), in place
of the gate devices of its slicer, deserialiser and divider inputs. The deck runs four periods
and measures the fourth; `tests/test_clkbuf_phase.py` checks its measurement on a stand-in
buffer with known shifts.

## Results

Extracted figures are `signoff run signoff/clkbuf.toml` on commit 20e3b12 (extracted layout);
schematic figures are `signoff sim signoff/clkbuf.toml clkbuf --corner CORNER --schematic` on
the same commit. The row's limit is 10 ps.

| corner | phase error, extracted | worst duty, extracted | worst quadrature, extracted | o0 to ck0, extracted | phase error, schematic | o0 to ck0, schematic |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.48 ps | −0.48 ps (ck270) | +0.09 ps (ck180) | 581.5 ps | 1.91 ps | 492.8 ps |
| ss_105C_1v71 | 5.03 ps | −5.03 ps (ck180, ck270) | +0.11 ps (ck180) | 690.9 ps | 4.74 ps | 578.8 ps |
| ff_n40C_1v89 | 4.88 ps | +4.88 ps (ck90) | +0.07 ps (ck180) | 480.6 ps | 2.07 ps | 409.9 ps |

The four duties agree within 0.06 ps at every corner, and the three quadrature errors lie within
0.11 ps: the error left is the duty that the schematic's sizes give across the corners, moved by
the wiring. The extracted path o0 to ck0 is 81 to 112 ps longer than the schematic's.

CPU: the bench's deck takes 2.6 / 3.7 / 4.0 CPU s at tt / ss / ff; the whole
`signoff run signoff/clkbuf.toml` 26.3 CPU s (11.9 s of wall time), and with `--release`
24.8 CPU s, both SIGNOFF PASS.

Not run here: mismatch (the row is nominal), wire resistance (`parasitics = "c"`) and antennas.
The buffer has its `layout` key in `signoff/cirlock.toml`, so every bench of the lane simulates
this extraction; the clock run's phase and duty errors at the clocks are in the README.
