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
(design review D1: mirror diode MP1 and RFIX 6 % larger, the law 3.2 % slower than the first cut).
Every figure below is schematic, from one run of `bench/dco.py` at the corner; the CPU column is
that run's ngspice CPU time.

| corner | band of 500 MHz | code | margin (%) | max fine step (%) | max / median | least overlap (fine steps) | least fine range (%) | proportional step (fine steps) | range (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 3 | 53.0 | 1.65 | 0.168 | 1.04 | 14.9 | 10.5 | 0.60 | 364.9-691.5 | 109 |
| ss_105C_1v71 | 7 | 46.0 | 2.63 | 0.165 | 1.08 | 12.7 | 10.0 | 0.57 | 272.6-513.2 | 116 |
| ff_n40C_1v89 | 0 | 15.2 | 2.50 | 0.183 | 1.06 | 17.1 | 11.2 | 0.44 | 487.5-933.9 | 116 |
| ss_n40C_1v71 | 5 | 46.8 | 3.19 | **0.214** | 1.08 | 16.6 | 12.8 | 0.51 | 290.6-616.7 | 150 |
| ff_105C_1v71 | 4 | 48.6 | 2.15 | 0.160 | 1.12 | **9.9** | 9.2 | 0.57 | 346.8-634.3 | 142 |
| ff_105C_1v89 | 3 | 30.8 | 4.43 | 0.158 | 1.07 | 12.8 | 9.7 | 0.56 | 383.5-700.4 | 136 |
| ss_105C_1v71_rclow | 6 | 20.0 | 2.41 | 0.158 | 1.16 | **7.7** | 8.6 | 0.39 | 312.5-570.1 | 155 |
| ff_n40C_1v89_rchigh | 1 | 51.2 | 2.15 | **0.249** | 1.31 | 20.4 | 12.4 | 0.75 | 419.2-824.8 | 164 |

The margin is 500 MHz's distance to the nearer end of the best band's fine range, in % of
500 MHz (locked row `dco_band`: at least 0.5 % at the three signed-off corners). The range of
every crossed corner lies inside the range between the signed-off ss and ff corners (272.6 to
933.9 MHz), and 500 MHz lies at least 2.15 % inside a band at every corner, crossed ones
included. The ring's mismatch takes little of that: 20 seeded mismatch samples of dco_ring and
clkbuf at the 500 MHz current at typical (`bench/dco_ring_mismatch.py`, seeds 1 to 20) spread the
frequency by 0.49 % (one sigma), 0.96 % at worst.

Bold figures miss a limit that the specification sets at the signed-off corners (0.2 % fine
step) or a rule of the plan (design review R1: at least 12 fine steps of overlap, a fine range of
at least 9.5 %). They are recorded here with their cause; none is mended yet.

| corner | what is missed | cause | mend |
|---|---|---|---|
| ss_n40C_1v71 | fine step 0.214 % (0.2 %) | the ring's f(I) is steeper when slow and cold (vring closer to the low-Vt threshold): every percentage step grows with it, the band steps to 9.3-9.5 % and the fine range to 12.8-13.5 % | open: a ring whose f(I) exponent moves less with temperature. A fine step 7 % smaller would meet 0.2 % here but cut the overlap at ff_105C_1v71 to about 6 steps, below the hand-off's codes 4 and 59 |
| ff_n40C_1v89_rchigh | fine step 0.249 %, largest step 1.31x the median (fine range 12.4-12.9 %) | the fine cells are static PMOS and the row-to-row elements poly: strong PMOS against high-resistance poly moves the ladder's fixed point and enlarges the step; the band steps stay at 8.2-8.5 % | open: cells whose resistance is poly as well (a poly resistor behind each cell's switch), so that the ladder is a ratio of like resistors |
| ss_105C_1v71_rclow | overlap 7.7 fine steps (12), fine range 8.6-9.0 % (9.5 %) | the same ratio the other way: weak PMOS against low-resistance poly shrinks the fine range while the band steps stay at 7.6-7.8 % | the same as above |
| ff_105C_1v71 | overlap 9.9 fine steps (12) | the ring's f(I) is flatter when fast and hot, so the fine range falls to 9.2-9.5 % against band steps of 7.5-7.9 % | the same as for ss_n40C_1v71 |

The fault that the crossed corners could hide, a band that does not hold 500 MHz, does not
occur: the centring leaves 2.15 % or more at every corner listed.
