# Design failures met, with cause and fix

One entry a failure, as met while building the lane and its blocks.
Each names the block or bench, what was seen, why, and what changed.

## Channel and transmitter (bench/lib/link.sp, bench/channel.sp)

- **ac measure of a differential pair found no vector.** Cause: `meas ac ... find vdb(arp,arn)`
  inside `.control` does not take a two-node `v(a,b)`. Fix: `let sdd21 = 2*(v(arp)-v(arn))`, then
  measure `vdb(sdd21)`.
- **The aggressor's operating point used 0 V while its PWL started at 0.4 V** (ngspice note "dc
  value used for op"). Cause: the PWL source had no DC value. Fix: `dc 0.4` on that source.
- **The first skin-effect fit gave 250 pH/mm of internal inductance.** Cause: only the resistance
  was fitted, to a shape with no matching reactance. Fix: fit the whole complex impedance of the
  causal form Rdc·sqrt(1 + j f/fc): 153 pH/mm at DC, fit within 2.3 %.
- **delay_ps read 1063 ps.** Cause: the highest sample of a flat-topped pulse sits at the end of its
  top. Fix: cursors and delay taken from the pulse centre (the midpoint of its half-peak crossings).

## Slicer (spice/slicer.sp)

- **+1 mV decided as 0 after a 0.** Cause: a NAND SR latch on the StrongARM outputs loads them
  differently with its state, more than 1 mV of hysteresis. Fix: inverter buffers on the outputs,
  then a NOR SR latch.
- **The sign bit alone moved the offset by ±1.1 mV.** Cause: NAND-driven trim control nodes had one
  or two PMOS pull-ups depending on ts, so the varactors saw a different ground on each side. Fix:
  every control node driven by an inverter; residual within the 7.8 µV bisection step.
- **One-sided trim reached only 43 mV at code 31, with 6-10 mV steps at 7/8 and 15/16.** Cause: the
  offset goes roughly as ln(Cp/Cn), so one-sided capacitance compresses, and off-state varactor
  capacitance dilutes the trim. Fix: bits 3-4 move a unit from one side to the other, and longer
  varactors (l = 0.27-0.29 µm).
- **An LSB pair split across the two sides lost 85 % of its step at codes ±30/31.** Cause: with the
  large bits set, the small varactor acts on the lightly loaded side. Fix: the bit swaps the small
  varactor for the wider one on the same side.
- **Bench: `let a = b > c` wrote a file; `compose v values 0 1 -1` read `1 -1` as one expression.**
  Cause: ngspice's control language. Fix: `gt`, and vectors filled element by element.

## Slicer layout and offset bench (layout/slicer.py, bench/offset.py, bench/lib/blockruns.py)

- **The first extracted slicer had a 13 mV systematic offset at code 0,** so a +/-1 mV input never
  flipped it. Cause: ck, vss and the supply straps ran on one side only, and xp ran beside tail
  and vss where xn did not. Fix: spines and straps mirrored about the centre line, tracks paired
  by mirror nets in order and length; the extracted offset fell to -0.15 mV.
- **The first drawn slicer decided in 818 ps at tt and 1022 ps at ss_105C_1v71 for +/-1 mV**
  (schematic 453 and 587 ps; row `slicer_decision` asks 800), **and its trim reached only
  +/-22 mV.** Cause: one metal-2 channel track a net, joined by metal-3 spines, ran every core
  node across the block: 12 fF of wire on each of xp and xn and 8 fF on om and op (203 fF in
  all). Regeneration took 434 ps against 185 ps, and the wire on xp and xn diluted the
  varactors. Fix: the core redrawn compactly, with local wiring (see below).
- **The compact drawn slicer's trim still reached only about +/-40 mV against the plan's
  +/-50 mV.** Cause: its own wire on xp and xn (about 3 fF each) dilutes the varactors. Fix:
  varactors 1.4 times the first widths (commit ddb8ecf), +/-46.7 mV extracted at tt; 1.8 times
  gained little (+/-47 mV), and 2.6 times slowed near-threshold decisions (the offset at code
  zero moved by 1-2.4 mV). The rest stays on the pending list (`slicer-trim-extracted`).
- **The trim table read 6.8 mV at code 0 on the extracted slicer where the offset run read
  -0.82 mV.** Cause: the trim table's one-period runs read q 0.64 ns after ck, before a near
  threshold decision of the drawn slicer had finished, so the latch's old state counted. Fix:
  every offset run reads q 0.9 ns after ck, just before ck falls, about when a deserialiser
  flop takes it (`blockruns.DECISION_TRAN`, shared by bench `offset`).
- **Hand runs of the slicer failed with 'unknown subckt sky130_fd_sc_hd__inv_1'** once the trim
  decode was rebuilt from the kit's cells. Cause: only signoff's netlist carries the kit cells'
  subcircuits. Fix: the hand-run headers include the kit's sky130_fd_sc_hd spice.
- **The noise run needed the slicer's devices named XM0-XM2 and XM3,** which an extraction
  renumbers (X0...X147) and splits into fingers. Fix: it finds the tail, the input pair and the
  latch NMOS by their connections, and sums their fingers.
- **Bench offset: control vectors vanished at `destroy all`** ("RHS "d" invalid"). Cause: a vector
  first made with `let` after a `tran` belongs to that transient's plot. Fix: every control vector
  is made before the first transient, in the constant plot.
- **Bench offset: a check that failed any read of |q - qb| below 0.5 V would have failed about 6 %
  of samples wrongly.** Cause: a 1 within about 1 uV of the flip has not crossed by the read.
  Fix: the decision is the sign of q - qb, as in the trim table; a slicer that never decides
  fails the bisection's range-end check.
- **The drawn slicer at trim code zero decided against its previous decision at the slow
  corners.** A constant +1 mV gave 1 0 1 0 at ss_105C_1v71, and so did inputs up to +2 mV at
  ss_n40C_1v71.
  Cause: the xp/xn precharge pfets, at 0.42 um, could not charge the trim varactors back to vdd
  in 1 ns of ck low. Up to 45 mV of the last decision stayed on `xp − xn`. The extraction's
  coupling capacitance was not the cause, and an om/op equaliser did not help.
  Fix: XM9 and XM10 are now 0.84 um, which leaves under 1 mV. The deck
  `bench/blocks/slicer_memory.sp` now finds no decision against the sign at ±0.5 mV at any of
  the four corners run. The sp/sn buffer pfets are now 1.68 um, which holds ck to q at
  ss_105C_1v71 to 780.7 ps. The trim range fell by 0.9 to 1.1 mV (doc/slicer.md, Memory).
  Precharge pfets of 0.63 um still decided 1 0 1 0 at trim code 31, over a 1.5 mV band of input.
- **A sample rerun with plain `ngspice -b` drew different mismatch** (+15.72 mV with signoff's
  start-up file, -5.16 mV without). Cause: `ngbehavior=hsa` changes how the kit's mismatch
  parameters are drawn. Fix: hand reruns use build/hand/.spiceinit, which has the same lines.

## Termination, divider and deserialiser at the crossed corners (doc/crossed_corners.md)

- **The series isolation switch reached 143.5 ohm at 0.9 V and 1.52 kohm at 1.0 V at
  ss_n40C_1v71** (against 85 and 228 ohm at ss_105C_1v71; pad-to-slicer tau 23.5 ps against
  14.4). Cause: at -40 C the slow nfet_01v8_lvt keeps too high a threshold under 0.9 V of
  source-body bias for its 0.81 V of gate drive, and the pfet_01v8 is barely on at mid-rail.
  Tried: a pfet_01v8_lvt (l = 0.35) in place of the pfet, 130 and 554 ohm; the nfet at 150 um,
  96 ohm and 1.1 kohm with tau 19.2 ps (more width brings its own capacitance). Third attempt,
  on a copy of the cell: each nfet in a p-well over deep n-well, the well switched to its pad
  while cal = 0 and to vss while cal = 1: 41 ohm, 169 ohm and tau 7.0 ps at ss_n40C_1v71, 47 ohm
  and 8.4 ps at ss_105C_1v71, leak 0.63 mV at most (doc/crossed_corners.md). Not in the product;
  on the pending list until it is taken in.
- **A series nfet with its well tied to its pad leaked 91.8 mV to the slicer side with cal = 1**
  (hand deck bench/blocks/term_tb.sp, ss_n40C_1v71, a copy of the cell). Cause: the drain and
  source junctions couple the pad to inp and inn whether the channel is on or not. Fix: the well
  switched to vss during calibration; a 2 um switch left 7.7 mV, 20 um 1.48 mV, 60 um 0.63 mV.
- **The kit's p-well to deep n-well diode stopped the term deck's transient at its first step**
  ('timestep too small'; its op and ac ran). Cause: not isolated by a run. Fix in the attempt:
  the junction's capacitance at 0.8 V reverse bias (58 fF, from an ac run on the kit diode) as a
  linear capacitor.
- **The budget's loss and ISI entry read -104.5 mV at ff_n40C_1v89 against -90 mV.** Cause,
  isolated by the block runs' pulse run: the termination poly at 82 ohm there; with the poly
  lengthened to 100 ohm at that corner the entry is -89.4 mV. Open: the plan's allocation holds
  nothing for the poly's spread (doc/crossed_corners.md); on the pending list.
- **The trim reached only +/-35.4 mV at ss_n40C_1v71** (+/-43.6 mV at ss_027C_1v80 with low
  passives, +/-52.5 mV at tt, +/-67.6 mV at ff_105C_1v71); the LSB scales with it (1.27 mV
  against 1.84 mV at tt). Cause, isolated by runs of bench/blocks/slicer_trim.sp: the varactors'
  step is the same (2.00 fF for the bit-4 unit at tt and at ss_n40C_1v71), but a fixed 5 fF on xp
  moves the offset 0.66 as far at ss_n40C_1v71, as the range falls by 0.65: the offset that a
  capacitance imbalance makes is (dC/C)(I/gm), and the input pair's I/gm falls from 167 to
  101 mV as its threshold rises from 0.55 to 0.68 V. The drawn slicer keeps +26.8/-24.6 mV there,
  and its three earlier layouts 23 to 26 mV. Open: on the pending list; the offset bench's
  mismatch run decides how much range is needed.
- **The trim held ±4.5 sigma of the raw offset at ss_105C_1v71 by 0.6 mV only and fell 9.2 mV
  short of it at ss_n40C_1v71**: ranges ±42.7 and ±32.2 mV against raw sigmas of 9.36 and
  9.20 mV (bench offset, 30 samples a corner, and the block runs' trim table, extracted slicer of
  fa03774; doc/offset.md). Cause: the varactors' offset is (dC/C)(I/gm), and I/gm falls at the
  slow cold corner (above); wider varactors level off (`slicer-trim-extracted`). Three attempts:
  1. An nfet_01v8 from xn to tail with its gate at vdd, on a copy of the schematic (hand decks of
     the block runs' bisection, `blockruns.bracket_deck`, at the corners' hand headers), moved the
     offset by +18.0 / +24.6 / +11.9 / +25.4 / +7.8 mV at tt_027C_1v80 / ss_n40C_1v71 /
     ss_105C_1v71 / ff_n40C_1v89 / ff_105C_1v71 at 0.42/1 um, against +40.1 / +29.8 / +38.2 mV
     (tt, ss_n40C_1v71, ss_105C_1v71) for a fixed 5 fF on xp: a current's offset rises when cold
     and the varactors' falls. At 0.42/2 um it moved the offset by -4.7 mV at tt: its own channel,
     on while it conducts, loads xn more than its current discharges it. The smallest useful
     device is therefore worth 10 mV or more at tt.
  2. Such devices on bits 3 (0.42/1.4 um) and 4 (0.84/1.4 um) beside their varactors, bits 0-2
     1.5 times wider, drawn (signoff run signoff/slicer.toml passed once the new diffusions kept
     0.38 um of nsdm spacing from the varactor column): +72.4/-71.8 mV at ss_105C_1v71 and
     +93.4/-92.5 mV at ss_n40C_1v71, but steps of 17.1 to 18.0 mV at codes ±8 and ±24 at
     ss_n40C_1v71 (code 8 at 26.5 mV, code 7 at 9.3 mV). Cause: the current more than doubles bit
     3's weight when cold while bits 0-2 lose a third of theirs, so an offset in that gap can keep
     up to 17 mV after the search, over the 12 mV row. Not taken.
  3. Bit 4 alone with a current device (0.42/1.4 um), its varactor units half as wide, bits 0-3
     1.4 times wider: the design now (6777b56). Extracted trim tables (`bench/lib/blockruns.py
     --trim-table`): ±54.1 / ±46.8 / ±63.4 mV at tt / ss_105C_1v71 / ff_n40C_1v89 and ±49.0 mV at
     ss_n40C_1v71, where bit 4 outweighs bits 0-3 by 7.6 mV at most (code 16); where the current
     is weak (hot) bits 0-3 outweigh bit 4 (by 6.4 mV at ss_105C_1v71, 16.9 mV at ff_105C_1v71),
     which the search covers as it covers any overlap. doc/offset.md has the figures at seven
     corners; the plan's ±50 mV is still missed at both slow corners (pending list).
- **The deserialiser's hand deck printed 17 'measure ... out of interval' errors a run**, so the
  bench runner (bench/lib/spicerun.py) refused it at every corner. Cause: its loops ended on a measure
  that found no further edge. Fix: every edge is searched for in a window where it must lie
  (clk250's edges within 0.5 ns of a 4 ns grid, other transitions in 1 ns windows whose ends
  differ); the figures at tt were unchanged to the last digit.
- **With junction areas, ck0 to clk250 grew from 244 to 273 ps at tt** and the deserialiser's
  output window before clk250's rising edge shrank from 1.72 to 1.66 ns (hand deck
  bench/blocks/deser_tb.sp before and after). Cause: the kit defaults ad, as, pd and ps to zero, so
  the first netlists had no junction capacitance. Fix: areas on every device of clkdiv2 and
  deser4 (design review D4); the window still holds +/-1.66 ns.
- **One edge decision of 168 settled 8 ps after deser4's retiming flop closed in the lane at
  ss_105C_1v71** (clean-clone CI of a12daab; 35 of the deserialiser deck's 1 mV decisions at
  both slow corners, least slack -124 ps, after bit 4's current trim). Cause: the flop closed one
  UI and one inverter after the slicer's clock, and the slicer's slowest decisions near zero
  take nearly as long at the slow corners. Fix: A1 and B1 clocked two inverters later (n
  0.42/0.5, p 1.68/0.5, then a minimum inverter: 166 / 226 / 123 ps at tt / ss / ff); the deck
  then counts none late, least slack 41.7 ps at ss_105C_1v71 (doc/clocks.md).
- **In that deck every slow-corner edge decision moved q, 128 of 128, where the signs change 65
  times.** Cause: the extracted slicer at trim code zero decides against its previous decision,
  up to +1 mV at ss_105C_1v71 and +2 mV at ss_n40C_1v71 (a hand run with a constant input); the
  schematic does not. Mended later: see the slicer's memory entry under Slicer layout.
- **The deserialiser deck with two edge slicers in it ran 15 CPU minutes at tt without ending**
  (stopped by hand). Cause: `tran 2p 140n` caps the step at 2 ps, and the two slicers with their
  trim decode cells are about half the deck's devices: a 10 ns cut of it took 90 CPU s, against
  8 CPU s with a 10 ps ceiling. Fix: `tran 2p 140n 0 10p`, 420 to 510 CPU s a corner.
- **At ss_n40C_1v71, ss_105C_1v71 and ss_027C_1v80 the deserialiser deck's extracted edge
  slicers decided 22 of their +1 mV samples as 0** (deser_errors 22, all edge bits, the same
  samples at each corner; none at tt). Cause: the extraction's offset at trim code zero, near
  +1 mV at the slow corners: the schematic slicer decides every sample right at ss_n40C_1v71.
  Why this deck reads more than the block runs' 0.22 mV at code zero (ss_105C_1v71, by
  bisection), whether the decision's history or the input changing 500 ps into the decision, is
  not isolated. Every q settled before its retiming flop closed (least slack 52.4 ps), so none
  was late (doc/clocks.md). Open: the deck runs its slicers at trim code zero; the lane
  calibrates each slicer's offset.

## Logic and its co-simulation (rtl/, rtl/cosim/rx_cosim.sv, bench/lane.py)

- **A single 51-bit d_cosim output made ngspice spin without progress (10 CPU minutes in the smoke
  deck, 15 in the first behavioural lane run); a 33-bit port lost its low bits.** Cause: ivlng
  carries at most 32 bits a port. Fix: `dout[50:32]` and `dout[31:0]` declared in that order; the
  d_cosim node list is unchanged (most significant bit first).
- **Outputs that the Verilog set on its own at time 0 never reached ngspice.** Cause: ivlng drops
  them before the first input from ngspice. Fix: dout held at zero until 2 ps.
- **Outputs lagged by 1 ns.** Cause: d_cosim's `delay` defaults to 1 ns. Fix: `delay=1p`.
- **r and c loaded stale values.** Cause: ld rose in the same time step as the file data. Fix: the
  load reaches the logic 1 ps after the file is read.
- **`+C_INT=6` was ignored.** Cause: ngspice lower-cases `sim_args`. Fix: the wrapper matches
  `c_int=` and `c_prop=`.
- **The vote summed at 250 MHz needed 7 ns in a 4 ns period** (quick sky130hd placement at
  ss_100C_1v60, not the project's flow). Cause: adder depth in one clk250 cycle. Fix: per-group
  flags and counts into a count buffer (0.25 word clock more latency).
- **Integrator, delta-sigma and row/column decode needed about 20 ns in a 16 ns word.** Cause: all
  in series. Fix: the scaled vote registered first, the delta-sigma in carry-save form beside the
  integrator adder.
- **A held band register became an SR latch that sky130hd cannot map.** Fix: `band_up`/`band_dn`
  inputs (tied low until the sequencer drives them).
- **The hand smoke deck of the co-simulation (bench/blocks/cosim_smoke.sp, outside CI) fell behind
  the wrapper**: it fed d_cosim 11 input bits without refclk and read 51 outputs, after
  rtl/cosim/rx_cosim.sv had grown to din[11:0] and 78 outputs in three ports. Cause: no run
  exercised it. Fix: the deck was removed; tests/test_rx_cosim.py runs the wrapper through ngspice's
  d_cosim in every CI run (state load and vector order), and the lane's sign runs check the
  votes' sign in the transistor lane.

- **The logic in the transistor lane stepped twice on each clock rise** (design review E1). The
  lane's input bridges into d_cosim had `in_low = 0.8 V` and `in_high = 1.0 V`, so each rising
  input passed through the unknown state, and Verilog takes 0→x and x→1 as two rising edges:
  word_clk ran at 8 ns, the register stage captured each group twice and the vote, integrator,
  delta-sigma and proportional path ran at 125 MHz. The lane's phase walked 72 ps rms from the
  model's at tt and its votes stayed one-sided for 13 to 15 words. Fix: every input bridge has one
  threshold at half the supply (`bridge_model` in bench/lane.py, used by the lane, the sign runs
  and tests/test_rx_cosim.py); a register-step test through the lane's own bridge gives 24 steps
  and a four-period word clock for 24 clock rises, where the old bridge gives 48 and two.
- **No row caught the doubled clock** (design review E2). Cause: bench `lane` compared the
  deserialiser's d0-d3 at clk250's edges with what was sent, and never the receiver's word, so a
  logic that read every group twice still passed. Fix: the lane saves word_clk and word[15:0] and
  checks every whole word after the settle against the transmitted PRBS7 (`word_errors`,
  `word_bits_checked`; locked rows `lane_word_errors` and `lane_word_bits`); d0-d3 stay a
  diagnostic.
- **The sign runs of 25 ns saw no vote once the logic stepped once a rise** (design review E13).
  Cause: a load clears the vote's count buffer, and a word is read 28 ns after its first group, so
  the runs ended before the first whole word's vote. Fix: sign runs of 45 ns whose cleared
  buffer's vote is skipped; the lane runs 16 ns and one clk250 edge longer, to check eight whole
  words.

## Lane (bench/lane.py, bench/behav/)

- **The behavioural lane's deserialiser output scrambled 30 of 128 bits while the slicers decided
  every bit right.** Cause: the stand-in framed its bits with registers on both clk250 edges; with
  clk250 60 ps behind ck0, a register clocked on cka had already moved when clk250 rose, so a
  b-bit came from the next pair. Fix: the stand-in now frames as the product deserialiser does (all
  framing registers on ckb, output on clk250's falling edge), which holds for either clkdiv2 phase
  and for the edge instance half a UI later.
- **The lane with four transistor slicers took 235 CPU s.** Cause: the default solver with a 10 ps
  step ceiling. Fix: `.options klu` and a 20 ps ceiling, 35 % less CPU on a 40 ns trial of the same
  deck; the settle before checking shortened from 24 to 16 ns (the channel's pulse lasts about
  2 ns).
- **The whole transistor lane crawled at 0.07-0.3 ps time steps from 22.7 ns on and did not reach
  25 ns in 400 s, with the logic in the loop or with fixed codes, under trapezoidal and Gear
  integration and at a looser reltol.** Cause: microvolt ringing in the body-resistance nodes of
  one deserialiser output flip-flop (xdse.xq3, output held high) capped the time step: a numerical
  oscillation, not a circuit one (every circuit node moved once in that window). Fix: `.options
  rshunt=1e10` (10 Gohm from every node to ground, 0.18 nA a node): the same 25 ns deck ran in
  94 s; 1e12 was not enough.
- **The first whole-lane run started its checking 22.5 ps early and the bench refused to count.**
  Cause: the first ck0 crossing after the DCO's .ic was taken from the DCO block run, whose clock
  loads (60 fF a phase) are heavier than the lane's (30 fF of wire and the slicer, deserialiser and
  divider pins): the lane's ck0 came 15 ps earlier; the rest was the DCO's frequency, 0.03 % below
  the block run's interpolation. Fix: a 3 ns run of the lane deck itself gives the first ck0
  crossing.

- **The model's handover phase held one random-jitter sample.** Cause: `phase_tx_ps` came from
  D0's jittered instant, while the lane starts from the clean ring edge (1.9 ps in a first-cut
  run). Fix: the model states the clean instant and prints the jittered one apart.
- **The lane's divider could start one DCO cycle out of step with the model's.** Cause: the start
  run's state was taken at the first ring edge whatever clk250's level, while the model hands over
  just after a clk250 rise; with clk250 low there, the lane's groups fell 2 bits earlier than the
  model's. Fix: the state is taken at the first ring edge with clk250 high.
- **The first run of `make lane-crossed` lost the head of each corner's output.** Cause: the
  runner wrote the lane's output to CORNER/lane.log, the name that bench/lib/spicerun.py gives
  ngspice's log of the lane deck lane.sp in the same folder, so ngspice truncated it when the lane
  started (after the block runs and the start run). Fix: the output goes to CORNER/run.log, as in a
  sign-off run's folder, and a test keeps that name off the lane's decks. That run's figures were
  read back from the runner's own printed lines and the file's intact tail (doc/crossed_corners.md).
- **bench/lane.py stopped at a crossed corner before any run** (KeyError): it took the supply from
  the table of the three signed-off corners unless signoff gave SIGNOFF_VDD. Fix: a corner outside
  the table takes the `.param vdd` of its header (bench/hand/header.sh), with a test.
- **ck0 and ck180 ran 1.68 ps late against ck90 and ck270 at tt, and each slicer's qb drove
  nothing while q drove 10 fF and a deserialiser flop** (design review E10). Cause: the divider's
  clock inverters hang on ck0 and ck180 alone (48.87 against 46.95 fF a phase, bench/clock_loads.py
  with the extracted slicer). Fix: a dummy divider on ck90 and ck270 and a dummy flop input with
  10 fF on each qb in spice/lane.sp: every phase 48.87 fF, spread 0.003 ps (doc/clocks.md).
- **The DCO's own benches put 60 fF on each rail clock against the lane's 48.9 fF**, so their
  clock path ran 11.3 ps longer than the lane's and their edges 19 ps slower. Cause: the loads of
  two slicers a phase that clkbuf.sp was sized for. Fix: one capacitor of the lane's load
  (dcorun.CLOCK_LOAD_F), 1.4 ps from the lane's clock path.
- **On the quiet DCO the transistor lane ran ahead of the model at tt: `d0_offset_ps` −14.72,
  `phase_error_ps` 15.83, votes of the same sign in 6 of 9 words** (bench `lane`, a8b7d7d's
  design, slicer, ring and clock buffer extracted). The lane's D0 phase fell from 206 to 179 ps
  over 160 ns while the model's stayed at 192 to 217 ps. Cause: the whole DCO in transient runs
  faster than the law that the model takes. The law composes the array's DC operating points
  with the ring's f(I) under a bench current source. The lane's own ring periods, code by code,
  run 120 to 210 ppm above the law, with or without the proportional cells. From rest, in the
  lane without data (`blockruns.clock_run` with the real array), band 3 runs 119 ppm above the
  law at code 43 (2001.145 ps against 2001.384 ps), 107 ppm at code 44, 138 ppm at code 43 with
  five proportional cells and 115 ppm with eight. The block runs' clock run, the same deck with
  the array replaced by the law's DC current, gives the law's period (2001.38 ps), so the ring's
  f(I) holds for the ring as the law runs it. What the law's ring transients lack is the array's
  own output capacitance: an ac run of the array at that point (vring 0.9695 V) gives 240.4 fF
  and 40 to 48 uS, of which the MIM decap that the ring transients carry is 206.0 fF. With the
  law's DC current, its output conductance and the missing 34.4 fF on vring, the lane's DCO
  runs at 2001.158 ps (the real array: 2001.145 ps); with the conductance alone, at 2001.372 ps.
  The array's mean current under the ring's 12.7 mV of vring ripple is its DC current (241.537
  against 241.538 uA, the array alone with vring replayed from the transient). The proportional step is
  not the cause: in transient it is 108.7 ppm a cell with the five cells that the logic sets and
  104.4 ppm with eight, against 104.96 ppm from the law's DC points with eight.
  Over the lane's own codes, these static transient frequencies take 20 of the 29 ps by which
  the lane's edges ran ahead of the law over its 85 periods; 9 ps (about 55 ppm) are left.
  Runs by hand on the tt run's header and cells (build/evidence), one ngspice each: the static
  codes through `blockruns.clock_run` (18 or 10 periods from SETTLE, klu), the conductance and
  capacitance through `blockruns.source_dco` with its norton and one capacitor added.
  Fix: the block runs anchor the law in transient (`blockruns.dco_anchor`). They run the whole
  DCO in the lane at the law's lock code, without and with the logic's reset proportional cells
  (C_PROP_RST, five), and scale the model's table by the first run's frequency over the law's.
  The proportional step comes from the pair. At tt the anchor reads +118.1 ppm and 108.93 ppm a
  cell, and bench `lane` gave −1.48 ps offset, 2.94 ps rms and 8 of 9 votes of the same sign
  (c5dbed3, `signoff sim signoff/cirlock.toml lane --corner tt_027C_1v80`, 1483 CPU s). The
  code changes are not the cause: a fine or proportional step acts about 1.6 ns late and gives
  the time back on the step back (within 0.15 ps over the lane's sequence, without data). The
  50 ppm left is the data's load on the clock (doc/lane.md). At ss_105C_1v71 the anchor reads
  +100.7 ppm, and the same bench then gave +3.34 ps offset, 3.81 ps rms and 9 of 9 votes of the
  same sign, against −1.36 ps, 2.26 ps and 8 of 9 before: there the anchored model runs about
  50 ppm ahead of the lane.

## DCO (spice/dco_array.sp)

- **At ff_n40C_1v89 no band held 500 MHz (f(band 0, code 0) 504.8 MHz, -0.96 %), while at
  ss_105C_1v71 it sat 3.9 % inside band 7.** Cause: the law was off centre (design review D1).
  Fix: the mirror diode MP1 and its switch SW0 widened from 10 to 10.6 um and RFIX lengthened from
  395 to 418.9 um, so every ring current is 0.943 of the first cut's and the law about 3.2 %
  slower. Margins now 1.65 % at tt, 2.63 % at ss, 2.50 % at ff (bench `dco`, schematic).
- **The first centring attempt (MP1 10.55 um) left ss at 2.88 % and ff at 2.21 %.** Cause: the
  scale was estimated without the extra current through RFIX and the legs when vring falls. Fix:
  6 % instead of 5.5 %.
- **With the drawn ring, bench `dco` first put 500 MHz 13.4 % above band 7 at ss_105C_1v71
  (f_max 432.8 MHz), and a law re-centred on that with 1.4 times the ring current (MP1 and SW0
  7.57 um, RFIX 299.2 um; 1.34 first left ss at 0.08 %) missed `dco_law_agreement` by 53 to 60
  fine steps** (the clean-clone CI of 1427c0e: the full transients 8.6 % faster than the law, the
  lane's start run at 543.2 MHz for 500, and the typical lane stopped when 35 of its 73 D0 bits
  were none of the model's). Cause: `bench/lib/dcolaw.py`'s ring deck, which gives the law its
  f(I), still put 5 fF on each ring node, a copy of the wire loads that `spice/dco.sp` dropped
  once the ring was drawn: the law counted the ring's wiring twice. Fix: the deck without them;
  the law re-centred again, at 1.22 times the ring current (MP1 and SW0 8.69 um, RFIX 343.4 um):
  2.25 / 3.37 / 2.33 % inside bands 3 / 7 / 0 at tt / ss / ff (doc/dco.md). At 1.4 times, on the
  corrected law, no band held 500 MHz at ff_n40C_1v89 (f_min 530.0 MHz).
- **The ring did not oscillate with keepers at a third of the main inverters' strength**: below
  that the ring decays to its mid-rail equilibrium. Fix: keepers at 0.75x (0.5x and 0.83x also
  ran; 2x latched at 1.8 V).
- **The ring was too weak at vring near 1 V.** Cause: pfet_01v8 at L >= 0.35 um has |Vt| near
  1 V. Fix: low-Vt devices in the ring and the mirror.
- **A band made of series resistance could not meet the 0.2 % fine step:** the fine step scales
  1.7x across the bands. Fix: the band is a mirror ratio on a poly-set reference current, so every
  band gets the same percentage.
- **The fine step was 14 % smaller in band 7 than in band 0**: the ring's f goes as I^0.64 at
  band 0 and I^0.55 at band 7. Fix: RFIX, 65 kohm of poly from vddo to vring.
- **The measured frequency jumped 0.03 % at single codes.** Cause: the measurement window was tied
  to the run's end while vring was still settling (time constant 1.7 ns). Fix: 0.2 pF decap (0.6
  ns), the window fixed 6 ns after release, a second deck when too few periods are caught.
- **A 10 um PMOS cell switched at its gate kicked the ring about 40 ps the wrong way a fine step**:
  its channel charge (about 15 fC) came from the row node. Fix: a small switch at vddo plus a
  static PMOS; the proportional cells likewise, with half-size dummies driven by p (they kicked
  about 30 ps the wrong way an eight-cell step before).
- **A 10 um static PMOS behind a switch took about 12 ns to fill.** Cause: its long channel. Fix:
  the ladder redesigned for 43-75 kohm cells (static L 0.85-1.65 um).
- **clkbuf's duty error was +22.6 ps**: the level shifter's slow rising edge. Fix: an NMOS-skewed
  first inverter; now -4.2 ps at tt.
- **`.ic` with `uic` did not restart the DCO where it stopped** (first period 2395 ps): inconsistent
  device charges. Fix: `.ic` without `uic` (first period 2003.5 ps), as bench/lane.py does.
- **dcorun's CPU figures were wrong when runs went in threads**: RUSAGE_CHILDREN mixes children.
  Fix: per-child `os.wait4`.
- **bench `dco` at ss: the ring's slowest point gave only 3 edges after the settle.** Cause: a
  14 ns window. Fix: 18 ns.
- **DC operating points slowed from 0.06 s to 0.4 s each.** Cause: each `op` in `.control` leaves
  a plot behind. Fix: `destroy all` after each point; 186 points take 27 CPU s instead of 52.
- **`dco_time` missed the law by 0.24 fine steps at the vddo step and 0.35 after the hand-off.**
  Causes: the first window ran past the step, and 8 ns of settling left 0.07 % of the mirror's
  change. Fix: code and supply changes come after the first window; the hand-off settles 16 ns.
- **`dco_time` at ss missed by 0.44 fine steps at band 6, code 0 with a 4 ns settle.** Cause: the
  start's tail; the slowest code needs about 3 periods. Fix: at least 6 ns and 3 periods.
- **`dco_time` took 1108 CPU s against the 720 planned.** Cause: the kit's set-up costs about 19 s
  a deck, and 12 decks ran at a 5 ps step. Fix: static starts batched in two processes, a 10 ps
  step (0.02 fine steps from the 5 ps result), two periods a window, the law near lock only.
- **A band hand-off kicks the phase by -180 ps at tt, -146 ps at ff and +59 ps at ss** (bench
  `dco_time`), against about 90 ps in the plan. Cause: the legs switch within vring's 0.6 ns while
  47 fine steps come through the mirror (time constant about 1.8 ns). Fix: each leg's switch gate
  through an RC with a fast pull-up (the three attempts below); now -8.2, -5.2 and -18.2 ps; the
  model still carries the measured kick (`dco_kick_s` of the block runs).
- **Kick attempt K1: an RC of about 1.8 ns on every leg gate took the kick to +5 ps at tt (up)
  but -150 ps at ss (down).** Cause: a leg turning off through the RC came late; the off direction
  needs far less delay than the on direction. Fix: K2.
- **Kick attempt K2: K1 with a small PMOS pull-up for the off direction: within +/-19 ps except
  +89 ps at ss (up).** Cause, likely: the poly RC is about 34 % slower at ss_105C_1v71 (high
  passives), the mirror less so. Fix: K3, the resistor 95 um instead of 110: -26 to +6 ps at tt and ff, -5 ps
  down and +75 ps up at ss (doc/crossed_corners.md).
- **Fine step 0.249 % at ff_n40C_1v89 with high passives, overlap 7.7 steps at ss_105C_1v71 with
  low passives** (crossed corners). Cause: static PMOS fine cells against a poly ladder; the
  ladder's fixed point moved with the PMOS/poly ratio. Fix (attempt A): each cell a switch and a
  poly resistor: 0.185 % and 11.0 steps; ss_n40C_1v71 still 0.205 %.
- **Attempt A left the fine range 6.6 % smaller (in current) at ss_105C_1v71 with low passives
  than at typical.** Cause: MN1's 1/gm, in series with R_ref, grows when hot and counts more
  against low poly. Fix (attempt B): MN1 and MN2 16 um instead of 4, ladder and RM rescaled for
  the same law at typical: 0.199 % at ss_n40C_1v71, 12.5 steps at ff_105C_1v71, 11.9 steps and a
  9.2 % fine range at ss_105C_1v71 with low passives.
- **Attempt C (MN1 and MN2 64 um, 1.68 um cell switches) gained nothing: 11.9 steps and 9.2 % at
  ss_105C_1v71 with low passives.** Cause: what is left is temperature, not transistors: the cold
  slow corner's ring has an f(I) exponent up to 0.77 against 0.63 at typical, so its fine step is
  at the 0.2 % limit while the hot one needs 3 % more range. Not mended (row
  dco-crossed-overlap); the mend left is the ring.
- **RM in res_high_po, for a reference whose fine step grows with temperature, moved the fine range
  by +7.6 % at the hot slow corner and +5.3 % at the cold one (DC operating points).** Cause: the
  kit moves res_high_po with the corners differently from res_generic_po (-12.8 % against -1.2 %
  at ss_105C_1v71 with low passives, +8.2 % against +14.6 % at ss_n40C_1v71). Dropped: the ladder
  stays a ratio of like resistors.
- **The array's noise walked the DCO 6.83 / 8.03 / 5.94 ps rms over a 16 ns word at tt / ss / ff,
  against 3 ps** (clean-clone CI of 0bf5684, ring and buffer extracted). Cause: the NMOS double
  mirror MN1/MN2 (16/1 um at 43 uA, near weak inversion) carried 95 % of the array's output noise
  at 1 MHz and 88 % at 100 MHz; three devices in the chain, each at about 4 10^-15 /Hz of relative
  current noise, and their flicker (3.6-3.7 ps a word above 1 MHz). Fix: the attempts below.
- **Noise attempt A (commit fdfb0c9): one PMOS diode and one leg, each on degeneration poly at
  0.12 V (typical, band 3), the band as the diode's width, the ladder hanging from the diode to
  vss, a band-switched series poly RC at the ladder's foot.** Block runs by hand
  (`ringnoise.py --slots 2`, ring and buffer extracted from ring2's c0d2dd0, array schematic):
  c = 3.65 / 2.77 / 4.39 10^-16 s at tt / ss / ff, 2.42 / 2.11 / 2.65 ps a word, array flicker
  0.164 / 0.108 / 0.184 ps, combined 2.42 / 2.11 / 2.66 ps; L(1 MHz) -100.4 / -101.6 /
  -99.6 dBc/Hz; the array's share of c 25 / 21 / 22 %. Array and ring from vddo at lock, tt:
  336.5 uA (0.606 mW; the old array on the first drawn ring: 244.8 uA, 0.441 mW). Two faults: at
  ss_105C_1v71, band 7, the leg held 424 mV against a V_dsat of 425 mV at the lock code and 389
  against 440 mV at code 63 (not held); and bench `dco_time` at tt kicked -48.2 ps up and
  +67.3 ps down. Cause of the kick: the 64 cell switches sat on the ladder's foot above RC; a
  hand-off turns about 50 of them on or off, and their gate charge moved that node by 0.23 V for
  a nanosecond, so the reference current jumped 5-7 %. Fix: attempt B.
- **Noise attempt B (commit 50d9bfd): A with the cells and RB at vss and RC between RM and RPQ;
  diode and leg 1.5 times wider at the same degeneration poly per um (0.08 V less on it).**
  c = 3.96 / 2.99 / 4.47 10^-16 s, 2.52 / 2.19 / 2.67 ps a word, array flicker 0.169 / 0.142 /
  0.185 ps, combined 2.52 / 2.19 / 2.68 ps (at most 3: met); L(1 MHz) -100.1 / -101.3 /
  -99.5 dBc/Hz; the array's share of c 28 / 28 / 24 %. At ss_105C_1v71, band 7, the leg holds
  499 mV against 356 mV at the lock code and 466 against 365 mV at code 63, with 14-15 mV on its
  switch and 140-148 mV on its poly.
- **Today's band hand-off kick, +83.70 ps up at ss and -23.36 ps down at ff (bench `dco_time` in
  the clean-clone CI of 0bf5684), came from two paths that track different things.** The band
  step went straight to vring through its leg's switch, whose gate turned on through a poly RC
  into a MIM (about 1.6 ns) and off through a small pull-up (about 0.5 ns), while the
  equivalent fine change (47 steps) came from the reference through the NMOS mirror's and the
  PMOS mirror's poles (about 1.8 ns). The RC follows the poly and the MIM, the mirror's poles the
  devices' gm. The signs fit that: at ss_105C_1v71, where the poly RC is slowest, the leg's
  current came after the fine change's fall (the ring slow for a while: edges late); at
  ff_n40C_1v89 the fine change's rise came through the cold, fast mirror before the leg's
  current had gone (edges early). No one RC matched both at every corner (K1-K3 above). Fix: the band is
  the width of the mirror's own diode, so that the band step and the fine change both move pg,
  from the same register edge, and reach vring through the same leg.
- **Hand-off attempts on B's array alone** (a hand script outside the tree: the array with vring
  held at the lock voltage, the codes from the register-edge drivers of `dco_time`, the kick
  taken as -0.57 times the integral of the output current's relative error against an ideal step;
  on attempt A at tt it gave -46.9 / +64.5 ps against `dco_time`'s -48.2 / +67.3 ps):
  segment switches driven straight: up / down -0.5 / +9.2 ps at tt, -7.9 / +20.6 ps at ss,
  about +14 / +6.1 ps at ff, the worst a dip while the ladder settles after the segment has turned
  on; a MIM of 1.5 fF a um of segment from edn to pg against the segment source's swing: +61.8 /
  -40.1 ps at ss, +111.5 ps up at ff (a segment turning off lets its source down slowly, so the
  MIM's charge is not met); the switch at the segment's drain instead of its source: +27.2 ps down
  at ss, +50.9 ps up at ff; 0.2 or 0.4 ns of poly on the segment's switch gate both ways: at most
  16.6 or 20.6 ps (ff up grows as ss down falls). Kept: 0.5 ns on the way on and a pull-up on the
  way off: -2.4 / -4 ps at tt, -13.4 / +5 ps at ss, +10.4 / -5 ps at ff on the array alone.
  Bench `dco_time` on that array (commit 50d9bfd's circuit, ring and buffer extracted): up / down
  -3.0 / -4.2 ps at tt, -13.2 / +5.9 ps at ss, +8.3 / -6.0 ps at ff (at most 20 ps: met).
- **`make dco-crossed` on attempt B's array (ring and buffer extracted) gave a largest fine step of
  0.208 % at ss_n40C_1v71** (0.2 % is the plan's rule at every corner). Cause: the diode's 1/gm,
  now a quarter of the reference's resistance rather than a twentieth, falls when cold, so the
  fine step grows there beside the cold ring's steeper f(I). Fix (commit 173dbaf): the ladder's
  scale 0.313 instead of 0.328, every fine step 4.5 % smaller: 0.197 % at ss_n40C_1v71, at the
  cost of overlap between bands (7.9 fine steps there instead of 10.5; 8.1-9.2 at the three
  signed-off corners). On commit 3335e51: word walk 2.51 / 2.22 / 2.68 ps (c = 3.93 / 3.06 /
  4.46 10^-16 s, array flicker 0.170 / 0.141 / 0.184 ps); `dco_time` kicks up / down -2.0 / -7.2,
  -16.2 / +4.1 and +8.3 / -6.3 ps; the law's rows met at the three corners (doc/dco.md).
- **Bench `dco` at ss_105C_1v71 first stopped on the ring deck: no ck0 edge at 80.4 µA.** The ring
  at twice its widths (ring2, schematic) sat at `vring` 0.767 V without oscillating at that
  current, and ran at 97.4 µA (297 MHz). Cause: the array was still centred for the schematic ring,
  and band 0's code 0 over the deck's margin of 1.04 squared fell below the ring's least running
  current. Fix: the law centred on the drawn ring, which needs about 1.2 times the current; bench
  `dco` runs through at ss_105C_1v71 again, and `dco_time` starts the ring from rest at band 0,
  code 0 there.
- **Not mended: on the ring's shared-drain drawing (955a55c, 6 % less current at 500 MHz) the law
  needs the leg and RFIX scaled by 0.94 (72.8 um, 235.8 um: 500 MHz 3.21 % inside band 3 at tt and
  3.06 % inside band 0 at ff, bench `dco` with that ring merged), and then bench `dco` stops at
  ss_105C_1v71 on its ring deck.** That ring holds still at 94 uA (`vring` 0.792 V) and runs at
  98 uA at ss_105C_1v71 (hand runs of the bench's ring deck on its extraction), while the deck
  asks for 92.0 uA, the array's least current there (99.5 uA at band 0, code 0) over its margin
  of 1.04 squared. The DCO's own least current is 3-7 % above the ring's, too little for mismatch.
  Cause: the array's current at ss_105C_1v71 is 0.74 of typical while the ring needs 1.21 times
  it, so band 0 at the slow corner lies far below lock; a larger RFIX cannot lift band 0 there
  without taking band 7 off 500 MHz. The mend left is the ring's least running current.

## DCO ring layout (layout/dco_ring.py, bench/dco_ring_phase.sp)

- **The ring's phase error was 1.5-2.5 ps on the first drawing** (straight bundle of phase lines
  with `vss` lines between them, commit 2e0a77f; 0.04-0.09 ps on the schematic). Cause: coupling
  between two phase lines falls with their distance in the bundle, `vss` lines between them or
  not, and a straight bundle of four lines put o270 and o0, a quadrature pair, farthest apart
  (1.05 fF against 1.71-1.78 fF for the other three pairs); the lowest line also took about 1 fF
  more to `vss`. Moving the order round only moved the misfit. Fix: the bundle transposed after
  every slice, four times, so that each phase spends the same length in each place and beside
  each neighbour; the lines stop short of the edges so that their first place is as long as the
  others: 0.07-0.13 ps (doc/dco_ring.md).
- **The drawn ring has 8.5 fF of wiring on each phase, where spice/dco.sp planned 5 fF, and runs
  17-19 % slower than the schematic at the same current** (403-417 MHz at the 500 MHz currents).
  Cause: every phase line crosses the ring's width and the gate and output lines cross the
  bundle; 4.7 fF of the 8.5 is to the other phases. The first drawing had 9.2-10.0 fF. Fix, in
  part: 0.14 um metal-1 lines, no `vss` lines inside the bundle (the transposition keeps it
  symmetric without them), the bundle 0.7 um over the gate contacts, poly at minimum width
  through the gap. The DCO's law was then re-centred on the extracted ring (DCO, above).
- **DRC on the first drawing: li1 closer than 0.17 um and mcons closer than 0.19 um.** Cause: the
  hold device's drain column met the drain contacts' li1 below the strap that joins them, and two
  mcons on the PMOS drains sat 0.34 um apart. Fix: the strap down to the row's bottom edge, the
  mcons 0.4 um apart. Narrowing the output line to 0.14 um then left a metal-1 notch between the
  two mcon pads: a full-width pad over both.
- **The hand sweep's measure found no third o0 edge at ss_105C_1v71 and 100 uA.** Cause: a 6 ns
  settle and a 12.5 ns stop leave room for only two periods of 2.5 ns. Fix: 5 ns of settle (the
  frequency at 11 ns equals that at 5 ns to 0.01 MHz, tt, schematic) and a 13 ns stop.
- **The row gave no value at tt_027C_1v80 on the ring at twice its widths** (the measure t0c
  found nothing; first run of the redrawn layout, before commit c0d2dd0). Cause: the bench still
  fed the first ring's 500 MHz currents (105.4 / 129.0 / 88.1 µA), about half of what the doubled
  ring needs, and too few o0 periods fell in the measured span. Fix: the currents measured again
  on the schematic, 190.8 / 233.2 / 160.3 µA (doc/dco_ring.md).
- **A missing dummy moves the row by 5.1-5.9 ps, not by the 2.3-2.5 ps written before** (the ring
  at its first widths, schematic, the bench of commit 4cd5379 by hand without XD90; 5.4-6.4 ps on
  the ring at twice its widths). LVS still catches the fault first.
- **A second drawing of the doubled ring, each slice's main device and keeper on one diffusion
  with a shared drain, needed 6 % less current for 500 MHz (221.7 / 267.8 / 188.7 µA at tt / ss /
  ff, extracted) but was not taken.** With the DCO's law re-centred on it (leg and RFIX 0.94 times),
  bench `dco` stopped at ss_105C_1v71: its ring deck asked for 92.0 µA, the lowest current of band
  0 code 0 with the deck's margin, and that ring stalls below 94 µA (vring 0.792 V) and runs from
  98 µA. The array's own lowest current there, 99.5 µA, leaves no room for mismatch, and a larger
  RFIX lifts band 0 only by losing 500 MHz in band 7. Kept: the first drawing of the doubled
  ring (commit c0d2dd0), on which the array was designed and every DCO row was measured. The
  shared drain comes back once the ring's least running current is lowered.

## Block runs and the lane from the model's state (bench/lib/blockruns.py, bench/lane.py)

- **The lane's operating point fell into dynamic gmin stepping, about 3.5 minutes a deck**
  (design review D8). Fix: the node values of the lane's own start run at the handed-over codes,
  as `.nodeset` (and `.ic` on the DCO's nodes); no lane deck steps gmin now.
- **The aperture read 47 ps with the bench's 40 ps clock edge; with the clock buffer's own 110 ps
  edge it is 59 ps at tt (82 ps at ss),** 12 ps of the lane's phase check. Fix: the aperture and
  the trim table are measured with the measured clock edge; the trim LSB is then 1.77 mV and its
  range +/-50.55 mV at tt.
- **The 1.1 mV seen at the slicer inputs during cal was the slicers' own periodic kickback, not the
  far end's data.** Fix: the kickback is taken from a quiet stretch and removed; the leak of the
  data is about 1e-4.
- **The first lane from a handed-over state ran 18 ps early.** Cause: the start run used the
  integrator's integer code, but the logic loads integer + 1 when the delta-sigma accumulator is
  below the fraction. Fix: the bench decodes the state as the logic loads it.
- **The DCO's code table went into the parameter file as rows.** Fix: flattened band by band, with
  a test.
- **The hand-off run had too few edges, and a 6.5 ns settle tilted the fitted line.** Fix: a 10 ns
  settle and the law's slope.

- **The block runs read a cal leak of 1.02 % at ss_105C_1v71, fifty times tt's and ff's.**
  Cause: the cal window began 3.5 ns after cal rose, and at ss the slicer inputs ring for about
  8 ns after the switches change; the folded window read the ringing as leaked data. Fix: the
  window starts 8 ns after cal; the leak there is 0.027 %.
- **A 20 ps decision step put the trim's code +31 1.1 mV high at ff.** Fix: the block runs' trim
  decisions use a 10 ps step, within 0.11 mV of 5 ps.
- **The hand-off kick down is not the mirror of the kick up** (bench `dco_time`: -8.2 / -6.5 ps at
  tt, +75.4 / -5.2 ps at ss, -18.2 / -26.5 ps at ff). The model gave a step down minus the up
  kick, -72 ps at ss where the DCO gives about -7 ps. Fix: the block runs measure both directions
  and the model carries `dco_kick_down_s` for a step down.
- **The block runs read the kick down at ss as -21.2 ps against dco_time's -5.2 ps.** Cause: the
  array's codes were driven by ideal 20 ps sources, so every leg and cell switched at once. Fix:
  the hand-off runs drive the codes through dco_time's register output stage: -7.3 ps.
- **The block runs cost 860 to 1160 CPU s a corner, once for each of the model and lane benches**
  (design review E3, E4). Cause: a full trim table, the law at every code of every band and whole-
  DCO transients for the clock and hand-off runs. Fix: the trim table from code 0, the bits and
  their pairs with composed codes checked, the law at every fourth code where the model can reach,
  the clock and hand-off runs fed from the array's DC current with the real loads: about 250 to
  350 CPU s a set, every figure within 0.26 mV, 0.5 ps or 0.17 fine steps of the full runs.

- **The ring noise block run's impulse-sensitivity check read 3.39e-15 s at tt, 16 % high.**
  Cause: injections at the start of a sixteenth of the period, two periods apart, were read at
  the first edge after a late injection when the next one fell on an edge, before vring had
  settled. Fix: each injection in the middle of its sixteenth, three periods apart on vring,
  and read a period or more after it (`isf_steps` refuses less): 2.91e-15 s, against
  2.93e-15 s from 16 noisy runs.
- **The ring noise fit spread c by 26 to 43 % rms on synthetic walks of 4 runs of 40 periods.**
  Cause: equal relative weights on every lag, when the long lags hold few independent windows
  and share them. Fix: weights ((N - m)/m)^3 and runs of 68 periods: 14 to 18 %.
- **The array's white density read 1.8e-22 A^2/Hz at tt as a mean over 30-300 MHz.** Cause: the
  mirror's pole cuts the density from 100 MHz up. Fix: a white floor and flicker fitted below
  30 MHz: 2.44e-22 A^2/Hz.

- **The lane's whole-word votes were one-sided (−10 to −4 at tt and ss) where the model's changed
  sign, and the lane held D0 6.4 / 7.4 / 2.0 ps earlier than the model at tt / ss / ff** (the
  clean-clone CI of 0bf5684, design review F7). The edge instants were blamed first: the block
  runs took every slicer's instant from a step, the median of a StrongARM's sampling function,
  where an edge slicer sees the data cross at 1.8 mV/ps. Cause, found in the lane's own raw file
  at tt: the lane's data crossings lie where the model's pulse sum puts them (0.02 ps apart), its
  clock phases within 0.3 ps of the block runs', and its edge slicers sample 91.1 ps after
  their clock's crossing, 1.6 ps before the step's instant, not after it. The offset came from
  the handover instead: restarted from the start run's node voltages, the lane's first three
  ring periods are 2.6, 2.3 and 0.7 ps short (the logic's outputs come up from zero through the
  bridges), so ring edge K fell 4.9 ps early while the transmitter was placed on K periods; the
  lane's ck0 also comes 1.5 ps sooner after o0 than in the clock run (516.2 against 517.7 ps).
  Together, the lane started 6.35 ps early (phase_lane_ps 190.14 against the model's 196.49),
  and its loop spent the span voting the other way. Fix: a short edge run from the handed-over
  state finds ring edge K, and the transmitter goes on it (K lies −4.89 / +0.18 / −6.84 ps from
  K periods at tt / ss / ff). D0 offset −1.07 / −3.80 / −1.58 ps, 3.52 / 4.77 / 2.81 ps rms, votes of the same
  sign in 6 / 8 / 7 of 9 words (`doc/lane.md`). What is left at ss is a drift: the lane and the
  model part at 0.12 ps a period while running the same codes, the lane's DCO about 60 ppm faster
  than the model's law over the fine and proportional codes' toggling, where at fixed codes it is
  65 ppm slower. Not fixed: the model's DCO takes a kick from band hand-offs only.
- **A linear ramp at the data's crossing slope put the edge instant 2.5 ps after the step's at tt
  (95.25 against 92.75 ps),** where the lane's edge slicers sample 1.6 ps before it. Cause: the
  ramp of ±130 mV keeps rising through the sampling function's tail, but the channel's crossing
  settles within about 100 ps, so the tail sees settled levels as after a step. Fix: the edge
  instant from the data's own mean crossing (the PRBS7 sum of the pulse responses): 92.25 ps.
- **The aperture deck's linear clock ramp puts the instants about 3 ps later than the lane's own
  clock edge does** (tt, a PWL of the clock run's ck90 in the same deck: step 89.4 against
  92.4 ps, ramp 92.7 against 96.2 ps). It moves all four slicers alike, so the model's phase and
  votes do not see it; the lane's data instants, reckoned as ck0 plus the step's instant, carry
  it. Not changed. The same decks with the input's points every 5 ps instead of 2 give instants
  up to 1.4 ps later: the bisection resolves 0.5 ps, but the transient's steps set the figure to
  about a picosecond.
- **The fault prop_switch_polarity was not caught in the clean-clone CI of 9622fd3** (SIGNOFF
  FAIL: the faults' item, 2 of 3; every row met). Cause: with the proportional switches driven
  the wrong way, the block runs' new anchor of the DCO table in transient measured the cells
  lowering the frequency and stopped the bench with an error, so bench model printed no figure
  and the row `lock_plus_300ppm` could not go from pass to fail. Fix: the anchor carries a step
  below zero as measured (commit b06a252), as the law's DC step always did, and the model's
  lock rows show the fault.

## Bit-level model (model/, bench/model.py, bench/logic.py)

- **The model read band 0 where the logic's start code was expected.** Cause: Verilator applies an
  asynchronous reset only on an edge, so starting with `rst_n` low did nothing. Fix: `rst_n` high
  for one evaluation, then low.
- **The trace plot crashed.** Cause: numpy read the CSV's comment line as its header. Fix: comment
  lines dropped before reading.
- **Three corners building the model at once raced in one build folder.** Fix: a file lock around
  `make model`.
- **The model never reached TRAINED at tt, ss or ff (5 or 6 restarts).** Cause: PHASE_LOCK asked
  for 16 sign changes of the word vote in 64 words, but the locked loop makes 7 to 12 on average
  (about 16 at most): the delta-sigma's fine-code dither moves the phase about 26 ps a word, far
  more than the proportional path's 3 ps, so the vote changes sign less often than a pure
  bang-bang loop would. Fix: the done test asks for 8 changes; on a copy of the logic with 8 the
  model trained in 60 to 102 us at every corner with no error at +/-300 ppm.
- **Bench flow at nice 5 spent 21 minutes on synthesis and floorplan in a CI run (fe335a2).**
  Cause: with the model and the flow below the lanes' priority, the flow's four threads shared
  their cores with two dozen nice-5 threads, and the flow, which starts 12 minutes in, is the
  run's other long chain. Fix: the model and the flow back at full priority (the run was
  stopped at 33 minutes, the flow at its floorplan).
- **Bench logic ran past its 8 minutes in CI (the CI run of 3e3238e, SIGNOFF FAIL).** Cause: it
  ran at nice 5 among sixteen sign-off slots on eight cores, so its 140 CPU s got too small a
  share; alone it takes 120 s of wall time. Fix: full priority and 15 minutes; the logic fault,
  which ran the whole bench twice after the rows, runs the Icarus bench's block cases alone
  (`--units-only`, about 30 CPU s), since the bring-up with a DCO is nine tenths of the bench.
- **The clean-clone CI of fa03774 took 42 min 54 s alone on the machine, 16,117 CPU s of user
  time on eight cores** (rows 36 min, faults 5). Cause, read off its logs: the lanes' first
  stage (block runs, the model to TRAINED, the DCO start run) took 11.5 minutes under sixteen
  slots of other benches, the flow started 8 minutes in and ran 28 minutes at a third of its
  cores, and one offset sample took 32 to 35 CPU s in the run against 20 s alone (22 s with
  eight copies side by side, 25 s with sixteen), so crowding alone cost about a third more CPU.
  Fix: the lanes and the flow at nice -10, every other bench at nice 19 with the run's length as
  time-out (the offset samples at normal priority, since signoff starts the flow when the
  thirtieth ends), and the lane's DCO start run with KLU (75 against 124 CPU s alone at tt, the
  same period): the clean-clone CI of a12daab took 37 min 0 s alone, the lanes' transistor runs
  starting 4 to 5 minutes in and the flow 5. With the other benches at nice 10 (2185d47) it took
  38 min 24 s: twenty nice-10 processes still took a quarter of the cores from the lanes; with
  the offset samples at nice 19 and another job beside the run the flow started 14 minutes in.
- **Antennas repaired with a 50 % margin took a net past the fanout limit** (bench flow by hand
  on 1c10e67: no antenna left after the detailed route, so no second route, 2202 CPU s, but a
  diode made one buffer's fanout 21 against the SDC's 20, flow_electrical 2). A repair_design
  after the diodes stopped on EST-0104 (inconsistent parasitics). Fix: the 30 % margin kept; the
  flow's second detailed route (about 550 CPU s) stays.
- **The jitter tolerance at 0.1 MHz read 1.08 UIpp on the first-cut parameters at tt (ring walk
  off).** Cause: the sinusoidal jitter began at the sine's value at the instant it was turned on,
  a phase step of up to half its amplitude, so at low frequencies the search measured that step.
  Fix: the jitter starts at a zero of the sine (commit 94d64a6). The same search then read 1.77
  UIpp at 0.1 MHz, 0.73 at 1 MHz (0.80 before) and 0.89 at 20 MHz (as before), by hand with bench
  model's search on `build/model/cirlock_model`, 10^6 bits a point.
- **The drift across two band boundaries made 19 errors (8 slips) in 10^7 bits at ff_n40C_1v89**
  (16 with `--seed 7`; 0 at tt and ss). Runs by hand of the model's drift case with its new trace
  (`cirlock_model PARAMS drift --bits 1e7 --csv FILE`, commit 7e1c786) on the parameter files of
  block runs by hand at 4cd5379 (the drawn slicer, ring and buffer extracted, the other blocks
  schematic), about 5 CPU s each. At ff the loop locks in band 0 and the drift slows the DCO, so
  the fine code climbs to 59 twice: band 0 to 1 (0 errors, the D0 phase within -223 to +97 ps in
  the 512 words after) and band 1 to 2, where every error falls (the phase runs at +10 ps a word
  with the vote one-sided, reaches +420 ps in 40 words and slips). Cause: band 2 was never
  counted. FREQ_ACQ counts the lock band and its neighbours, and a hand-off into any other band
  loads the step learned last, here band 0 to 1's (fine 59 to 12.66). In the corner's law, band
  1's code 59 lies at band 2's code 13.23: the loaded code is 0.57 of a fine step (about 950 ppm)
  slow. The proportional path holds 292 ppm (3 cells), and the integrator at C_INT 11 moves
  6.5 ppm a word, so the phase slips before the integrator catches up. At tt and ss the steps
  next to the lock band differ by 0.20 and 0.07 of a fine step. What was run:

  | variant (ff, seed 1 unless named) | errors | slips |
  |---|---|---|
  | as measured | 19 | 8 |
  | seed 7 | 16 | 2 |
  | kicks 0 (dco_kick_s, dco_kick_down_s) | 0 (the phase still reaches +434 ps) | 0 |
  | walk 0 (dco_rw_c_s) | 24 | 13 |
  | kicks and walk 0, seeds 1 to 4 | 29, 16, 8, 9 | 17, 9, 5, 5 |
  | bands 2 to 7 of the law scaled by 1.00092, so that band 1 to 2 steps as band 0 to 1 | 0 (phase -61 to +41 ps) | 0 |
  | C_PROP 4, 5 or 6 at C_INT 11, or 5 or 6 at C_INT 10 (seeds 1 and 7) | 0 (phase up to +232 to +438 ps) | 0 |
  | C_INT 12 with C_PROP 4 or 6 (seeds 1 and 7) | 8, 33; 16, 0 | 5, 14; 9, 0 |

  Neither the kick nor the walk causes the errors: with both off they stay. A larger
  proportional step hides them in these seeds but leaves the phase within 60 to 270 ps of a slip.
  Fix: the code loaded at a hand-off must land within about a tenth of a fine step of the band's
  law. Either FREQ_ACQ also counts the lock band's second neighbours at the codes their hand-offs
  load (two more counts of N = 256, 33 us), and the logic learns each band's step before it uses
  it, or the quiet DCO's array holds its band steps equal within a tenth of a fine step at every
  corner (here they spread over 45.3 to 47.4 fine steps at ff). The drift case's trace shows
  each hand-off's codes, the phase swing after it and the errors near it.

  On the quiet array (bench model, `signoff sim signoff/cirlock.toml model` on b7b3623; the drawn
  blocks extracted, the rest schematic) the case makes 8 errors at ff with seed 1 and 0 with
  seed 7, and 0 at tt and ss with both: the law's steps in fine codes (pairs 0-1 .. 6-7) are
  53.57, 52.91, 52.90, 48.15, 47.81, 47.84, 48.36 at ff, so the load into band 2 falls 0.66 of a
  fine step (about 1000 ppm) off, beyond the proportional path's 0.33 at C_PROP 5. With the
  model's table anchored in transient (the clean-clone CI of 9622fd3, and by hand on its
  parameter files) the case makes 0 errors at ff with seeds 1, 3 and 7 and 24 with seed 2: the
  load is as far off, and whether the loop slips depends on the draw.

  Attempt 1, not taken (branch commit ea0d994, outside the product): FREQ_ACQ also counts each
  second neighbour's pair the way the first neighbours are counted (the band above at code 59
  with the band two above at its hand-off's load, the band below at code 4 with the band two
  below; N = 256 each). Bench model at the three corners then made 0 drift errors with seeds 1
  and 7, every lock row 0, reset to trained 165.6 / 107.5 / 92.1 us, and bench logic passed. But
  the count of the band above at code 59 runs the DCO at 579.1 MHz at ff (clk250 3.454 ns, 10-17 %
  above lock) against the flow's clk250 of 3.5 ns, which the routed logic is timed for; bench
  flow with clk250 at 3.4 ns misses setup by 0.077 ns at the slow corner (hold +0.110 ns,
  electrical 0, DRC 0; `bench/flow.py --cores 4` on ea0d994 with the constraint at 3.4 ns). The
  count of any band two above lock runs 10 to 15 % above lock whatever its code, so the next
  attempt lies on the array's side (band steps equal within a group, or one step for all seven
  pairs) or in a logic that counts the second neighbours with only the frequency detector
  clocked. Pending: `drift-errors-ff`.
- **With the array's measured flicker in the model, the loop slips at ff_n40C_1v89** (bench model
  by hand with `--params`, commit 0fe7f77, C_INT 11 and C_PROP 5, on the block runs of 771dc2f:
  30 and 56 errors at +300 and -300 ppm over 10^7 bits, 42 at 0 ppm, jitter tolerance at 1 MHz
  0.02 UIpp; 0 errors at tt and ss but 0.17 and 0.11 UIpp at 1 MHz; about 40 model CPU s a
  corner). At C_INT 11 and C_PROP 3 the margin case slips at all three corners (D0 phase 81 to
  115 ps rms, 202 to 1171 errors in the drift case). Cause: the array's flicker (`dco_flicker_rel`
  1.1 to 1.3e-14 /Hz at 1 MHz, slope 0.81 to 0.84) is 219 to 235 ppm rms of frequency noise
  from 100 kHz to 7.35 MHz (264 to 291 ppm from 1 kHz), as much as the proportional path's half
  step (5 cells: 309 / 265 / 243 ppm at tt / ss / ff; 3 cells: 185 / 159 / 146 ppm), so the
  bang-bang loop cannot hold the phase; before the model took it, the runs saw only the white
  walk. Fix: the quiet DCO, whose flicker above 1 MHz is at most 1.5 ps a word (the density times
  0.16 to 0.17, 91 to 94 ppm rms from 100 kHz): on files edited for it the same loop holds
  13.5 to 14.6 ps rms and at least 0.39 UIpp at every jitter frequency (`doc/logic.md`, loop
  gains). Until that array lands, bench `model`'s lock rows at ff read these errors.

## Logic (rtl/)

- **A package name imported in a module header and used only in a port connection became an
  implicit 1-bit wire in Icarus,** so C_PROP and C_INT would have been cut to 1 bit; Icarus only
  warned. Fix: `rx_pkg::NAME` everywhere.
- **A `for` loop in an `always_ff` with both an asynchronous reset and a load made the loop
  variable a flop and a logic loop in Yosys** (`check -assert` failed). Fix: flat vectors, with
  the next values in `always_comb`.
- **A reset low from time 0 gave no negative edge in Icarus, so the flops stayed X.** Fix: the
  benches pulse reset high, low, high.
- **Yosys's `read_slang` refuses flops with both an asynchronous reset and an asynchronous load**
  ("multiple asynchronous loads unsupported"). Fix: the logic is read with `read_verilog -sv`,
  with the package's constants written as `rx_pkg::NAME`.
- **A vote paired with the wrong edge sample still flips its sign often enough to pass PHASE_LOCK's
  done test**, so TRAINED does not prove that the phase detector works. Not a fix but a rule: only
  the error rows (the model's lock rows, the lane's errors) do.

## Logic's flow and the budget (flow/, bench/flow.py, bench/pages/budget.py)

- **The routed logic missed setup by 15 ns at the slow corner** (hand run of bench/flow.py at
  1c33389). Cause: the sequencer's band-step arithmetic (u_fd.count to u_seq.steps) was about
  21 ns of adders and muxes, more than a whole 14 ns word, and offset_cal decided a trim bit in
  one clk250 cycle (11.3 ns of logic in 3.5 ns). Fix: the sequencer takes freq_detect's and
  offset_cal's outputs into its own registers once a word and scales each count over three word
  clocks; offset_cal registers its verdicts a period before the trims change; freq_detect counts
  in two 7-bit halves; prbs7_check adds its errors a word later.
- **Every clk250-to-word_clk crossing missed hold by up to 2.4 ns.** Cause: word_clk came from a
  divider flop (a dfbbp, for the asynchronous load) and its own tree, 4.56 ns after the clock
  port against 0.96 ns for clk250's flops. Fix: nothing inside the logic clocks on word_clk; the
  word-rate logic runs on clk250 behind one clock gate (rtl/clk_gate.sv), opened on the edge after
  the one that raises word_clk, so its registers see what word_clk's saw.
- **A plain one-in-four enable missed setup by 1.5 ns at slow.** Cause: synthesis folded the
  enable into every register's own enable logic, up to 10 gates deep. Fix: the clock gate above
  (the kit's sky130_fd_sc_hd__sdlclkp_1 in the flow).
- **The clock gate's enable from a flop with an asynchronous load missed by 0.34 ns.** Cause: the
  gate sits at the tree's root, 1.8 ns ahead of the leaves, and the load flop is slow. Fix: a
  reset-only flop; a state load reaches the gate through its second enable (SCE).
- **The vote summed within one clk250 period needed 7.4 ns at slow.** Fix: the count buffer's
  pipeline stays; its registers load three edges before the word enable and are timed as a
  3-period multicycle.
- **OpenSTA's `-hold -start 3` on the word_clk outputs compared against an edge 35 ns early.**
  Fix: the outputs' hold is checked at the launching edge, which is stricter than the receiver's.
- **Setup missed by 0.031 ns at slow on u_seq.fd_start to u_fd.periods[7]** (bench flow at
  03b1deb). Cause: the gated tree reaches the sequencer 0.35 ns after freq_detect's flops, and
  start fanned out into freq_detect's whole state machine. Fix: freq_detect and offset_cal register
  start (one clk250 period more in a handshake that waits a word anyway).
- **Then the vote's count buffer missed setup by 0.017 ns at slow** (u_vote.f_dn[1] to
  u_vote.w_dn[10], bench flow at 64de1bb), and the DCO codes' output ports missed hold by
  0.045 ns at fast against a hold relation that the SDC gave them at word_clk's launching edge.
  Cause: a 0.86 ns clock-to-q of a dfrtp_1, two half adders, a full adder and a mux in one
  3.5 ns period; the array samples the codes on no edge. Fix: the codes carry only their settling
  bound, which met hold (+0.113 ns); setup repaired to a 0.15 ns margin left the buffer's path at
  -0.021 ns (773d4e4). Fix open: register the group count before the buffer's mux, or put the
  flags on faster flops.
- **The vote's count buffer missed setup at slow** (design review E5). Cause: a flag flop, a
  three-adder popcount and the slot mux in one 3.5 ns period. Fix: pair counts registered with
  the flags and a one-hot slot select, with the vote's values and latency unchanged (4,003,965
  comparisons against the old module in Icarus, no difference); the path now has about +0.23 ns.
- **The clock gate's enable path is tight by construction.** Cause: the gate sits about 1.7 ns
  earlier in the clock tree than the flop that drives its enable, and `dfrtp_4` is 0.16 ns slower
  from clock to Q at ss than `dfrtp_2`. Fix: the enable on `dfrtp_2`: from +0.025 to about
  +0.2 ns.
- **State-decoded enables in freq_detect and offset_cal held the setup margin near zero.** An added
  TALLY period re-encoded offset_cal's state machine into all eight codes and dropped setup to
  -0.29 ns. Fix: the counters' clears and enables and DECIDE's actions come from flag flops set a
  period before.
- **At 50 % utilisation the detailed router started from 4400 markers and took 11 CPU minutes a
  pass.** Cause: the kit's flow searches pin access twice, its even 0.2 layer adjustment leaves
  met1 and met2 crowded, and an antenna fault left after detailed routing makes it search pin access
  and route the whole block again. Fix: met1 and met2 mostly left to pin access in the global
  route, one pin-access search of two points a pin, antenna diodes with a margin after the global
  route.
- **The routed logic's energy rose from 10.02 pJ/bit (773d4e4) to 13.93 (bdb02ed)** with no
  change in what the logic does (design review E11). Cause, isolated by a pre-layout estimate of
  both commits' netlists (ORFS synthesis of each commit's `rtl/`, each commit's own activity
  window, OpenSTA, no clock tree): at 773d4e4 OpenSTA gives the word gate's enable, and so the
  gated clock and the clock pins of the word-rate registers behind it, no activity; at bdb02ed
  the enable is a `dfrtp_2` whose activity OpenSTA propagates, and those about 615 clock pins and
  the gate count 2.24 mW of 8.09 mW. Most of the rise is the measurement counting the word-rate
  registers' clock. At bdb02ed the power is 6.2 mW flops, 4.5 mW clock tree, 3.3 mW cells.
- **Clock gating of the idle 250 MHz registers missed timing in three attempts** (bench flow by
  hand, three cores, on commits of a branch of the sources, energy, that is not in the product):
  1. gates for the trim search, the frequency count, four word phases and the acquisition
     registers, each gate's output given its simulated activity: 7.62 pJ/bit, but clock tree
     synthesis padded the ungated clk250 registers with 30 `clkbuf_16` delay buffers (1.5 of the
     tree's 3.5 mW) and the word gate's enable missed setup by 1.157 ns (15578ad);
  2. the tree without latency balancing, gate enables from early flops, the band steps and the
     watchdog's divider gated: 5.14 pJ/bit, setup -0.334 ns at slow on offset_cal's state
     register inside its gate's tree (a8fe9eb);
  3. open gates (enable high) for the registers that take every clk250 edge, the register
     file's written registers gated: 5.97 pJ/bit, setup +0.057 ns, hold -0.079 ns at fast on a
     port register to a register behind the write gate (c2a21e0).
  The product keeps the ungated logic. What is left at 5.14 pJ/bit is the word gate's about 290
  registers and tree, the clk250 branch and the integrator's and delta-sigma's adders (0.7 mW).
- **ORFS's two-corner analysis reports about -1.5 ns hold on reg_addr to reg_rdata** and adds delay
  buffers there; the per-corner timing shows the path met at both corners. Not a design fault.
- **One flow run took 44 minutes** (2628 s wall, 5941 CPU s on 3 cores) on the design far from
  closure, and 26 to 30 minutes after the fixes above on four cores, 12 to 19 of them detailed
  routing (about 5000 first markers). The bench runs in the sign-off configuration on four cores
  beside the lane's benches.
- **`make drc` of the flow rebuilt the whole flow when a file under rtl/ or flow/ was edited
  during a run.** Cause: ORFS's targets follow the sources' times. Fix: nothing is edited while a
  flow runs; CI edits nothing.
- **OpenSTA refused `output signed [5:0] vote` in the netlist** (STA-0171). Fix:
  flow/canonicalize.tcl clears the sign flag on the top-level ports; the logic is unchanged.
- **The budget's loss and ISI entry is -104.5 mV at ff_n40C_1v89** against the plan's -90 mV
  (`make budget`). Cause, isolated by the pulse run (doc/crossed_corners.md, Termination): the
  poly termination is 82 ohm at that corner, and the main cursor is 400 mV R / (260 ohm + R).
  Not mended: a longer poly meets the allocation at every corner but no longer matches the line
  (122 ohm at tt); the allocation leaves nothing for the poly's spread. The half eye left is
  89.5 mV against 50.


## DCO clock buffer layout (layout/clkbuf.py, bench/clkbuf_phase.sp)

- **The first drawing's phase error was 12.0 ps at ff_n40C_1v89 (limit 10; 8.7 ps at tt), all of
  it duty** (`signoff run signoff/clkbuf.toml` on 01c438d, extracted; schematic 2.1 ps). Cause:
  a and b carried 2.6 fF of wire, which lengthens each clock's high time by 4 to 8 ps/fF, against
  1.6 fF on xa and xb, which shortens it by as much; ya and yb's 4.2 fF added about 1 ps/fF. The
  B sides also ran 2.3 ps longer than the A sides: b's track lay next to ya's, a's next to xa's.
  Fix: the first inverter moved next to the level shifter (a and b 2.2 fF), the tracks ordered
  ya | a | xa, xb | b | yb with every gate contacted at the middle one (the sides now agree within
  0.06 ps), and a poly plate on xa and xb (2.5 fF) whose height centres the duty between ss and
  ff: 0 µm gave 2.2 / 8.8 ps at ss / ff, 1.5 µm 2.8 / 6.0 ps, 3.0 µm 6.9 / 3.8 ps, 2.3 µm
  5.0 / 4.9 ps (20e3b12).
