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

All figures below are schematic (hand-written SPICE of the blocks, junction areas on every
device), from one run of `bench/crossed.py` over the seven corners of 2026-12-20, 28 runs,
none failed. Every deck feeds its block from ideal bench sources (the deserialiser deck also its
clocks and slicer outputs, 150 ps after each clock); no lane ran at the crossed corners.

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
  of a 100 mV swing) and τ is 23.5 ps. No small change mends it: a low-Vt pfet (l = 0.35 µm) gave
  130 Ω and 554 Ω, a 150 µm nfet 96 Ω and 1.1 kΩ with τ 19.2 ps. It stands on the pending list
  (`term-switch-ss-cold`). Whether the lane's eye closes there is not run.
- The termination is poly alone and follows the resistor corner and the temperature: 82 to 125 Ω
  across these corners. No limit holds it; the lane's eye rows at ss and ff carry its effect.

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
- Junction areas (design review D4) moved the tt figures: ck0 to clk250 from 244 to 273 ps,
  the q window before the rise from 1.72 to 1.66 ns, after it from 2.23 to 2.28 ns (the same
  deck before and after the change).

## DCO (`spice/dco_array.sp`, `dco_ring.sp`, `clkbuf.sp`, bench `dco`)

You run the DCO's law at every crossed corner with `make dco-crossed` (bench `dco`, the DC array
currents composed with the ring's f(I); Cirlock architecture, DCO). The design is the centred DCO
(design review D1) with three mends recorded below: fine cells of poly behind their switches,
mirror diodes MN1 and MN2 four times wider with the ladder rescaled, and filtered band-leg gates.
Every figure below is schematic. The three signed-off corners come from `signoff sim
signoff/cirlock.toml dco --corner CORNER`, the crossed ones from one run of `bench/dco.py
--workers 2` at the corner with the hand header of `bench/hand/header.sh`; the CPU column is that
run's ngspice CPU time.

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
