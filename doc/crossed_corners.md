# Crossed corners of the blocks

Sign-off runs three corners: tt_027C_1v80, ss_105C_1v71 and ff_n40C_1v89, with the passives
moving with the transistors. A real die can also be slow and cold, fast and hot at low supply, or
have its poly and capacitors on the other side of its transistors. This page gives each block's
figures at four such crossed corners, next to the three sign-off corners, from its own hand
deck. These runs are outside CI; you repeat them with

    make setup
    build/venv/bin/python bench/crossed.py [--bench NAME] [--corner CORNER] [--jobs 2]

which copies each deck in `bench/blocks/` with the corner's header (from `bench/hand/header.sh`)
into `build/crossed/CORNER/`, runs it through the project's one ngspice runner and prints every
figure the deck must print. A run that prints an ngspice error, or misses a figure, fails.

| corner | transistors | temperature | supply | resistors, capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | −40 °C | 1.71 V | high, high |
| ff_105C_1v71 | ff | 105 °C | 1.71 V | low, low |
| ss_027C_1v80 | ss | 27 °C | 1.80 V | low, low |
| ff_027C_1v80 | ff | 27 °C | 1.80 V | high, high |
| ff_105C_1v89 | ff | 105 °C | 1.89 V | low, low (DCO only) |
| ss_105C_1v71_rclow | ss | 105 °C | 1.71 V | low, low (DCO only) |
| ff_n40C_1v89_rchigh | ff | −40 °C | 1.89 V | high, high (DCO only) |

Unless a subsection names its own runs, the figures below are schematic (hand-written SPICE of
the blocks, junction areas on every device), from one run of `bench/crossed.py` over the seven
corners of 2026-12-20, 28 runs, none failed. Every deck feeds its block from ideal bench sources
(the deserialiser deck also its clocks and slicer outputs, 150 ps after each clock). The whole
lane ran at all seven crossed corners: see the last section.

## Termination (`spice/term.sp`, deck `bench/blocks/term_tb.sp`)

R is the differential resistance at the pads with cal = 0; R_on is one series isolation switch
with its pad held at 0.8, 0.9 and 1.0 V; τ is pad to slicer side from the −3 dB frequency with
the slicer load (40 fF of wire and four 8 fF slicer inputs a side); leak is the peak
differential at the slicer side with cal = 1 and the far end sending. The plan asks R_on ≤ 100 Ω
at ss and leak ≤ 1 mV, and budgets τ at 10 ps.

| corner | R (Ω) | R_on 0.8 / 0.9 / 1.0 V (Ω) | τ (ps) | leak (mV) | vcm (V) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 100.0 | 19.9 / 30.5 / 66.6 | 5.2 | 0.092 | 0.900 |
| ss_105C_1v71 | 124.6 | 42.8 / 85.6 / 228 | 14.4 | 0.166 | 0.900 |
| ff_n40C_1v89 | 82.0 | 10.4 / 13.4 / 19.9 | 2.3 | 0.041 | 0.900 |
| ss_n40C_1v71 | 109.5 | 35.1 / **143.5** / **1518** | **23.5** | 0.170 | 0.900 |
| ff_105C_1v71 | 93.3 | 26.4 / 40.7 / 79.3 | 6.8 | 0.066 | 0.900 |
| ss_027C_1v80 | 87.8 | 24.5 / 42.6 / 121 | 7.3 | 0.124 | 0.900 |
| ff_027C_1v80 | 114.7 | 16.3 / 22.7 / 39.8 | 3.9 | 0.062 | 0.900 |

- At ss_n40C_1v71 the series switch misses the plan's 100 Ω (143.5 Ω at 0.9 V, 1.5 kΩ at the top
  of a 100 mV swing) and τ is 23.5 ps; at ss_105C_1v71 τ is 14.4 ps against the plan's 10 ps.
  Five attempts on copies of the cell follow (`term-switch-ss-cold`, `term-switch-rc-ss` on the
  pending list). The third, a switched p-well, meets both at every corner run.
- The termination is poly alone and follows the resistor corner and the temperature: 82 to 125 Ω
  across these corners. No limit holds it; the lane's eye rows at ss and ff carry its effect.
  Its effect on the budget's loss entry is isolated below.

### Attempts on the series switch

Each attempt is a copy of `spice/term.sp` with one change, run through `bench/blocks/term_tb.sp`
with the corner's header from `bench/hand/header.sh` (hand runs on commit 4680d51, schematic,
outside CI; the copies are not in the repository). Figures are at ss_n40C_1v71 and then at
ss_105C_1v71, with the columns of the table above.

| attempt | change from `spice/term.sp` | R_on 0.8 / 0.9 / 1.0 V (Ω) | τ (ps) | leak (mV) |
|---|---|---|---|---|
| product | none | 35.1 / **143.5** / **1518**; 42.8 / 85.6 / 228 | **23.5**; **14.4** | 0.170; 0.166 |
| 1, low-Vt pfet | the pfets pfet_01v8_lvt w = 20, l = 0.35 | 34.8 / **130.3** / **554**; 41.7 / 81.4 / 208 | **22.9**; **14.9** | 0.171; 0.168 |
| 2, wider nfet | the nfets 150 µm (15 fingers) | 23.4 / 96.3 / **1118**; 28.6 / 58.1 / 166 | **19.4**; **12.2** | 0.304; 0.300 |
| 3, switched p-well | each nfet in its own p-well over deep n-well at vdd; an nfet_01v8_lvt 2/0.15 (gate cal_b) ties the well to its pad while cal = 0, one of 60/0.15 (gate cal) to vss while cal = 1 | 21.0 / 41.2 / 169; 30.9 / 47.4 / 90.2 | 7.0; 8.4 | 0.454; 0.630 |
| 4, switched p-well and low-Vt pfet | attempt 3 with the pfets of attempt 1 | 20.9 / 40.0 / 140; 30.4 / 46.1 / 86.9 | 7.4; 8.9 | 0.457; 0.633 |
| 5, boosted gate | the nfets' gate at vdd + 0.9 V while cal = 0, from an ideal source | 6.6 / 6.9 / 7.3; 10.8 / 11.3 / 12.1 | 1.2; 2.1 | 0.170; 0.166 |

Attempt 3 at the other corners (R_on 0.8 / 0.9 / 1.0 V, τ, leak): tt_027C_1v80 16.3 / 21.7 /
34.3 Ω, 3.8 ps, 0.26 mV; ff_n40C_1v89 9.2 / 11.2 / 14.8 Ω, 1.9 ps, 0.09 mV; ff_105C_1v71 22.0 /
29.9 / 47.5 Ω, 5.2 ps, 0.22 mV; ss_027C_1v80 18.9 / 26.4 / 46.0 Ω, 4.6 ps, 0.38 mV; ff_027C_1v80
14.1 / 18.0 / 26.0 Ω, 3.1 ps, 0.16 mV.

- Attempts 1 and 2 fail for one reason: at −40 °C the nfet's threshold under 0.9 V of
  source-body bias leaves almost no overdrive from 1.71 V of gate. A pfet at mid-rail adds little
  even at low Vt, and more nfet width brings its own capacitance.
- Attempt 3 takes the source-body bias away: with the well at its pad, R_on at 0.9 V falls to
  41 Ω at ss_n40C_1v71, and the drain junction's capacitance goes to the pad, not to ground.
  It is the only
  attempt that meets R_on ≤ 100 Ω at 0.9 V, τ ≤ 10 ps and leak ≤ 1 mV at every corner of the
  table above. The well must go to vss during calibration: tied to the pad for good, the
  junctions couple the pads to inp and inn with the switch off, and the leak was 91.8 mV. The
  well's switch to vss sets the leak: 2 µm gave 6.5 and 7.7 mV, 20 µm 1.03 and 1.48 mV, 60 µm
  0.45 and 0.63 mV (ss_n40C_1v71 and ss_105C_1v71).
- The well's junction to the deep n-well is a linear 58 fF in these runs, the kit diode's
  (sky130_fd_pr__model__parasitic__diode_pw2dn, 130 µm² and 46 µm, both guessed for a well around
  ten 10 µm fingers, no layout) capacitance at 0.8 V reverse bias, ss_n40C_1v71, from an ac run.
  It loads the pad, which τ (pad driven by an ideal source) does not see; the pulse runs below do.
- Attempt 5 needs a charge pump that is not designed, and its 2.6 to 2.8 V gate is more than a
  1.8 V device takes once the pads sit low (a far end off or in reset). It shows how much of the
  miss is gate drive; it is not a candidate as run.
- The lane's pulse sees little of any of this. The block runs' pulse run (`front_run` of
  `bench/lib/blockruns.py`: transmitter, channel, the term, 40 fF and the four schematic slicers)
  with the product and with attempt 3 gives main cursors of 129.4 and 129.1 mV, sums of the
  other cursors 0.19 and 0.27 mV at ss_105C_1v71, and 119.3 and 118.2 mV, 0.38 and 0.15 mV at
  ss_n40C_1v71. Taking τ from 23.5 to 7.0 ps moved the main cursor by −1.1 mV (the well's
  capacitance at the pad): at 1 Gb/s the channel, not τ, sets the pulse.

### The termination's resistance and the budget's loss entry

The budget (`doc/budget.md`) reads a loss and ISI of −104.5 mV at ff_n40C_1v89 against the
plan's −90 mV (Cirlock architecture, Budgets). The same pulse run at ff_n40C_1v89 on commit
4680d51 (schematic):

| run at ff_n40C_1v89 | R at the pads (Ω) | main cursor (mV) | other cursors (mV) | loss and ISI (mV) |
|---|---|---|---|---|
| product | 82.0 | 95.6 | 0.08 | **−104.5** |
| termination poly 1.22 times longer (l = 4.988 µm) | 100.0 | 110.7 | 0.12 | −89.4 |

The termination's resistance makes the whole miss: at tt's 100 Ω the main cursor is tt's
(110.8 mV) to 0.1 mV. The channel's DC resistance (80 Ω a line, 160 Ω for the pair) and the
transmitter's 100 Ω form a divider with it, so the main cursor is close to
400 mV · R / (100 Ω + 160 Ω + R) at every corner: 95.9 mV for 82 Ω, 111.1 mV for 100 Ω, 129.6 mV
for 124.6 Ω.

The same longer poly, kept at every corner, is the one attempt made at a mend (a resistor
choice): 121.9 Ω at tt_027C_1v80 and 152 Ω at ss_105C_1v71. The pulse run gives a loss and ISI of
−72.9 mV at tt_027C_1v80 (other cursors 0.19 mV), −53.2 mV at ss_105C_1v71 (0.39 mV) and
−89.4 mV at ff_n40C_1v89, so it meets the allocation at the three corners, by 0.6 mV at ff. It
no longer terminates the line in 100 Ω: the reflection coefficient is 0.10 at tt and 0.21 at
ss_105C_1v71. Here the reflection dies in the transmitter's matched 100 Ω after a 10 dB round
trip; a transmitter that is not matched would send it back as ISI.

For review, the allocation is the better place to change. The −90 mV is the channel's 5.24 dB
at exactly 100 Ω (200 mV · (1 − 10^(−5.24/20)) = 90.6 mV), so it holds nothing for the poly's
spread of −18 to +25 % across the corners (82 to 125 Ω). At ff_n40C_1v89 the half eye left is
89.5 mV against 50 mV, so the spread fits the eye. A trim code would need an absolute reference,
which the slice has none of (no precise resistor, and calibration measures offsets only), or a
production step; a higher poly gives up the match. The budget would carry the termination's
spread in its loss entry (−105 mV at ff_n40C_1v89) or as a line of its own (−15 mV).

## Slicer (`spice/slicer.sp`, decks `bench/blocks/slicer_tb.sp` and `slicer_trim.sp`)

Decisions are read at ±1 mV and ±10 mV, and at ∓1 mV right after ±250 mV (hysteresis);
"all 6 right" means 1, 0, 1, 0, 0, 1 in that order. Clock-to-q is at ±1 mV. The trim is found by
bisection at codes ±1 and ±31 (trims otherwise at code zero). The plan asks a range of ±50 mV.

| corner | decisions | clock-to-q rise / fall (ps) | trim LSB (mV) | trim range (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | all 6 right | 459 / 291 | 1.84 | +52.5 / −52.5 |
| ss_105C_1v71 | all 6 right | 595 / 393 | 1.71 | +47.2 / −47.3 |
| ff_n40C_1v89 | all 6 right | 356 / 215 | 2.15 | +61.9 / −61.9 |
| ss_n40C_1v71 | all 6 right | 632 / 393 | 1.27 | **+35.4 / −35.3** |
| ff_105C_1v71 | all 6 right | 410 / 260 | 2.27 | +67.6 / −67.6 |
| ss_027C_1v80 | all 6 right | 563 / 366 | 1.60 | **+43.6 / −43.6** |
| ff_027C_1v80 | all 6 right | 382 / 236 | 2.21 | +64.8 / −64.8 |

- The slicer decides every case right at every corner.
- The trim range falls short of ±50 mV at every slow corner, worst at ss_n40C_1v71 (±35.4 mV);
  ss_105C_1v71 was already listed (`slicer-trim-ss`). Scaling the large varactors up would move
  the LSB, the integrating nodes' load and the aperture at every corner, so it is not a small
  change; it stands on the pending list (`slicer-trim-ss-cold`) until the offset bench's
  mismatch run shows how much range the trim needs.
- Clock-to-q at ss_n40C_1v71 reaches 632 ps at 1 mV. The deserialiser retimes each slicer 1 UI
  after its clock, so about 370 ps remain for the flop's set-up there; the two blocks were not
  run together at that corner (the deserialiser deck takes its slicer outputs 150 ps after the
  clock).

### The drawn slicer

The same decks on the slicer's extraction (`bench/crossed.py --slicer build/extracted/slicer.spice`,
from `signoff extract signoff/slicer.toml slicer` on commit 82f3db8; its trim varactors are 1.4
times wider than in the table above). These are hand runs outside CI. The slicer deck drives ck
with 40 ps edges and loads q with its own capacitors, so its clock-to-q is not the figure of row
`slicer_decision` (125 ps clock ramp, a deserialiser flop's input and 10 fF).

| corner | decisions | clock-to-q rise / fall (ps) | trim LSB (mV) | trim range (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | all 6 right | 589 / 383 | 1.55 | +44.3 / −44.9 |
| ss_n40C_1v71 | all 6 right | 794 / 511 | 0.91 | **+26.8 / −24.6** |
| ss_027C_1v80 | all 6 right | 729 / 493 | 1.20 | **+35.0 / −33.6** |
| ff_105C_1v71 | all 6 right | 519 / 332 | 1.98 | +57.2 / −57.4 |
| ff_027C_1v80 | all 6 right | 486 / 305 | 1.95 | +55.3 / −55.6 |

- The drawn slicer decides every case right at every crossed corner run.
- Its trim range shrinks more at slow, cold corners than the schematic's did: ±25 mV at
  ss_n40C_1v71 (`signoff/pending`: `slicer-trim-ss-cold`).
- Clock-to-q at ss_n40C_1v71 reaches 794 ps at 1 mV. That leaves about 200 ps of the UI to the
  deserialiser flop that retimes the slicer. The slicer and the deserialiser were not run
  together at that corner.

### Why the trim range falls at slow, cold corners

Hand runs of `bench/blocks/slicer_trim.sp` on commit 4680d51, schematic (`spice/slicer.sp`,
varactors 1.4 times the first widths), each with one corner setting moved from tt_027C_1v80
(headers from `bench/hand/header.sh` with the temperature or supply changed; ss_027C_1v80 here
has high passives, which the slicer does not use). The offset per fF is the offset at code zero
with an ideal 5 fF capacitor added on xp alone; I/gm is the input pair's (nfet_01v8_lvt 4/0.15)
at the start of integration, an operating point at 0.9 V gate, 50 mV source and 1.2 V drain.

| corner | trim range (mV) | against tt | offset per fF on xp (mV) | pair's I/gm (mV) | pair's Vt (V) |
|---|---|---|---|---|---|
| tt_027C_1v80 | +58.8 / −58.7 | 1.00 | 8.00 | 167 | 0.548 |
| tt, −40 °C, 1.80 V | +52.8 / −53.0 | 0.90 | 7.21 | 139 | 0.623 |
| tt, 27 °C, 1.71 V | +55.5 / −55.4 | 0.94 | not run | not run | not run |
| ss, 27 °C, 1.80 V | +48.3 / −47.9 | 0.82 | 6.45 | 126 | 0.612 |
| ss, −40 °C, 1.80 V | +42.3 / −41.9 | 0.72 | not run | not run | not run |
| ss_n40C_1v71 | +38.1 / −38.6 | 0.65 | 5.28 | 101 | 0.683 |

- The varactors give the same capacitance step at every corner: the bit-4 unit (nfet_01v8
  1.175/0.29) is 3.07 fF on and 1.07 fF off at tt_027C_1v80 and 3.06 and 1.06 fF at ss_n40C_1v71,
  with its gate at vdd (ac runs).
- What falls is the input that a capacitance step is worth. A fixed 5 fF on xp moves the offset
  by 0.66 of its tt value at ss_n40C_1v71, the range by 0.65, and the two agree at each corner
  run. The pair discharges xp and xn until the cross-coupled nfets turn on; a capacitance
  imbalance ΔC/C is balanced by a current imbalance of the same fraction, which takes an input
  of (ΔC/C)·(I/gm). Slow and cold raise the low-Vt threshold from 0.55 to 0.68 V, so at the
  fixed 0.9 V common mode the pair runs closer to threshold and I/gm falls from 167 to 101 mV;
  the lower supply takes another 9 %.
- So the range of a capacitive trim follows the pair's overdrive. More varactor raises it at
  every corner alike (its LSB and its load too), and on the drawn slicer wider units level off
  (`slicer-trim-extracted`). A trim that is a voltage at the input, or a common mode with more
  overdrive, would not fall this way; neither was run. Whether ±25 mV is enough at
  ss_n40C_1v71 depends on the raw offset there, which no mismatch run has measured.
- Since measured (`doc/offset.md`, The slow corners): the raw offset's sigma is 9.2 mV there,
  and the block runs' trim table gave ±32.2 mV, short of ±4.5 sigma. Bit 4 now also switches a
  current, whose offset rises when cold: ±49.0 mV there (`doc/failures.md` for the attempts).

The three recorded varactor attempts (`slicer-trim-extracted`) were judged at tt only. The
schematic deck cannot tell the first two apart: they differ in the varactor column's wiring,
which the schematic does not carry, and both use the 1.0 times varactors. So each commit's
`layout/slicer.py` was drawn again and extracted (`signoff extract signoff/slicer.toml slicer`,
in a copy of that commit), and the same deck run on it:

| attempt | commit | tt_027C_1v80 (mV) | ss_n40C_1v71 (mV) | LSB at ss_n40C_1v71 (mV) |
|---|---|---|---|---|
| 1, compact redraw, varactors 1.0 times | e3cae24 | +37.7 / −37.9 | **+23.7 / −22.8** | 0.44 |
| 2, shorter varactor column | f69906d | +39.5 / −39.6 | **+24.5 / −25.1** | 0.94 |
| 3, varactors 1.4 times wider | ddb8ecf | +44.0 / −44.6 | **+26.5 / −24.3** | 0.91 |
| the drawn slicer now | e52c243 (the same at 4680d51) | +44.3 / −44.9 | **+26.8 / −24.6** | 0.91 |
| schematic, varactors 1.0 times | e3cae24, f69906d | +52.3 / −52.3 | **+35.4 / −35.3** | 1.27 |
| schematic, varactors 1.4 times | 4680d51 | +58.8 / −58.7 | **+38.1 / −38.6** | 1.63 |

- Every attempt keeps about 0.6 of its tt range at ss_n40C_1v71 (0.57 to 0.63 extracted, 0.65
  to 0.68 schematic); the best is the drawn slicer now, +26.8 / −24.6 mV. The drawn slicers lose
  a little more than the schematic, and the 1.4 times ones turn asymmetric (offset at code zero
  −0.8 mV); not isolated by a run.
- Attempt 1's codes ±1 move the offset by 0.44 mV at ss_n40C_1v71 (1.33 mV at tt); not isolated
  by a run.

## Divider and deserialiser (`spice/clkdiv2.sp`, `spice/deser4.sp`, deck `bench/blocks/deser_tb.sp`)

Errors count both deserialisers over 33 frames of 4 bits (PRBS7 data, and a shifted PRBS7 on
the edge samples). The q window is the earliest change of any q after clk250's rising edge and
the latest before it (the logic captures on that edge). Frame margins are the retiming flops'
latest change before clk250's falling edge (set-up) and their next change after it (hold); the
divider delay runs from ck0's rising edge to clk250's.

| corner | errors | q changes after / before the rise (ns) | frame set-up / hold, data (ns) | frame set-up / hold, edge (ns) | ck0 to clk250 (ps) | result |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0 of 264 | 2.28 / 1.66 | 1.17 / 0.78 | 0.67 / 1.28 | 273 | pass |
| ss_105C_1v71 | 0 of 264 | 2.34 / 1.58 | 1.23 / 0.69 | 0.73 / 1.19 | 369 | pass |
| ff_n40C_1v89 | 0 of 264 | 2.18 / 1.78 | 1.13 / 0.83 | 0.63 / 1.33 | 209 | pass |
| ss_n40C_1v71 | 0 of 264 | 2.03 / 1.88 | 1.23 / 0.68 | 0.73 / 1.18 | 364 | pass |
| ff_105C_1v71 | 0 of 264 | 2.21 / 1.73 | 1.16 / 0.80 | 0.66 / 1.30 | 248 | pass |
| ss_027C_1v80 | 0 of 264 | 2.31 / 1.62 | 1.21 / 0.72 | 0.71 / 1.22 | 334 | pass |
| ff_027C_1v80 | 0 of 264 | 2.20 / 1.76 | 1.14 / 0.82 | 0.64 / 1.32 | 229 | pass |

- Both blocks work at every corner; the narrowest q window is 1.58 ns before the rise at
  ss_105C_1v71 and the least frame margin 0.63 ns (edge set-up at ff_n40C_1v89).
- The table comes from the deck with ideal edge samples. Since e877ffe the deck takes its edge
  samples from two slicers deciding ±1 mV; its runs and the late edge decisions are in
  `doc/clocks.md` (no late decision at any corner run; with the extracted slicer 22 edge errors
  at each slow corner run, wrong +1 mV decisions).
- Junction areas (design review D4) moved the tt figures: ck0 to clk250 from 244 to 273 ps,
  the q window before the rise from 1.72 to 1.66 ns, after it from 2.23 to 2.28 ns (the same
  deck before and after the change).

## DCO (`spice/dco_array.sp`, `dco_ring.sp`, `clkbuf.sp`, bench `dco`)

You run the DCO's law at every crossed corner with `make dco-crossed` (bench `dco`, the DC array
currents composed with the ring's f(I); Cirlock architecture, DCO). The design is the quiet array
(`doc/dco.md`: one degenerated PMOS diode whose width is the band, one leg, the ladder hung from
the diode) of commit 3335e51, with the ring at twice its widths and the clock buffer extracted:
the run was `SIGNOFF_NETLIST=... make dco-crossed`, the netlist being signoff's extraction of the
ring (the drawing of c0d2dd0) and of the buffer with `spice/dco_array.sp`, and the hand header
of `bench/hand/header.sh` at each corner. The three signed-off corners come from `signoff sim
signoff/cirlock.toml dco --corner CORNER` on the same commit. The CPU column is each run's
ngspice CPU time.

| corner | band of 500 MHz | code | margin (%) | max fine step (%) | max / median | least overlap (fine steps) | least fine range (%) | proportional step (fine steps) | range (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 3 | 43.4 | 3.09 | 0.158 | 1.03 | **8.8** | 9.8 | 0.55 | 368.1-693.9 | 97 |
| ss_105C_1v71 | 7 | 38.1 | 3.62 | 0.151 | 1.03 | **8.1** | **9.3** | 0.51 | 280.2-518.1 | 119 |
| ff_n40C_1v89 | 0 | 19.1 | 2.79 | 0.166 | 1.04 | **9.2** | 10.2 | 0.53 | 486.0-936.9 | 107 |
| ss_n40C_1v71 | 6 | 26.6 | 4.71 | 0.197 | 1.03 | **7.9** | 12.1 | 0.50 | 264.8-585.5 | 134 |
| ff_105C_1v71 | 3 | 53.9 | 1.31 | 0.147 | 1.05 | **9.6** | **8.0** | 0.58 | 371.7-654.6 | 115 |
| ff_105C_1v89 | 2 | 48.2 | 2.15 | 0.146 | 1.04 | **9.6** | **8.6** | 0.58 | 403.5-716.7 | 109 |
| ss_105C_1v71_rclow | 5 | 53.2 | 1.36 | 0.144 | 1.04 | **7.6** | **8.0** | 0.51 | 324.0-576.4 | 111 |
| ff_n40C_1v89_rchigh | 2 | 10.9 | 1.71 | 0.177 | 1.03 | **9.3** | 10.7 | 0.53 | 413.7-823.2 | 105 |

Every corner is monotonic, holds 500 MHz 1.31 % or more inside a band and keeps its fine step
within 0.2 %. Bold figures miss the plan's rule (design review R1: at least 12 fine steps of
overlap, a fine range of at least 9.5 %): the fine step was made 4.5 % smaller to bring
ss_n40C_1v71 from 0.208 % to 0.197 % (the diode's 1/gm, a quarter of the reference's resistance,
falls when cold; `doc/failures.md`), and the hot corners' fine range fell with it. The ring's
mismatch was not run again on the ring at twice its widths.

### The array before the quiet array

The NMOS double mirror and its band legs, every figure schematic (the ring not yet drawn); the three signed-off corners from `signoff sim signoff/cirlock.toml dco --corner CORNER`,
the crossed ones from one run of `bench/dco.py --workers 2` with the hand header:

| corner | band of 500 MHz | code | margin (%) | max fine step (%) | max / median | least overlap (fine steps) | least fine range (%) | proportional step (fine steps) | range (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 3 | 53.7 | 1.53 | 0.165 | 1.03 | 14.2 | 10.4 | 0.64 | 365.0-690.7 | 152 |
| ss_105C_1v71 | 7 | 43.4 | 3.01 | 0.159 | 1.04 | 12.3 | 9.9 | 0.59 | 273.8-515.1 | 143 |
| ff_n40C_1v89 | 0 | 19.6 | 3.06 | 0.173 | 1.03 | 15.6 | 10.8 | 0.49 | 484.7-925.3 | 145 |
| ss_n40C_1v71 | 5 | 55.2 | 1.47 | 0.199 | 1.03 | 14.4 | 12.3 | 0.59 | 287.3-606.6 | 156 |
| ff_105C_1v71 | 4 | 36.6 | 4.10 | 0.155 | 1.03 | 12.5 | 9.6 | 0.54 | 351.7-645.8 | 134 |
| ff_105C_1v89 | 3 | 24.3 | 3.55 | 0.155 | 1.03 | 13.3 | 9.8 | 0.56 | 387.0-707.4 | 132 |
| ss_105C_1v71_rclow | 6 | 6.8 | 0.97 | 0.153 | 1.04 | **11.9** | **9.2** | 0.35 | 317.1-582.0 | 138 |
| ff_n40C_1v89_rchigh | 2 | 18.9 | 3.12 | 0.179 | 1.03 | 15.7 | 11.1 | 0.62 | 413.6-804.1 | 168 |

The margin is 500 MHz's distance to the nearer end of the best band's fine range, in % of
500 MHz (locked row `dco_band`: at least 0.5 % at the three signed-off corners). The range of
every crossed corner lies inside the range between the signed-off ss and ff corners (273.8 to
925.3 MHz), and 500 MHz lies 3.0 % (of 500 MHz) below the top of the slowest corner's range and
3.1 % above the bottom of the fastest's. At ss_105C_1v71 with low passives 500 MHz falls between
two bands (0.97 %, within the 11.9-step overlap); everywhere else the margin is 1.47 % or more.
The ring's mismatch: 20 seeded mismatch samples of dco_ring and clkbuf at the 500 MHz current at
typical (`bench/dco_ring_mismatch.py`, seeds 1 to 20) spread the frequency by 0.49 % (one sigma),
0.96 % at worst; that run was made before the mends and not repeated (the mends leave the ring
and clkbuf as they were).

Bold figures miss a rule of the plan (design review R1: at least 12 fine steps of overlap, a fine
range of at least 9.5 %). The limit that the specification sets at the signed-off corners, a fine
step of at most 0.2 %, is now met at every crossed corner.

### Before the mends

The first centred DCO, the same runs (bench `dco`, hand header; its three signed-off corners were
run again on that design and gave the same figures to the printed digits):

| corner | max fine step (%) | max / median | least overlap (fine steps) | least fine range (%) | margin (%) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.168 | 1.04 | 14.9 | 10.5 | 1.65 |
| ss_105C_1v71 | 0.165 | 1.08 | 12.7 | 10.0 | 2.63 |
| ff_n40C_1v89 | 0.183 | 1.06 | 17.1 | 11.2 | 2.50 |
| ss_n40C_1v71 | **0.214** | 1.08 | 16.6 | 12.8 | 3.19 |
| ff_105C_1v71 | 0.160 | 1.12 | **9.9** | **9.2** | 2.15 |
| ff_105C_1v89 | 0.158 | 1.07 | 12.8 | 9.7 | 4.43 |
| ss_105C_1v71_rclow | 0.158 | 1.16 | **7.7** | **8.6** | 2.41 |
| ff_n40C_1v89_rchigh | **0.249** | 1.31 | 20.4 | 12.4 | 2.15 |

### Attempts on the fine step and the overlap

Each attempt is a change to a copy of `dco_array.sp` under `build/`, run with `bench/dco.py
--workers 2` and the hand header at the corner (schematic). The ring and clkbuf are unchanged.

| attempt | change | corner | max fine step (%) | least overlap (fine steps) | least fine range (%) |
|---|---|---|---|---|---|
| A | each fine cell a 0.84 um switch and a poly resistor (0.35 um wide, 244-417 um) of the static PMOS cell's resistance at typical | ff_n40C_1v89_rchigh | 0.185 | 17.2 | 11.6 |
| | | ss_n40C_1v71 | 0.205 | 15.5 | 12.6 |
| | | ff_105C_1v71 | 0.152 | 11.4 | 9.49 |
| | | ss_105C_1v71_rclow | 0.150 | 11.0 | 9.1 |
| | | tt_027C_1v80 | 0.167 | 14.5 | 10.5 |
| B | A, with MN1 and MN2 16 um wide instead of 4 (a smaller 1/gm in series with R_ref), the ladder's poly (RB, RS, RPQ and the cells) 1.086 times longer and RM 184.4 um, for the same I_ref and fine range at typical | ss_n40C_1v71 | 0.199 | 14.4 | 12.3 |
| | | ff_n40C_1v89_rchigh | 0.179 | 15.6 | 11.1 |
| | | ff_105C_1v71 | 0.155 | 12.5 | 9.6 |
| | | ss_105C_1v71_rclow | 0.153 | 11.9 | 9.2 |
| | | tt_027C_1v80 | 0.165 | 14.2 | 10.4 |
| C | B, with MN1 and MN2 64 um wide and 1.68 um cell switches (the transistors' share of the reference smaller still), ladder 1.17 times longer, RM 204.4 um | ss_105C_1v71_rclow | 0.153 | 11.9 | 9.2 |
| | | ff_105C_1v71 | 0.155 | 12.4 | 9.6 |
| | | ss_n40C_1v71 | 0.197 | 14.0 | 12.2 |
| | | tt_027C_1v80 | 0.164 | 13.8 | 10.3 |

B is the design now in `spice/dco_array.sp` (the table at the top, with the cells' poly set from their size as
233.8 × lsw + 69.7 um, which differs from B's per-cell lengths by at most 0.2 % of a cell). It
meets the 0.2 % fine step at both corners that missed it and the overlap at ff_105C_1v71. What
is left is ss_105C_1v71 with low passives: 11.9 fine steps of overlap and a fine range of 9.2 %.

Why the last miss stays. In current, at a held vring of 1.0 V, the fine range of band 3 is 18.98 %
of the ring current at typical, 18.28 % at ss_105C_1v71 with low passives and 18.95 % at
ss_n40C_1v71 (DC operating points of B's array). Both are slow-transistor corners; only
temperature tells them apart. The ring's f(I) exponent is 0.65 to 0.77 at ss_n40C_1v71 against
0.57 to 0.63 at typical, so the cold corner's fine step in frequency sits at 0.199 % and cannot
grow, while the hot one needs about 3 % more fine range for 9.5 %. A fine step that grows with
temperature relative to the reference would do it; no like pair of resistors gives that (the
kit's res_high_po, tried for RM in DC operating points, moves with the corners differently from
res_generic_po: against typical, the fine range came out 7.6 % larger at the hot corner but also
5.3 % larger at the cold one). The mend left is a ring whose f(I) exponent moves less with
temperature.

### Attempts on the band hand-off kick

Bench `dco_time`'s hand-off run alone (its deck, its settle and its kick measure from
`bench/dco_time.py`) on a copy of the cells, with the law from bench `dco` on the same copy, at
both directions: up is band b code 59 to band b+1, down is band b+1 code 4 to band b; b is the
band of 500 MHz (bench `dco_time` runs up at tt and ff and down at ss). Schematic. Kicks in ps,
negative when the edges come early.

| attempt | change | tt up | tt down | ff up | ff down | ss up | ss down |
|---|---|---|---|---|---|---|---|
| none (B's array: legs switched at once) | | -135.5 | +45.7 | | | | +60.7 |
| K1 | each band leg's switch gate through 18 kohm of poly (110 um) into about 0.1 pF of MIM | +5.1 | -71.5 | -8.5 | | | -149.6 |
| K2 | K1, with a small PMOS pull-up (0.55 um, from the decoder's inverse) so that a leg turns off fast | +7.2 | +5.1 | -7.1 | -18.5 | +88.9 | -8.5 |
| K3 | K2 with 15.6 kohm (95 um) | -8.0 | +6.4 | -18.2 | -26.5 | +75.2 | -5.3 |

K3 is the design now in `spice/dco_array.sp`. A leg's turn-on comes through the RC, with the mirror's 1.8 ns; a turn-off
through the same RC came late (K1: -150 ps at ss, down), so it goes through the pull-up, about
0.5 ns. Bench `dco_time`'s own figures on it (`signoff sim ... dco_time`): -8.2 ps at tt, -5.2
ps at ss_105C_1v71 and -18.2 ps at ff_n40C_1v89, against -180, +59 and -146 ps before; the
other rows of bench `dco_time` stay met (law agreement 0.023, 0.096 and 0.041 fine steps, no
failed start, no glitch).

## The lane at the crossed corners

You run the whole transistor lane at the seven crossed corners with

    make lane-crossed [CORNERS="ss_n40C_1v71 ff_027C_1v80"] [JOBS=4]

The target makes what a fresh clone lacks (the venv and hand headers, the bit-level model, the
slicer's layout), extracts the slicer with `signoff extract signoff/cirlock.toml slicer`
(capacitance only: the file that a sign-off run simulates) and joins it with the other leaf
blocks' schematics into `build/crossed_lane/cells.spice`, in the order of a sign-off run's
`cells.spice`. Then it runs `bench/lane.py` at each corner as signoff's bench `lane` runs it at the
three signed-off ones: the block runs at the corner, the model trained on them to TRAINED, the DCO
start run at the model's codes, the model on from the handover, and 173.7 ns of the lane with the
logic in d_cosim behind one-threshold bridges; the word port is checked against the transmitted
PRBS7 and the lane's D0 phases are compared with the model's bit by bit. The supply is the corner
header's. JOBS lanes (default 4) run side by side under `nice -n 5` with at most JOBS ngspice
processes among them (`bench/lib/slot_exec.py`), each printing its progress under its corner's name.
Each corner's folder `build/crossed_lane/CORNER/` holds its decks, logs, raw files and the lane's
output `run.log`; `bench/pages/lane_table.py` reads the outputs into `build/crossed_lane/summary.md` and
fails on a missing or garbled corner and on a missed row.

The table is one run of `make lane-crossed JOBS=4` on commit f79ed58 (2026-12-21, by hand,
outside CI): the slicer extracted, every other block schematic; 10,715 CPU s for the seven
corners, 63 minutes on four cores beside other work. In that run the lanes' output file was also
the lane deck's ngspice log (doc/failures.md), so each corner's figures were read back from the
lines the runner printed and from the file's intact tail. A repeat of the same target on commit
8905bb1 (the output in its own file; bench/lane.py, the cells and the decks unchanged) printed
the same figures to the last digit, CPU aside, at ss_n40C_1v71, ss_027C_1v80 and
ss_105C_1v71_rclow. At the four ff corners it printed the same 47 figures of the block runs, the
model and the start run, and then the kernel's out-of-memory killer stopped their lane decks
(each holds about 1.3 GB; the machine's 23 GB, without swap, were shared with other runs), and
the target failed, as it must. ff_027C_1v80, the corner nearest the phase limit, ran again alone
through `bench/lane.py` with the same cells, header and slot limit, and printed the same figures
to the last digit, CPU aside.

| corner | errors | word errors / bits | eye height | eye width | margin, lane / model | model margin | model phase | energy per bit | DCO band / code | 500 MHz in the law | CPU, all / lane deck |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v71 | 0 of 128 | 0 / 128 | 226.1 mV | 0.97 UI | 113.3 / 116.8 mV | 3.04 % | 7.5 ps | 1.520 pJ | 5 / 55 | 5 / 55.2 | 1483 / 974 s |
| ff_105C_1v71 | 0 of 128 | 0 / 128 | 203.1 mV | 0.97 UI | 102.2 / 103.0 mV | 0.78 % | 19.1 ps | 1.735 pJ | 4 / 36 | 4 / 36.6 | 1526 / 1031 s |
| ss_027C_1v80 | 0 of 128 | 0 / 128 | 195.3 mV | 0.98 UI | 97.5 / 98.0 mV | 0.54 % | 5.8 ps | 1.769 pJ | 4 / 10 | 4 / 9.8 | 1475 / 976 s |
| ff_027C_1v80 | 0 of 128 | 0 / 128 | 236.5 mV | 0.97 UI | 119.2 / 119.9 mV | 0.61 % | 20.4 ps | 1.755 pJ | 4 / 12 | 4 / 13.0 | 1631 / 1128 s |
| ff_105C_1v89 | 0 of 128 | 0 / 128 | 203.2 mV | 0.96 UI | 101.9 / 102.4 mV | 0.54 % | 18.7 ps | 2.131 pJ | 3 / 24 | 3 / 24.4 | 1503 / 1069 s |
| ss_105C_1v71_rclow | 0 of 128 | 0 / 128 | 205.9 mV | 0.98 UI | 102.8 / 103.5 mV | 0.74 % | 12.1 ps | 1.671 pJ | 5 / 58 | 6 / 6.9 | 1338 / 927 s |
| ff_n40C_1v89_rchigh | 0 of 128 | 0 / 128 | 226.3 mV | 0.98 UI | 113.5 / 114.2 mV | 0.57 % | 4.5 ps | 1.890 pJ | 2 / 19 | 2 / 18.9 | 1758 / 1266 s |

Errors are d0-d3 at clk250's rising edges; word errors are the logic's 16-bit words at its word
port against the transmitted PRBS7. The margin is the smallest |v| at the lane's data sampling
instants, the lane's and the model's pulse superposition at the same instants; the model margin
is their difference against the lane's. The model phase is the rms difference of the lane's and
the model's D0 phases, matched by transmitted bit, over the checked words. Energy is the lane's
supplies (vdd and vddo, at the corner's voltage) over the checked bits, the logic apart. DCO band / code is the
model's at the handover, which the lane starts from; the law's column is where bench `dco`'s law
puts 500 MHz. CPU is the whole bench (block runs, model, start run, lane) and its lane deck alone.

- Every crossed corner meets every row that sign-off holds at its own corners: no error in 128
  bits and no word error in 128 word bits (at least 127), an eye of at least 100 mV and 0.6 UI
  (least 195.3 mV at ss_027C_1v80 and 0.96 UI at ff_105C_1v89), the model's margin within 20 %
  (worst 3.04 %, ss_n40C_1v71) and the model's phase at most 25 ps rms (worst 20.4 ps,
  ff_027C_1v80). The energy row holds at tt only; ff_105C_1v89 takes the most, 2.131 pJ.
- The two ff corners at 1.71 and 1.80 V come closest to the phase limit (19.1 and 20.4 ps). The
  lane starts 3.8 and 6.4 ps from the model's phase at the handover; from the first whole word to
  the last the model's D0 phase moves 24.6 and 29.5 ps earlier, the lane's 4.4 and 13.0 ps, and
  in the last two or three words the model votes to slow down where the lane votes to speed up.
  Not isolated by a run.
- The whole-word votes of lane and model agree in sign in 2 to 8 of the 9 words; the vote follows
  a few ps of phase. At ss_105C_1v71_rclow the lane samples 7 ps earlier than the model after the
  handover (205.7 against 212.6 ps) and votes to slow down in every word, the model to speed up in
  six; the two stay 12.1 ps rms apart and the lane makes no error. No row holds the votes at these
  corners (the sign runs are made at tt).
- At ss_105C_1v71_rclow the model starts in band 5 at code 58, where the law puts 500 MHz in
  band 6 at code 6.9: 500 MHz lies in the two bands' overlap (margin 0.97 %, the DCO's table
  above); the start run gave 500.34 MHz there.
- At ss_n40C_1v71 the lane runs with the series switch's 1.5 kohm at the top of the swing and the
  trim's smaller range (the block runs' trim table gives +32.1 / −32.2 mV, 1.09 mV a code). The
  lane's slicers have no mismatch (block runs' offset 0.34 mV); the model trained them to codes
  −2, −1, +1 and 0 there, and to 0 at every other crossed corner.

Since the four-corner table of bc50c88 (cells of the CI run of 11ffb73), the DCO's mends, the
logic on one clock, the word check and the model's trajectory came in: the eyes moved by at most
0.6 mV, and the DCO starts at the mended law's codes (ss_n40C_1v71 band 5 code 55 for 46,
ff_027C_1v80 band 4 code 12 for band 3 code 53).
