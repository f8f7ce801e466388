# Clocks

The DCO's clock buffers (`spice/clkbuf.sp`) drive four rail clocks, ck0, ck90, ck180 and ck270,
at 500 MHz. Each phase clocks one slicer; the data deserialiser takes ck0 and ck180, the edge
deserialiser ck90 and ck270, and the divider (`spice/clkdiv2.sp`) ck0 and ck180. This page gives
the load each phase carries in `spice/lane.sp`, how evenly the four phases are spaced, and
whether the edge slicers' decisions reach the deserialiser flops that retime them (design review
E8 and E10).

## Loads on the phases

Every phase carries the same load in the lane:

| load | ck0 | ck90 | ck180 | ck270 |
|---|---|---|---|---|
| wire from the clock buffer to the slicers and deserialisers | 30 fF | 30 fF | 30 fF | 30 fF |
| slicer clock | D0 | E90 | D180 | E270 |
| deser4 clock inverter | data, cka | edge, cka | data, ckb | edge, ckb |
| divider clock inverter | `xdiv` | `xdivd` (dummy) | `xdiv` | `xdivd` (dummy) |

The dummy divider `xdivd` is a second `clkdiv2` with its outputs open, so ck90 and ck270 see the
divider's clock inverters and the nodes behind them exactly as ck0 and ck180 do. Each slicer's qb
carries what its q carries: 10 fF of wire and a deserialiser flop input, here a `deser4_ff` whose
master is held open, as the real flop's is while the slicer decides. Both sides of the slicer's
SR latch then drive the same load, as the slicer's own benches assume.

### Before and after, at tt

You repeat these runs with

    make build/crossed_lane/cells.spice
    build/venv/bin/python bench/clock_loads.py --cells build/crossed_lane/cells.spice [--lane FILE]

`bench/clock_loads.py` runs the lane (`spice/lane.sp`, or FILE in its place) at tt_027C_1v80 in
two decks side by side. The first drives the four phases from ideal 500 MHz clocks with 125 ps
ramps, each through a 0 V source. A phase's load is the charge it takes from a quarter period
before each rising edge to a quarter period after, over its voltage step, as a capacitance. The
second runs the DCO in the lane at band 3, code 54 (500.26 MHz) and measures four periods of the
block runs' clock figures: each phase's rising crossing against ck0's plus its share of the
period, and its duty error. "Before" is `spice/lane.sp` of fa03774, "after" that of cd3dd3e; both runs
used the script as committed in cd3dd3e but for its `--lumped` option, added after them. The
slicer is its extraction (`signoff extract` of `layout/slicer.py`); the other blocks are
schematics.

| figure | before | after |
|---|---|---|
| load ck0 / ck90 / ck180 / ck270 (fF) | 48.87 / 46.95 / 48.87 / 46.95 | 48.87 / 48.87 / 48.87 / 48.87 |
| phase error ck90 / ck180 / ck270 against ck0 (ps) | −1.680 / +0.002 / −1.678 | −0.001 / +0.001 / +0.002 |
| phase spread ck0..ck270 (ps) | 1.682 | 0.003 |
| duty error ck0 / ck90 / ck180 / ck270 (ps) | −3.72 / −3.17 / −3.72 / −3.17 | −3.72 / −3.72 / −3.72 / −3.72 |
| o0 to ck0 (ps) | 449.70 | 449.71 |
| ck0 10-90 % edge (ps) | 118.35 | 118.35 |
| CPU, load run / phase run (s) | 34.9 / 141.6 | 41.1 / 151.5 |

Before, ck0 and ck180 carried the divider's 1.9 fF more than ck90 and ck270 and ran 1.68 ps late
against them. After, the four phases lie within 0.003 ps of their places. The lane bench's block
runs at ss_105C_1v71 on cd3dd3e (`signoff sim -j 2 signoff/cirlock.toml lane --corner
ss_105C_1v71`, slicer extracted) give phase errors of +0.018, +0.020 and +0.011 ps for ck90,
ck180 and ck270, and duty errors of −6.91 to −6.95 ps.

### The DCO's own benches

Bench `dco` (`bench/dcolaw.py`'s ring transients), bench `dco_time`, the ring noise run and the
block runs' band hand-off runs run the DCO without the lane. Each puts one capacitor on each rail
clock, `dcorun.CLOCK_LOAD_F` = 48.9 fF, the lane's load at tt from the table above; it was 60 fF,
the load of two slicers and 30 fF of wire that `spice/clkbuf.sp` was sized for. The DCO alone in
the same phase run (`bench/clock_loads.py --lumped C`, the lane's ports and DCO with one
capacitor a phase) against the lane:

| load on each phase | o0 to ck0 (ps) | ck0 10-90 % edge (ps) | duty error (ps) | CPU (s) |
|---|---|---|---|---|
| the lane's own (above, after) | 449.71 | 118.35 | −3.72 | 151.5 |
| 48.9 fF | 451.12 | 117.22 | −4.20 | 35.7 |
| 60 fF | 461.02 | 137.74 | −6.57 | 32.6 |

The capacitor leaves the clock path 1.4 ps longer than the lane's, where 60 fF left it 11.3 ps
longer. The ring's frequency does not move with the load (500.257 MHz in all three runs).

## Late edge decisions

An edge slicer samples at the data's crossings, so it often decides on an input near zero, and a
decision near zero is slow. `spice/deser4.sp` retimes each slicer's q one UI after the slicer's
own clock and two inverters later: the edge deserialiser's flop A1 takes E90's q on ckbr (ck90
inverted, then delayed 166 / 226 / 123 ps at tt / ss / ff), B1 takes E270's on ckar. A decision
whose q settles after that flop closes is replaced by the one before it. Until commit 150bbb5
A1 and B1 closed on ckbi and ckai themselves, one UI and one inverter after the slicer's clock;
the tables below say which retiming each run had.

A decision runs from one rising edge of its slicer's clock to the next. It settles when q last
comes within 10 % of the supply of the rail it ends at; a q that stays there has nothing to
settle. The decision is late when it settles after the retiming flop's clock crosses vdd/2
(`measure.late_decisions`, tested in `tests/test_measure.py`: a known answer, an edge 10 ps either
side of the flop's, the worst picked in either order, missing inputs). The slack is the time from
settling to that edge.

### In the lane

Bench `lane` saves both edge slicers' q, their clocks and the retiming flops' clocks, counts the
late decisions of E90 and E270 from the logic's release to the run's end and prints
`late_edge_decisions`, with the decisions counted, those that moved q and the least slack.

| corner | late | decisions | moved | least slack (ps) | run | CPU (s) |
|---|---|---|---|---|---|---|
| ss_105C_1v71 | 0 | 168 | 81 | 142.5 | `signoff sim -j 2 signoff/cirlock.toml lane --corner ss_105C_1v71` on cd3dd3e | 1406 |
| tt_027C_1v80 | 0 | 168 | 83 | 269.9 | `signoff sim -j 2 signoff/cirlock.toml lane --corner tt_027C_1v80` on cd3dd3e | 2169 |
| tt_027C_1v80 | 0 | 168 | 83 | 273.5 | `.ci/run` on a clean clone of a12daab, with bit 4's current trim | 2154 |
| ss_105C_1v71 | 1 | 168 | 85 | −8.0 | the same run | 1319 |
| ff_n40C_1v89 | 0 | 168 | 87 | 475.3 | the same run | 1749 |
| ss_105C_1v71 | 0 | 168 | 91 | 151.9 | `signoff sim -j 3 signoff/cirlock.toml lane --corner ss_105C_1v71` on 150bbb5 (retiming delayed; ring and buffer schematic) | 1326 |
| tt_027C_1v80 | 0 | 168 | 83 | 383.4 | `.ci/run` on a clean clone of d141368 (retiming delayed, wider xp/xn precharge, ring and buffer extracted) | 2170 |
| ss_105C_1v71 | 0 | 168 | 80 | 281.6 | the same run | 1315 |
| ff_n40C_1v89 | 0 | 168 | 83 | 519.2 | the same run | 1999 |

With bit 4's current trim the slicer decides 1 mV about 3 ps later at ss_105C_1v71, and one
edge decision there settled 8 ps after its retiming flop closed; the flop kept the earlier
decision and the lane still made no error. The retiming now closes 123 to 226 ps later (all runs
from 150bbb5 on).

The runs simulate the slicer's extraction and the other blocks' schematics; their other figures
met every row of the lane at their corner (0 errors, 0 word errors, eye 250.1 mV and 0.98 UI at
ss_105C_1v71, 214.4 mV and 0.97 UI at tt, no wrong sign run at tt). Their energy per bit,
1.685 pJ at ss_105C_1v71 and 1.865 pJ at tt, is 0.07 and 0.08 pJ above the clean-clone CI of
b3969c7 (1.615 and 1.783 pJ): the dummy divider toggles at 250 MHz and the qb loads are charged
with every decision. The tt run's block runs give the phase errors +0.006, +0.010 and +0.006 ps
for ck90, ck180 and ck270.

### In the deserialiser deck

`bench/blocks/deser_tb.sp` now takes its edge samples from two slicers in transistors, at trim
code zero, whose input is ±1 mV of a known PRBS7 sign, changing at each data instant: every edge
decision is a 1 mV one, the slow case of design review E8. Their q and qb are loaded as in the
lane. `bench/crossed.py` reads the deck's raw file and prints the count:

    build/venv/bin/python bench/crossed.py --bench deser --corner CORNER \
        [--slicer build/crossed_lane/extracted/slicer.spice]

| corner | slicer | late | moved | least slack (ps) | q at vdd/2 after ck (ps) | edge errors | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | extracted | 0 | 65 | 288.4 | 571 | 0 | 510 |
| ss_105C_1v71 | extracted | 0 | 87 | 93.4 | 733 | 22 | 500 |
| ss_n40C_1v71 | extracted | 0 | 87 | 52.4 | 765 | 22 | 509 |
| ss_n40C_1v71 | schematic | 0 | 65 | 240.1 | 608 | 0 | 451 |
| ss_027C_1v80 | extracted | 0 | 87 | 133.2 | 708 | 22 | 416 |

The deck is that of e877ffe; the runs were made on cd3dd3e with e877ffe's 10 ps step ceiling
in the tree, before bit 4's current trim and with A1 and B1 on ckbi and ckai. The q column, the latest crossing of vdd/2 over the run's 1 mV decisions, and the
wrong decisions below were read by hand from each run's `deser_edge.raw`. No decision is late at
any corner run. The least slack, 52.4 ps at ss_n40C_1v71, is that of q's last 10 %: q crosses
vdd/2 765 ps after its clock there, 286 ps before the flop closes. The retiming stays one UI
after the slicer's clock.

At the three slow corners the extracted slicers decide the same 22 of the run's +1 mV samples
as 0 (no −1 mV sample is wrong); the schematic slicer at ss_n40C_1v71 decides every sample
right. These are wrong decisions, not late ones: the extraction's offset at code zero
reaches about +1 mV at the slow corners in this deck. In the lane the logic's calibration trims
each slicer's offset (`doc/failures.md`).

The same deck again, with bit 4's current trim in the slicer (extracted from `layout/slicer.py`
of 6777b56), before the retiming delay (commit ea9fda2) and after it (commit 150bbb5), and then
with the wider xp/xn precharge as well (commit d141368):

| corner | retiming | late | moved | least slack (ps) | errors (data and edge) | CPU (s) |
|---|---|---|---|---|---|---|
| ss_105C_1v71 | one UI (ea9fda2) | 35 | 128 | −124.2 | 37 | 424 |
| ss_n40C_1v71 | one UI (ea9fda2) | 35 | 128 | −24.9 | 37 | 432 |
| tt_027C_1v80 | delayed (150bbb5) | 0 | 65 | 427.4 | 0 | 494 |
| ss_105C_1v71 | delayed (150bbb5) | 0 | 128 | 41.7 | 73 | 476 |
| ss_n40C_1v71 | delayed (150bbb5) | 0 | 128 | 123.4 | 73 | 496 |
| ff_n40C_1v89 | delayed (150bbb5) | 0 | 65 | 543.6 | 0 | 494 |
| ss_105C_1v71 | delayed, xp/xn precharge 0.84 µm (d141368) | 0 | 65 | 260.9 | 0 | 405 |
| ss_n40C_1v71 | delayed, xp/xn precharge 0.84 µm (d141368) | 0 | 65 | 171.0 | 0 | 425 |

Runs: `build/venv/bin/python bench/crossed.py --bench deser --corner C --slicer
build/crossed_lane/extracted/slicer.spice`. With the delay no decision is late at any corner
run; the least slack rose by 166 ps at ss_105C_1v71 and 148 ps at ss_n40C_1v71.

At the slow corners every edge decision moved q (128 of 128), although the PRBS7 signs change at
65 of them: the extracted slicer at trim code zero there decides against its previous decision.
A hand run of `bench/decision.sp` with a constant input, eight decisions, on the same extraction
gives 1 0 1 0 ... for +1 mV at ss_105C_1v71 and up to +2 mV at ss_n40C_1v71 (+0.5 mV only at
tt_027C_1v80, none at +0.5 mV at ff_n40C_1v89); the schematic slicer decides +0.5 to +4 mV right
at ss_105C_1v71. The deck's errors at the slow corners come from those decisions; before the delay 35 of them
also settled after the retiming flop closed. Row `slicer_decision` alternates its input's sign,
which such a memory helps, so no row saw it.

The cause was the xp/xn precharge, which was too weak. Commits 8102752 and 0d60a80 mend it: see
doc/slicer.md, Memory. With it (the last two rows of the table, the slicer extracted from
`layout/slicer.py` of d141368) the deck's edge decisions move q exactly where the signs change,
65 times, with no error and none late at either slow corner.

Not run: the deck at the fast crossed corners and the schematic deck since the current trim.
