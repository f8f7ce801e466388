# Divider and deserialisers

The divider `clkdiv2` (`spice/clkdiv2.sp`) halves the DCO's 500 MHz clock into `clk250`. Two
deserialisers `deser4` (`spice/deser4.sp`) turn the half-rate slicers' decisions into four bits
each on `clk250`: one instance for the data slicers, one for the edge slicers. The logic's
250 MHz register stage takes them on `clk250`'s rising edge. Their hand deck is
`bench/blocks/deser_tb.sp`; the crossed corners are in `doc/crossed_corners.md` (Divider and
deserialiser).

Every device of both blocks carries junction areas: ad = as = W × 0.29 µm and
pd = ps = 2 (W + 0.29 µm), one contacted diffusion 0.29 µm long a side (a common sky130
estimate; shared strips are smaller).

## clkdiv2

| port | direction | what |
|---|---|---|
| `ck0`, `ck180` | in | complementary 500 MHz phases from `clkbuf` (0/1.8 V) |
| `clk250` | out | toggles on each rising edge of `ck0` (plus the divider's delay) |
| `clk250_b` | out | its complement |
| `vdd`, `vss` | supply | |

Each output drives two deserialisers (their 4 output flops, 6 fF a deserialiser); `clk250` also
drives 25 fF of wire to the logic (`spice/lane.sp`).

The divider is one static master-slave toggle flop. Its clocks are local: `cki` = NOT `ck180`
(it rises with `ck0`) and `ckib` = NOT `ck0`, one small inverter a phase, so each DCO phase sees
about 2 fF here; `spice/lane.sp` gives ck90 and ck270 the same from a dummy divider with its
outputs open. The master latch is a transmission gate, open while `cki` is low, with a
clocked-inverter keeper while it is high; the slave latch is the reverse, so the state moves on
`ck0`'s rising edge. The master's input is the slave's inverting node `s`: every `ck0` rising
edge inverts the state.

The divider has no reset and needs none. Its state has no forbidden value: whatever level the
slave holds at power-up, the flop toggles from it on the first `ck0` edges. Either phase of
`clk250` against the 500 MHz clock serves the lane, because `deser4` frames on its own clocks and
`q0` is the earliest sample whichever phase `clk250` takes. The slave's keeper is unbalanced on
purpose (its pull-down stronger than its pull-up, and the slave inverter the reverse), so that an
unclocked start or a simulator's operating point leaves the slave decided rather than balanced at
mid-rail.

`clk250_b` leads `clk250` by one internal inverter: 25 ps at tt (32 ps at ss, 15 ps at ff),
harmless to the deserialisers' output flops, whose data is still for a nanosecond around the
edge. `ck0` rising to `clk250` takes 0.24 ns at tt (0.33 ns at ss, 0.19 ns at ff). These figures
are the schematic's, from `bench/blocks/deser_tb.sp` as recorded in `spice/clkdiv2.sp` on commit
b1efd9b, before the junction areas, which took `ck0` to `clk250` from 244 to 273 ps at tt
(`doc/failures.md`).

## deser4

| port | direction | what |
|---|---|---|
| `a`, `b` | in | `q` of the two slicers of one type: data D0 and D180, or edge E90 and E270 |
| `cka`, `ckb` | in | their clocks: `ck0` and `ck180` (data), `ck90` and `ck270` (edge) |
| `clk250`, `clk250_b` | in | from `clkdiv2` |
| `q0`..`q3` | out | four consecutive samples, `q0` the earliest, launched on `clk250`'s falling edge |
| `vdd`, `vss` | supply | |

`ckb` is `cka` plus 180 degrees of the 500 MHz clock, 1 UI = 1 ns later. A slicer's `q` changes
250-410 ps after its clock's rising edge at ±10 mV (tt), up to about 0.9 ns at ±1 mV at the slow
corners (extracted), and holds until its next decision, 2 ns later.

**Retiming.** Each input is taken 1 UI after its own clock's edge and two inverters later: the
retiming clocks `ckbr` and `ckar` follow `ckbi` and `ckai` by 166 ps at tt, 226 ps at ss_105C_1v71
and 123 ps at ff_n40C_1v89 (rise and fall within 15 ps of each other; the first inverter is
n 0.42/0.5, p 1.68/0.5). The delay grows with the slicer's own decision time at the slow corners,
where an edge slicer deciding near zero settles late (design review E8, `doc/clocks.md`):

| flop | takes | on |
|---|---|---|
| A1 | `a` | `ckbr` rising: `ckb` rising, 1 UI after `a`'s own clock, plus the delay |
| B1 | `b` | `ckar` rising: `cka` rising, 1 UI after `b`'s own clock, plus the delay |
| A2, B2, B3 | A1, B1, B2 | `ckbi` rising (`ckb`): the four bits of a frame sit in one clock domain |

A2 takes A1 on the same `ckb` edge that A1's own, later clock follows, so A1 changes after A2 has
closed: the delay adds hold margin there. The output register's setup on the edge instance's A1
is the one path that the delay shortens: 0.53 ns before `clk250`'s falling edge at every corner
run (`bench/blocks/deser_tb.sp`, below).

After each `ckb` rising edge at time T, with `a` sampled at T−1, T−3, … and `b` at T−2, T−4, …
(in ns): B3 = b(T−4), A2 = a(T−3), B2 = b(T−2), A1 = a(T−1). The output flops take B3, A2, B2 and
A1 into `q0`..`q3` on `clk250`'s falling edge: four consecutive sampling instants, `q0` the
earliest. `clk250` falls about 0.25 ns after a `ck0` rising edge (the divider's delay at tt).

**Timing** (`bench/blocks/deser_tb.sp` through `bench/crossed.py --bench deser --slicer
build/crossed_lane/extracted/slicer.spice` on commit 150bbb5: divider and deserialisers in
schematic, the two edge slicers extracted, ideal clocks): the flops that the output register
takes (A1, A2, B2, B3) last change this long before `clk250`'s falling edge (setup) and next
change this long after it (hold); `q` changes this long after `clk250`'s rising edge and is
stable from this long before it.

| corner | setup, data / edge (ns) | hold, data / edge (ns) | `q` changes after / stable before the rising edge (ns) | ck0 to clk250 (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1.028 / 0.527 | 0.787 / 1.287 | 2.283 / 1.655 | 273.2 | 494 |
| ss_105C_1v71 | 1.029 / 0.529 | 0.706 / 1.215 | 2.338 / 1.578 | 369.5 | 476 |
| ss_n40C_1v71 | 1.058 / 0.557 | 0.696 / 1.204 | 2.034 / 1.879 | 363.6 | 496 |
| ff_n40C_1v89 | 1.028 / 0.530 | 0.839 / 1.339 | 2.179 / 1.779 | 210.2 | 494 |

Before the retiming delay (commit b1efd9b, schematic, tt) the edge instance's setup was 0.66 ns.
The logic captures `q` on the rising edge with at least 1.58 ns either side.

**The two instances' frames.** Both launch on the same `clk250` falling edge. Let Tc be the
`ck0` rising edge that makes `clk250` fall: the data instance's `ckb` (`ck180`) rises at Tc−1 and
the edge instance's (`ck270`) at Tc−0.5. Then data `q[k]` is the data sample at Tc−5+k and edge
`q[k]` the edge sample at Tc−4.5+k, so edge `q[k]` is the edge sample half a UI after data
`q[k]`, for k = 0..3, and edge `q3` lies between data `q3` and the next frame's data `q0`. This
holds for either phase of `clkdiv2`.

**Clocks and loads.** The local clocks `ckbi` = NOT `cka` (it rises with `ckb`) and
`ckai` = NOT `ckb` (it rises with `cka`) are one inverter each, so each DCO phase sees one
inverter input (3.8 fF at tt), and this block's supply charges the framing flops' clock load and
the retiming clocks' inverters; `ckbr` and `ckar` each clock A1 and B1. `clk250` and `clk250_b` each see the four output flops: 6.0 fF a
deserialiser at tt.

**Flops.** Static transmission-gate master-slave, with clocked-inverter keepers, on the rising
edge of `ck` (`ckn` its complement); `q` comes through an output inverter from the slave's input
node. The output flops (`deser4_ffo`) have a larger output inverter, for 25 fF of wire and the
logic's input.
