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

## DCO

From bench `dco`.
