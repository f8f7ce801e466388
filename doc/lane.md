# Lane

`spice/lane.sp` is the whole receiver slice in transistors, from the pads to the deserialisers'
outputs: the termination, the DCO, four slicers, the divider and two deserialisers. It is a
parent, never a cell: your deck includes the leaf cells (signoff's `$SIGNOFF_NETLIST`, or
`spice/NAME.sp` by hand), then `spice/dco.sp`, then `spice/lane.sp`. Bench `lane`
(`bench/lane.py`) runs it with the logic in the loop; the README has its figures.

## Ports

| port | direction | what |
|---|---|---|
| `padp`, `padn` | in | receive pads; the channel's 200 fF pads sit in the bench (`bench/lib/link.sp`) |
| `cal`, `cal_b` | in | the termination's offset-calibration short, from the logic; low and high in traffic |
| `b2`..`b0`, `r7`..`r0`, `c7`..`c0`, `p7`..`p0`, `dco_rst` | in | the DCO's codes from the logic, CMOS levels on `vddo` (`doc/dco.md`) |
| `trimK_5`..`trimK_0` | in | slicer K's trim {`ts`, `t4`..`t0`} from the logic, K = 0..3 for D0, E90, D180 and E270 (the logic's `trim0`..`trim3`) |
| `d0`..`d3`, `e0`..`e3` | out | data and edge bits to the logic, launched on `clk250`'s falling edge; `d0` is the earliest of its 4 ns group, and `e[k]` comes half a UI after `d[k]` (`doc/deser.md`) |
| `clk250`, `clk250_b` | out | the DCO's clock divided by two: the deserialisers' and the logic's register stage's clock |
| `vdd`, `vddo`, `vss` | supply | main supply, the quiet supply of the DCO and its clock buffers (design review R2), ground |

## Wire loads

Until a block is drawn, capacitors in `spice/lane.sp` stand in for the wires between blocks:

| wire | load |
|---|---|
| pad to slicer inputs | 40 fF a side |
| each clock phase | 30 fF |
| slicer to deserialiser | 10 fF on each q, and on each qb |
| deserialiser and divider to the logic | 25 fF |

The ring's and `vring`'s loads are in `spice/dco.sp`, and the row nodes' in `spice/dco_array.sp`.

Two dummies make the loads even (design review E10, `doc/clocks.md`): a second divider, `xdivd`,
with its outputs open, gives ck90 and ck270 the divider clock inputs that ck0 and ck180 carry, so
every phase carries 48.9 fF at tt; and each slicer's `qb` drives a deserialiser flop input
(`deser4_ff` with its master held open) and 10 fF, as its `q` does.
The blocks: `doc/term.md`, `doc/slicer.md`, `doc/dco.md` and `doc/deser.md`.

## Against the model

Bench `lane` starts the lane from the state that the logic reached on the model and runs the
model on from the same handover with the lane's transmitted bits. You compare the two by their D0
sampling phases, bit by bit, and by their whole-word votes, word by word.

The transmitter goes on the lane's ring edge K, the first after the channel's 3 ns fill. A short
edge run finds that edge: the lane's own deck, from the handed-over state, until just after K
(about 33 CPU s). Restarted from the start run's node voltages, the lane's first three ring
periods are 2.6, 2.3 and 0.7 ps shorter than the start run's, because the logic's outputs come up
from zero through the bridges. So K falls 4.9 ps before K periods at tt (`lane_edge_shift_ps`).
Without the edge run, the transmitter sat 4.9 ps late against the ring, and the lane sampled
that much earlier than the model from the first bit.

The bench prints the vote pairs (lane/model) of every whole word, and these figures:

| figure | what |
|---|---|
| `d0_offset_ps` | the mean of the lane's D0 phases less the model's, over the checked bits (< 0: the lane samples earlier) |
| `phase_error_ps` | their rms difference (row `model_phase`) |
| `votes_same_sign`, `votes_compared` | whole words whose lane and model votes have the same sign, of those compared |
| `edge_instant_lane_ps` | where E90 and E270 sample the lane's own input after their clock's crossing of vdd/2, as the point sample that misses the fewest of their decisions; beside it `edge_instant_model_ps`, the block runs' `edge_aperture_s` |
| `lane_edge_shift_ps` | ring edge K's time in the edge run less K periods |

Results (bench `lane`, `signoff sim signoff/cirlock.toml lane --corner CORNER`, drawn blocks
extracted, the model on the corner's block runs):

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| D0 offset, lane less model (`d0_offset_ps`) | −1.07 ps | −3.80 ps | −1.58 ps |
| D0 phase, rms difference (`phase_error_ps`, limit 25 ps) | 3.52 ps | 4.77 ps | 2.81 ps |
| whole-word votes of the same sign | 6 of 9 | 8 of 9 | 7 of 9 |
| ring edge K against K periods | −4.89 ps | +0.18 ps | −6.84 ps |
| edge slicers' own instant in the lane (`edge_instant_lane_ps`); the model's | 91.25 ps; 92.25 ps | 128.85 ps; 130.75 ps | 62.80 ps; 63.25 ps |
| errors; word errors | 0 of 128; 0 of 128 | 0 of 128; 0 of 128 | 0 of 128; 0 of 128 |
| commit | 22f728e | 8427a5f | 604203a |
| before (the clean-clone CI of 0bf5684, design review F7): D0 offset; votes of the same sign | −6.4 ps; 4 of 9 | −7.4 ps; 6 of 9 | −2.0 ps; 8 of 9 |

At tt the same bench on 7a6b270, before the edge run and the edge instant, gave 8.37 ps rms and
4 of 9 votes of the same sign, with the lane's votes all negative (−10 to −4).

### The quiet DCO

On the quiet DCO (quiet array, the ring at twice its widths, C_PROP 5), the lane ran ahead of
the model until the model's DCO table was anchored in transient (`doc/model.md`, Parameter file;
`doc/failures.md`, Lane). Bench `lane` at tt_027C_1v80, slicer, ring and clock buffer extracted,
the array on its schematic:

| figure | a8b7d7d (the law's DC table) | c5dbed3 (the table anchored in transient) |
|---|---|---|
| D0 offset, lane less model (`d0_offset_ps`) | −14.72 ps | −1.48 ps |
| D0 phase, rms difference (`phase_error_ps`, limit 25 ps) | 15.83 ps | 2.94 ps |
| whole-word votes of the same sign | 6 of 9 | 8 of 9 |
| the anchor at band 3 code 43: transient less law (`dco_anchor_less_law_ppm`) | - | +118.1 ppm |
| proportional step a cell (`dco_prop_rel_ppm`), transient with 5 cells; the law's DC step with 8 | 104.96 ppm (DC) | 108.93 ppm; 104.96 ppm |
| ring edge K against K periods (`lane_edge_shift_ps`) | −0.07 ps | +4.14 ps |
| errors; word errors | 0 of 128; 0 of 128 | 0 of 128; 0 of 128 |
| block runs' CPU; the whole bench's | 131 s; - | 329 s (the anchor 180 s); 1483 s |

Every lane row stayed met in the c5dbed3 run (eye 214.8 mV and 0.96 UI, margin error 0.23 %,
no late edge decision). In that run the model hands over at another state (band 3, fine 43,
five proportional cells) than in a8b7d7d's, so the two runs' bits differ. The D0 phases of
c5dbed3's run stay within 5.3 ps of each other at every fourth clk250 edge (lane 184.5 to
217.4 ps, model 189.7 to 217.7 ps). One whole-word vote differs in sign (−6 against +2, at
62.9 ns).

The same bench at ss_105C_1v71 (`--corner ss_105C_1v71`, a8b7d7d's figures from its log):

| figure | a8b7d7d (the law's DC table) | c5dbed3 (the table anchored in transient) |
|---|---|---|
| D0 offset, lane less model (`d0_offset_ps`) | −1.36 ps | +3.34 ps |
| D0 phase, rms difference (`phase_error_ps`) | 2.26 ps | 3.81 ps |
| whole-word votes of the same sign | 8 of 9 | 9 of 9 |
| the anchor at band 7 code 38: transient less law | - | +100.7 ppm |
| proportional step a cell, transient with 5 cells; the law's DC step with 8 | 90.00 ppm (DC) | 92.59 ppm; 90.00 ppm |
| errors; word errors | 0 of 128; 0 of 128 | 0 of 128; 0 of 128 |
| the whole bench's CPU | - | 1032 s |

At ss the anchored model now runs ahead of the lane. The D0 phases part from 0.2 to 7.1 ps
over 144 ns (about 50 ppm, lane later) while both run the same codes and cast the same votes.
At tt the lane ran about 50 ppm ahead of the anchored model.

At ff_n40C_1v89 on c5dbed3 (no run of the quiet DCO's table before it): the anchor at band 0
code 19 reads +103.2 ppm and 107.27 ppm a cell (103.57 at DC), and the bench gave −4.64 ps
offset, 5.19 ps rms and 8 of 9 votes of the same sign, 0 errors, 1964 CPU s (the lane and the
edge run in gmin stepping, 1125 CPU s for the lane). Every lane row stayed met at all three
corners.

What is left at tt is the data's load on the clock. The lane's ring periods at fixed codes scatter by
0.39 ps rms about the static transient frequencies at the same codes, and are 0.10 ps short on
average (about 50 ppm). Without data, the same DCO with the lane's code sequence scatters by
0.02 ps and is 0.004 ps short. These figures come from a8b7d7d's lane raw file and a run by hand
on its tt header and cells. The anchor runs without data, so the model keeps this 50 ppm. At ss
the lane instead ran about 50 ppm slower than the anchored model; no run here separates the data's
share there.

The tt run's edge instant was read from its raw file with the same measure before the bench
printed it (8427a5f on).

What is left at tt: the lane's ck0 comes 1.2 to 1.5 ps sooner after o0 than in the block runs'
clock run (516.2 ps in the start run against 517.7 ps), which the model takes into
`clock_path_s`. The clock run's shortcut is not the cause: by hand, the same run with the real
array instead of its DC current (band 3, fine 49, three proportional cells, hand header) gives
517.63 ps; the lane runs with data at its slicers, the clock run without. And the lane's edge slicers sample at 91.2 to 91.3 ps after their clock's
crossing, 1.0 ps before the block runs' edge instant (92.25 ps). The lane's data crossings lie
where the model's pulse sum puts them (0.03 ps apart on average over 72 crossings), and its
clock phases within 0.3 ps of the block runs'.

At ss the lane starts 0.6 ps after the model (`phase_lane_ps` 230.98 against 230.35), and the
two then part at about 0.12 ps a period while both run the same codes and cast the same votes
(words 8 to 32: from −2.5 to −8.5 ps). The lane's DCO runs about 60 ppm faster than the model's
law over the same sequence of fine and proportional codes, where the start run at fixed codes
(band 7, fine 40, no proportional cell) gives it 65 ppm slower (2001.10 ps against the model's
2000.97 ps). The model's DCO takes no kick from a change of fine or proportional code, only from a
band hand-off; this drift is left to the DCO's model.

At ff the edge run and the lane both fell into dynamic gmin stepping at their operating point
(`edge_run_gmin_stepping` 2, `lane_gmin_stepping` 2; the lane took 951 CPU s against 569 to 616
at ss and tt); the edge run's ring edges lie within 0.03 ps of the lane's.
