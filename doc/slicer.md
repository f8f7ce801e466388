# Slicer

The lane has four slicers, at 0, 90, 180 and 270 degrees of the DCO's 500 MHz clock. Each is a
StrongARM latch with a low-Vt input pair, followed by two inverter buffers and a NOR SR latch
that holds q for the whole clock period. A sign and 5-bit capacitive trim cancels its input
offset. The schematic is `spice/slicer.sp`. The layout is `layout/slicer.py`, a klayout.db script,
and it is the layout's extraction that every bench of the lane simulates.

## Ports

| port | direction | what |
|---|---|---|
| `inp`, `inn` | in | differential input from the termination, 0.9 V common mode |
| `ck` | in | the slicer's clock phase; it decides on the rising edge and precharges while `ck` is low |
| `q`, `qb` | out | the decision, held until the next rising edge; `q` = 1 when v(inp) > v(inn) + offset |
| `ts` | in | trim sign: 1 adds capacitance on the `inp` side (`xp`) |
| `t4`..`t0` | in | trim magnitude, binary |
| `vdd`, `vss` | supply | 1.8 V and ground; the block ties its own wells |

## How it decides

While `ck` is low, the slicer precharges `om`, `op`, `xp` and `xn` to `vdd`. On `ck`'s rising
edge the low-Vt pair integrates the input on `xp` and `xn`, the cross-coupled pairs regenerate,
and `om` or `op` falls. One inverter on each of `om` and `op` drives `sp` and `sn`, which set the
NOR SR latch; the latch holds `q` for the whole DCO period (2 ns), until the next decision. The
input common mode is 0.9 V. `q` and `qb` each load 10 fF of wire and a deserialiser flop's input
(5 fF; `qb`'s is a dummy in `spice/lane.sp`).

The trim's code is signed, c = ±|c|, with `ts` = 1 for c > 0: a positive code adds capacitance on
`xp`, the `inp` side, so the input needed to flip the decision rises with c. Code zero (`t4`..`t0`
low, either `ts`) leaves both sides equal. The plan asks an LSB of at most 2 mV and a range of at
least ±50 mV (the Results below).

## Trim

Each trim bit switches nfet_01v8 varactors on the integrating nodes `xp` and `xn`. A varactor's
gate sits on the node, and its source and drain on a control node. The varactor adds its channel
capacitance when its control node is low.

- Bits 0 and 1 swap a narrow varactor for a wider one on the chosen side.
- Bit 2 switches one varactor on the chosen side.
- Bits 3 and 4 move a unit from one side to the other, so they add no common capacitance.
- Bit 4 also switches an nfet_01v8 (0.42/1.4 µm) from the other integrating node to the tail,
  whose extra discharge current moves the offset the same way as the varactors.

The varactors' offset is (ΔC/C)(I/gm) and follows the input pair's I/gm, which falls at slow,
cold corners; a current's offset rises there. With bit 4's weight shared between the two, the
range holds ±4.5 sigma of the raw offset at every corner run (doc/offset.md). Where the current
is strong (cold), bit 4 outweighs bits 0-3 by up to 7.6 mV; where it is weak (hot), bits 0-3
outweigh it, an overlap that the search covers.

The decode is a row of the kit's sky130_fd_sc_hd cells: `and2_1` for the bits and `inv_1`
drivers. Every control node is an `inv_1` output, so the varactors see the same ground at every
code. The logic's calibration searches the code (`rtl/offset_cal.sv`). Bench `offset` runs the
same search, one noise-free decision a step, over a mismatch run; `doc/offset.md` shows the
result.

## Layout

![slicer layout](slicer_layout.png)

The core is mirror-symmetric about its centre line, with the `xp` side on the left and the `xn`
side on the right. From bottom to top it stacks:

1. the vss bus;
2. the tail switch;
3. a vss line that shields `ck` from `inp` and `inn`;
4. the input lines;
5. the input pair, four 1 µm fingers a side interleaved A B A B, with tied-off dummies at the ends;
6. the `xp` and `xn` lines;
7. the NMOS row;
8. the cross-coupling, with the `ck` bar midway between its two levels;
9. the PMOS row;
10. the vdd rail;
11. the `q` and `qb` lines.

Beside the pair on each side is one column of trim varactors on a single poly gate (`xp` or
`xn`), mirrored, with a shorted dummy at each end. Below each column, beside the tail switch,
is bit 4's current nfet, its drain on li1 up to the `xp` (`xn`) line and its source on a metal-1
bar to the tail. Above the core run the control channel on
metal 3 and the decode row of kit cells with its tap cells. Every port is labelled on metal in
the top cell. `make layout` writes `build/layout/slicer.gds` and this picture.

The layout is 55.98 × 40.36 µm (2259.4 µm²). The wiring of the core is local, on li1 and metal 1.
Before the current trim, `xp` and `xn` carried about 3.0 fF of wire each, and `om` and `op` about
2.0 fF; the current nfet's drain adds about 4 µm of li1 to each of `xp` and `xn`.

## Sign-off

`signoff run signoff/slicer.toml` judges the slicer on its own. Its limits are locked in
`signoff/slicer.limits.toml`.

| check | what |
|---|---|
| drc | the kit's KLayout deck and Magic's full rules |
| lvs | Magic's extraction against `spice/slicer.sp` in netgen; the kit cells' subcircuits come from the kit |
| pex | capacitance only (`parasitics = "c"`): the netlist that every other bench simulates |
| spec | row `slicer_decision` (bench `decision`, `bench/decision.sp`) at the three corners |
| faults | `varactor_other_node`: varactor 0B drawn in the `xn` column; LVS must fail |

The lane's own configuration, `signoff/cirlock.toml`, gives the slicer its `layout` key. The
lane, the model's block runs and the offset bench therefore all simulate the extraction. The
wire loads between blocks (pad to slicers, clock phases, slicer to deserialiser) stay in
`spice/lane.sp` (design review D13).

## Results

The figures in this section are for the design before the precharge change described in
Memory (below). That section gives ck to q and the trim range after the change.

Schematic figures come from `signoff sim signoff/slicer.toml decision --schematic`, run on commit
82f3db8, and from `bench/lib/blockruns.py`'s trim table, both before bit 4's current trim. Extracted
figures are hand runs on this design (the tree of commit 6777b56): `signoff run
signoff/slicer.toml` for ck to q, and `bench/lib/blockruns.py --corner CORNER --trim-table NETLIST` on
the netlist of `signoff extract signoff/cirlock.toml slicer` for the trim; the residual and sigma
rows are `make offset` on commit 0a80768, before the change.

| figure | schematic | extracted | run |
|---|---|---|---|
| ck to q, ±1 mV, slower sign, tt / ss_105C_1v71 / ff_n40C_1v89 (row max 800 ps) | 466.8 / 601.6 / 361.2 ps | 585.7 / 748.1 / 455.4 ps | bench `decision` |
| trim LSB at codes ±1, tt | 1.96 mV | 2.13 mV | trim table |
| trim range at codes ±31, tt (plan ±50 mV) | ±57.7 mV | +54.13 / −54.09 mV | trim table |
| steps over the 63 codes, tt | 1.41-2.98 mV, monotonic | −4.70 to 2.31 mV: code 16 lies 4.7 mV below code 15, an overlap the search covers | trim table |
| offset at code 0, tt | −0.05 mV (`bench/lib/slicerrun.py --codes 0`) | 0.28 mV | trim table |
| noise of one decision (rms); aperture, ss_105C_1v71 | | 0.46 mV; 130 ps (0.48 mV; 123 ps before the current trim) | block runs of bench `model` by hand |
| worst residual after the trim search, 200 samples, tt (row max 12 mV over 30) | 1.91 mV (before the varactors were widened) | 1.78 mV (varactor trim of fa03774) | `make offset`, `doc/offset.md` |
| raw offset sigma, 200 samples, tt | 9.44 mV | 9.98 mV (varactor trim of fa03774) | `make offset` |

The trim table at every corner, with the raw offset's sigma at both slow corners and their
residuals, is in `doc/offset.md` (The slow corners). In short, extracted, the range at ±31 is:

| corner | trim range at ±31 | LSB | before the current trim (fa03774) |
|---|---|---|---|
| tt_027C_1v80 | +54.1 / −54.1 mV | 2.13 mV | ±46.7 mV |
| ss_105C_1v71 | +46.7 / −46.8 mV | 1.90 mV | ±42.7 mV |
| ff_n40C_1v89 | +63.6 / −63.3 mV | 2.41 mV | ±51.6 mV |
| ss_n40C_1v71 | +49.0 / −49.1 mV | 1.45 mV | ±32.2 mV |
| ss_027C_1v80, low passives | +51.1 / −51.0 mV | 1.79 mV | ±39.2 mV |
| ff_105C_1v71 | +54.5 / −54.4 mV | 2.68 mV | ±57.8 mV |
| ff_027C_1v80, high passives | +58.4 / −58.3 mV | 2.60 mV | ±55.4 mV |

The crossed-corner slicer deck (`bench/crossed.py --bench slicer --corner ss_n40C_1v71 --corner
tt_027C_1v80 --slicer NETLIST`, `doc/crossed_corners.md`; 99 CPU s) on this design's extraction
decides all six cases right at both corners, with ck to q 793 ps (rise) and 515 ps (fall) at
ss_n40C_1v71 and 593 / 388 ps at tt for 1 mV (794 / 511 and 589 / 383 ps before); it was not run
at the other crossed corners.

## Memory

The drawn slicer first had precharge pfets of 0.42 µm on `xp` and `xn` (XM9, XM10). Against the
trim varactors they could not bring `xp` and `xn` back to vdd in the 1 ns of ck low at the slow
corners, so the previous decision stayed on them. Just before ck rose, `xp − xn` carried the sign
of the last decision: ±45 mV at ss_n40C_1v71 and ±25 mV at ss_105C_1v71. At the same moment
`om` and `op` agreed to 0.4 mV. At trim code zero the slicer then decided against its previous
decision: a constant +1 mV gave 1 0 1 0.

An equalising pfet between `om` and `op` did not remove this. An equalising pfet between `xp`
and `xn`, or wider precharge pfets, did. You now have:

- XM9 and XM10 at 0.84 µm. They leave 0.9 mV on `xp − xn` at ss_n40C_1v71 and 0.7 mV at
  ss_105C_1v71.
- The `sp`/`sn` buffer pfets XM11 and XM13 at 1.68 µm. They win back most of the decision time
  that the full precharge costs.

The `xp − xn` figures come from a hand probe on the extraction, with a ±5 mV input that changes
sign every period.

### Running the memory deck

You run `bench/blocks/slicer_memory.sp` by hand. It applies a constant +V, then −V, for eight
decisions each, at 1 mV and at 0.5 mV, and counts the decisions that go against the input's sign.
By default it runs the schematic at tt. For another corner, or for an extraction, run:

    build/venv/bin/python bench/crossed.py --bench slicer_memory --corner CORNER --slicer NETLIST

For NETLIST, give the output of `signoff extract signoff/cirlock.toml slicer --to DIR`.

### Results

Every figure below is from the extracted slicer. ck to q comes from signoff's own run; every
other figure comes from a hand run.

- **Before** is the tree of commit ee46b49.
- **After** is the tree of commit 0d60a80.

The memory deck took 13 to 26 CPU s a corner. Each trim table took 57 to 92 CPU s.

Decisions against the input's sign, out of 16 at each amplitude:

| corner | ±1 mV, before | ±0.5 mV, before | ±1 mV, after | ±0.5 mV, after |
|---|---|---|---|---|
| tt_027C_1v80 | 0 | 4 | 0 | 0 |
| ss_105C_1v71 | 8 | 8 | 0 | 0 |
| ss_n40C_1v71 | 8 | 8 | 0 | 0 |
| ff_n40C_1v89 | 0 | 0 | 0 | 0 |

After the change, the schematic also decides 0 of 16 against the sign, at both amplitudes, at
ss_105C_1v71 and ss_n40C_1v71.

Decision time and trim:

| figure | before (ee46b49) | after (0d60a80) | run |
|---|---|---|---|
| ck to q at ±1 mV, tt / ss_105C_1v71 / ff_n40C_1v89 (row max 800 ps) | 585.7 / 748.1 / 455.4 ps | 587.9 / 780.7 / 445.0 ps | `signoff run signoff/slicer.toml` |
| trim range at ±31, tt_027C_1v80 | +54.13 / −54.09 mV | +53.05 / −52.96 mV | trim table |
| LSB, tt_027C_1v80 | 2.133 mV | 2.055 mV | trim table |
| trim range at ±31, ss_105C_1v71 | +46.74 / −46.77 mV | +45.77 / −45.74 mV | trim table |
| LSB, ss_105C_1v71 | 1.898 mV | 1.836 mV | trim table |
| trim range at ±31, ss_n40C_1v71 | +49.01 / −49.05 mV | +48.14 / −48.17 mV (codes ±31 as measured) | trim table |
| LSB, ss_n40C_1v71 | 1.445 mV | 1.336 mV | trim table |
| composition at code +31, ss_n40C_1v71 (limit: half an LSB) | +0.41 mV | −1.01 mV: the table stops there | trim table |

Here "trim table" means `build/venv/bin/python bench/lib/blockruns.py --corner CORNER
--trim-table NETLIST`.

- **Decision time.** ck to q at ss_105C_1v71 rose by 33 ps. The old figure was helped by the
  memory, because row `slicer_decision` alternates its input's sign.
- **Trim range.** The change costs 0.9 to 1.1 mV of range at each of the three corners, about
  2 %. The cost comes from the wider precharge drains on `xp` and `xn`.
- **Trim table at ss_n40C_1v71.** The table now stops at its composition check, because code +31
  measures 1.01 mV below its composition from the bits and pairs. The range row above gives the
  codes ±31 as measured, relative to code 0.

### Trim code +31

At trim code +31 you step a constant input upwards through the offset. In each case below the
differential input is given in absolute terms.

With XM9 and XM10 at 0.42 µm, the slicer decided 1 0 1 0 over a wide band of input:

- at ss_n40C_1v71, from 49.9 mV to at least 57.4 mV (the trim table puts the offset at 49.4 mV);
- at ss_105C_1v71, at 51.0 and 53.0 mV, but not at 49.0 or 55.0 mV (the trim table puts the
  offset at 47.0 mV).

At 0.84 µm the band is less than 0.5 mV wide:

- at ss_n40C_1v71, between 53.0 and 53.5 mV;
- at ss_105C_1v71, between 52.2 and 52.7 mV.

At 0.63 µm the band was about 1.5 mV wide at ss_n40C_1v71, and for that reason 0.63 µm was not
kept.

These runs also show something else. At 0.84 µm the trim table puts the offset at code +31 at
48.4 mV at ss_n40C_1v71 and 45.9 mV at ss_105C_1v71. Under a running clock, the slicer flips 4.6
to 5.1 mV and 6.2 to 6.7 mV higher than those figures. The trim table decides once, from rest,
so it does not see this shift. The shift was not measured at code −31, at any other code, or
at tt.

These figures come from hand copies of the memory deck, with the trim code set and the input
offset. The copies are not in the tree.

### Sizes that were tried and not kept

- An `xp`/`xn` equaliser of 0.42 µm alone gave 798 ps of ck to q at ss_105C_1v71.
- XM9 and XM10 at 0.84 µm, with the old buffers, gave 804 ps.

Both figures are hand runs on copies of the extraction.

After this change the deserialiser deck at ss_105C_1v71 and ss_n40C_1v71 moves its edge decisions
exactly where the signs change, with no error (`doc/clocks.md`), and the clean-clone CI of d141368
met every row of the lane at every corner with it (README).

## Open

These items stand in `signoff/pending`:

- **`slicer-trim-extracted`:** the trim range is ±46.8 mV at ss_105C_1v71 against the plan's
  ±50 mV (+45.8 / −45.7 mV since the precharge change of Memory) (met at tt, ff_n40C_1v89 and every crossed corner but ss_n40C_1v71). It holds ±4.5
  sigma of the raw offset there (42.1 mV). The LSB is 2.13 mV at tt and up to 2.68 mV at the fast
  corners, against the plan's 2 mV: bits 0-3 were widened to keep their weight beside bit 4's
  current.
- **`slicer-trim-ss-cold`:** the trim range is ±49.0 mV at ss_n40C_1v71 against the plan's ±50 mV
  (+48.1 / −48.2 mV at codes ±31 since the precharge change of Memory, where the trim table now
  stops at its composition check);
  it holds ±4.5 sigma of the raw offset there (41.4 mV at most), and code 16 lies 7.6 mV beyond
  code 15, a gap in which an offset can keep up to 7.6 mV after the search.
