# Cirlock

Cirlock is a 1.0 Gb/s NRZ receiver slice for chiplet links on SKY130 at 1.8 V ±5 %, −40 to
105 °C. It takes a differential signal from the pads of a 25 mm organic-package trace to a 16-bit
word at 62.5 MHz. The path runs through a 100 Ω termination, four half-rate StrongARM slicers with
offset-trim DACs and two 1:4 deserialisers. Its clock comes from an all-digital bang-bang CDR built
around a digitally controlled ring oscillator (DCO) with 3-bit bands, a 6-bit segmented-thermometer
fine array and eight proportional cells. The loop's logic is synthesisable SystemVerilog; it
calibrates the slicers' offsets, acquires the frequency against a 15.625 MHz reference, locks the
phase and keeps the lane trained across DCO bands. A C++ bit-level model runs the same logic,
Verilated, for training and long runs. The slicer with its trim DAC, the DCO's ring and its clock
buffer are drawn (`layout/slicer.py`, `layout/dco_ring.py`, `layout/clkbuf.py`, DRC and LVS
clean), and every bench of the lane simulates their extractions.

```
 bench TX ──25 mm coupled RLGC──┐ padp/padn (200 fF each)        aggressor PRBS on the next trace
                                ▼
   term: 2x50 Ω res_generic_po to vcm at the pads │ series isolation switches │ cal short to vcm
                                │ inp/inn
        ┌────────────┬──────────┴─┬────────────┐
     slicer D0    slicer E90   slicer D180   slicer E270     StrongARM + SR latch, 6-bit trim
        │ ck0         │ ck90       │ ck180       │ ck270
        └──deser4 (data)──┘  └──deser4 (edge)──┘             1:4 per type; clk250 from clkdiv2
                 │ d4[3:0], e4[3:0] launched on clk250 falling, captured on its rising edge
        rx_logic (SystemVerilog): 250 MHz register stage → 16b words @62.5 MHz, PRBS7 checker
          vote → integrator(C_INT) → ΔΣ → row/col ─┐  prop(C_PROP) ─┐  band ─┐  trims, cal, dco_rst
          offset_cal, freq_detect (refclk), sequencer, watchdog, registers
                                                   ▼                ▼        ▼
   vddo ─ dco_array (PMOS cell array + poly ladder set I_ref; mirror legs = 3b bands) → vring
              → dco_ring (2-stage pseudo-differential, 4 phases, dco_rst hold) → clkbuf → ck0..ck270
```

## Getting started

On a machine with the SKY130 kit (`$PDK_ROOT`), ngspice, Icarus Verilog, Verilator, Magic,
netgen, KLayout's Python module and `signoff`, these two commands set up what they need (a
Python venv under `build/`, the hand-run headers, the model and the drawn blocks' layouts) and run:

| command | what you get | time |
|---|---|---|
| `make lane` | the transistor lane at tt_027C_1v80, its progress as it runs, its figures and `doc/eye_tt.png` | about 30 CPU minutes |
| `make test` | the project's tests and the four sign-off runs at every corner, then the pending list; what `.ci/run` runs | 29 to 33 minutes on 8 cores (28 min 47 s and 32 min 33 s in the clean-clone CIs of f60cf28 and f2470ae) |

## What the specification asks

The far-end transmitter is a bench model: 400 mVppd into 100 Ω from 50 Ω a side, 80 ps edges,
200 fF of pad capacitance, through 25 mm of coupled trace that is 5 dB down at 500 MHz, with a PRBS
aggressor on the next trace. The limits are locked in `signoff/cirlock.limits.toml`.

| requirement | limit | judged on |
|---|---|---|
| errors over 127 bits of PRBS7 at 1.0 Gb/s, every corner | 0 | transistor lane, logic in the loop (each block extracted once drawn) |
| errors at the receiver's word port (word[15:0] on word_clk) over at least 127 bits, every corner | 0 | transistor lane, logic in the loop |
| differential eye at the sampler input, every corner | ≥ 100 mV and ≥ 0.6 UI | transistor lane |
| residual slicer offset after trim, 30-sample mismatch run | ≤ 12 mV | extracted slicer |
| DCO: monotonic, fine step, 500 MHz inside a band | no falling step, ≤ 0.2 %, ≥ 0.5 % inside | ring and buffer extracted, array schematic |
| lock at ±300 ppm over 10^7 bits, 2 ps rms random jitter | 0 errors | model (an estimate) |
| reset to trained (calibration, acquisition, lock) | ≤ 200 µs | model |
| energy per bit at typical, DCO and clock buffers included, logic apart | ≤ 20 pJ | transistor lane |
| model's sampling margin against the transistors, every corner | within 20 % | model and lane |
| model's sampling phase against the transistors' over the lane's span, every corner | ≤ 25 ps rms | model and lane |
| logic: unknown output bits after reset in Icarus | 0 | RTL |
| logic's flow: setup and hold slack at the slow and fast corners; slew, capacitance and fanout violators; DRC | ≥ 0 ns; 0; 0 markers | routed logic |

Stretch rows are printed and gate nothing: jitter tolerance ≥ 0.3 UIpp at 1 MHz, every fine step
within 2x of the median, drift across band boundaries, supply sensitivity of the DCO.

## Results

The slicer, the DCO's ring and its clock buffer are drawn (`layout/slicer.py`, `doc/slicer.md`;
`layout/dco_ring.py`, `doc/dco_ring.md`; `layout/clkbuf.py`, `doc/clkbuf.md`), and every bench
of the lane simulates their extractions (capacitance only). The other blocks (termination,
divider, deserialisers, the DCO's array) are hand-written SPICE with junction areas and the plan's
wire loads. The source column says which:

- **model:** the bit-level model;
- **schematic:** every block from its SPICE;
- **extracted:** the named blocks' extractions with the other blocks' SPICE ("drawn blocks
  extracted": the slicer, the ring and the buffer).

signoff's table calls the last "on the schematic", because the other blocks have no layout.

Unless the row names another run, the figures come from the sign-off run of `.ci/run` on a clean
clone of commit 9622fd3 (2026-12-22, 32 min 17 s): the quiet DCO array, the ring at twice its
current, the model's DCO table anchored in transient and the edge slicers' own instant. That run
printed:

- for `signoff/cirlock.toml`: 32 of 32 rows met at every corner, and 2 of its 3 faults caught,
  so SIGNOFF FAIL: the proportional-switch fault stopped bench model's block runs instead of
  failing its lock row (`doc/failures.md`, Block runs). Commit b06a252 mends the measurement.
  The clean-clone CI of f60cf28, the same design with that mend, printed SIGNOFF PASS for all
  four configurations (32 of 32 rows, 3 of 3 faults) and a `values.csv` identical to 9622fd3's,
  in 28 min 47 s (`make jtol` ran beside it at nice 19);
- for `signoff/slicer.toml`, `signoff/dco_ring.toml` and `signoff/clkbuf.toml`: SIGNOFF PASS
  each (DRC, LVS, extraction, the block's row at the three corners and its layout fault).

The lane is every block in transistors, with the logic in the loop through d_cosim behind
one-threshold bridges, so that each clock rise is one Verilog edge and word_clk runs at four
clk250 periods. It starts from the state that the logic reached on the model, loaded through the
logic's `ld`. The bench checks 128 bits of PRBS7 twice: at the deserialiser (d0-d3 at clk250) and
at the receiver's own output, every whole word[15:0] on word_clk after the settle. The model
carries on from the same handover with the lane's transmitted bits (its random jitter and noise
off), and the bench compares the two D0 sampling phases bit by bit.

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | source | run | locked row |
|---|---|---|---|---|---|---|
| word errors at the word port (word[15:0] on word_clk) | 0 of 128 | 0 of 128 | 0 of 128 | drawn blocks extracted | bench `lane` | `lane_word_errors` (max 0), `lane_word_bits` (min 127) |
| errors at the deserialiser (d0-d3) | 0 of 128 | 0 of 128 | 0 of 128 | drawn blocks extracted | bench `lane` | `lane_errors` (max 0), `lane_bits` (min 127) |
| word_clk period in the lane | 15.999 ns | 16.002 ns | 15.999 ns | drawn blocks extracted | bench `lane` | |
| eye height at the sampler input | 214.8 mV | 251.2 mV | 185.0 mV | drawn blocks extracted | bench `lane` | `eye_height` (min 100) |
| eye width at 0 V; eye centre against the data instant | 0.96 UI; 0.000 UI | 0.96 UI; 0.000 UI | 0.97 UI; +0.005 UI | drawn blocks extracted | bench `lane` | `eye_width` (min 0.6) |
| smallest \|v\| at the lane's data instants; model against lane | 107.3 mV, 0.23 % | 125.4 mV, 0.49 % | 92.3 mV, 0.23 % | drawn blocks extracted and model | bench `lane` | `model_margin` (max 20 %) |
| D0 sampling phase, lane against model (rms over the checked bits); mean offset, lane less model; whole words whose votes agree in sign | 2.94 ps; −1.48 ps; 8 of 9 | 3.81 ps; +3.34 ps; 9 of 9 | 5.19 ps; −4.64 ps; 8 of 9 | drawn blocks extracted and model | bench `lane` | `model_phase` (max 25 ps); the offset against the plan's aim of 3 ps (`signoff/pending`: `lane-d0-offset`) |
| energy per bit, the lane's 1.8 V supplies (logic apart; with the clock phases' dummy loads) | 2.359 pJ | 2.175 pJ | 2.603 pJ | drawn blocks extracted | bench `lane` | `energy_per_bit` (max 20, at tt) |
| sign runs (lanes started 100 ps early and late, 45 ns each): mean whole-word vote | +5.0 early, −7.0 late; 0 wrong | | | drawn blocks extracted | bench `lane` at tt | held by `.ci/run` (wrong sign or weaker than 2) |
| edge decisions settling after deser4's retiming flop closes (of 168); least slack | 0; 428.5 ps | 0; 110.1 ps | 0; 596.1 ps | drawn blocks extracted | bench `lane` | `lane_late_edges` (max 0; design review E8) |
| slicer ck to q, ±1 mV, slower sign | 587.9 ps | 780.7 ps | 445.0 ps | extracted slicer | bench `decision` of `signoff/slicer.toml` | `slicer_decision` (max 800) |
| slicer trim: range at ±31, LSB (bit 4 switches a current as well as varactors) | ±53.0 mV, 2.05 mV | ±45.8 mV, 1.84 mV | ±62.1 mV, 2.37 mV | extracted slicer | block runs of bench `model` | (plan ±50 mV: `signoff/pending`) |
| slicer noise (one decision, rms); aperture for a step (data slicers); instant for the data's own crossing (edge slicers) | 0.38 mV; 92.75 ps; 92.25 ps | 0.46 mV; 134.75 ps; 130.75 ps | 0.33 mV; 62.75 ps; 63.25 ps | extracted slicer | block runs of bench `model` | |
| residual offset after the trim search, 30 samples (raw offset) | 1.97 mV (−24.5 to +15.0 mV) | | | extracted slicer | bench `offset` | `offset_trimmed` (max 12), `offset_untrimmed` (stretch) |
| residual offset after the trim search, 200 samples (raw sigma); 30 samples at the slow corners by hand | 1.78 mV (9.98 mV), before bit 4's current trim | 1.84 mV (8.75 mV), before the wider xp/xn precharge | | extracted slicer | `make offset` on commit 0a80768; bench `offset` by hand at ss on 6777b56 (`doc/offset.md`) | |
| errors over 10^7 bits at +300 / −300 ppm after training (estimate: 2 ps rms jitter and the ring's random walk) | 0 / 0 | 0 / 0 | 0 / 0 | model | bench `model` | `lock_plus_300ppm`, `lock_minus_300ppm` (max 0), `lock_bits` |
| errors over 10^7 bits at +1000 / −1000 ppm after training (estimate, as above); time to trained | 0 / 0; 99.2 / 110.5 µs | 0 / 0; 75.3 / 86.5 µs | 0 / 0; 61.0 / 65.1 µs | model | bench `model` | `lock_plus_1000ppm`, `lock_minus_1000ppm` (max 0) |
| reset to trained (calibration, acquisition, lock) | 100.2 µs | 77.3 µs | 56.9 µs | model | bench `model` | `reset_to_trained` (max 200) |
| worst slicer offset left by calibration, far end sending; slicers flagged untrimmable | 1.76 mV; none | 1.38 mV; none | 1.59 mV; none | model | bench `model` | `cal_in_traffic` (max 12); the flag `cal_fail_bits` (design review E7) |
| errors over 10^7 bits drifting across two band boundaries (estimate), seed 1; seeds 2, 3 and 7 by hand on the run's parameter files | 0; 0, 0, 0 | 0; 0, 0, 0 | 0; 24, 0, 0 | model | bench `model` | `drift_errors` (stretch; `signoff/pending`: `drift-errors-ff`) |
| sinusoidal jitter tolerated at 1 MHz, with the DCO's walk and the array's flicker (the curve: `doc/jtol.png`) | 0.77 UIpp | 0.67 UIpp | 0.70 UIpp | model | bench `model` | `jitter_tolerance` (stretch, min 0.3) |
| sinusoidal jitter tolerated at 0.1 / 0.3 / 3 / 10 / 20 MHz; least over the 17 points (at 250 kHz) | 2.17 / 0.58 / 0.77 / 0.77 / 0.80 UIpp; 0.55 | 2.08 / 0.58 / 0.80 / 0.77 / 0.77 UIpp; 0.58 | 2.14 / 0.58 / 0.73 / 0.73 / 0.77 UIpp; 0.55 | model | `make jtol` (six points a decade) on the parameter files of the clean-clone CI of 9622fd3 | (the plan's 0.3 UIpp at every point: met) |
| DCO: margin of 500 MHz inside its band (band 3 / 7 / 0) | 3.09 % | 3.62 % | 2.79 % | ring and buffer extracted, array schematic | bench `dco` | `dco_band` (min 0.5 %) |
| DCO: largest fine step, max/median, falling steps | 0.158 %, 1.03, 0 | 0.151 %, 1.03, 0 | 0.166 %, 1.04, 0 | ring and buffer extracted, array schematic | bench `dco` | `dco_fine_step` (max 0.2 %), `dco_step_uniformity`, `dco_monotonic` |
| DCO: eight proportional cells | 0.55 fine step | 0.51 | 0.53 | ring and buffer extracted, array schematic | bench `dco` | `dco_prop` (0.1 to 1) |
| DCO: law against full transients; failed starts | 0.058 steps; 0 | 0.136; 0 | 0.055; 0 | ring and buffer extracted, array schematic | bench `dco_time` | `dco_law_agreement` (max 0.25), `dco_start` (max 0) |
| DCO: supply sensitivity | 552 ppm/mV | 567 | 543 | ring and buffer extracted, array schematic | bench `dco_time` | `dco_supply` (stretch) |
| DCO: band hand-off kick, up / down | −1.98 / −7.22 ps | −16.16 / +4.06 ps | +8.30 / −6.35 ps | ring and buffer extracted, array schematic | bench `dco_time` | (the plan's 20 ps: met) |
| DCO: whole walk over a 16 ns word, √(c·16 ns + flicker²); its white part (c); the array's flicker above 1 MHz; period jitter; the array's share of c | 2.64 ps; 2.64 ps (4.35e-16 s); 0.13 ps; 0.89 ps; 28 % | 2.36 ps; 2.36 ps (3.47e-16 s); 0.10 ps; 0.79 ps; 27 % | 2.77 ps; 2.76 ps (4.77e-16 s); 0.14 ps; 0.96 ps; 23 % | ring and buffer extracted, array schematic | block runs of bench `model` (`bench/lib/ringnoise.py`) | (the plan's 3 ps a word: met) |
| DCO: figure of merit, ring and buffers; the ring's devices alone | −153.0; −159.4 dB | −154.0; −159.6 dB | −152.4; −159.1 dB | ring and buffer extracted, array schematic | block runs of bench `model` | |
| channel loss at 500 MHz; pulse against IFFT; crosstalk | 5.24 dB; 0.084 %; 3.38 mV | | | bench model | bench `channel` | `channel_loss` (5 to 5.5), `channel_pulse` (max 5), `crosstalk` (stretch) |
| logic bench: failed cases; unknown output bits after reset | 0 of 1417; 0 | | | RTL and model | bench `logic` | `logic_failures` (stretch), `logic_reset_unknown` (max 0) |
| link budget: half eye left; eye width left, worst case (`doc/budget.md`) | 104.3 mV; 0.762 UI | 122.4 mV; 0.793 UI | 89.7 mV; 0.781 UI | model and drawn blocks extracted | `make budget` on the sign-off run of the clean-clone CI of 9622fd3 | against 50 mV and 0.6 UI; loss and ISI at ff over its allocation (`signoff/pending`: `budget-loss-ff`) |
| logic flow: setup / hold slack at the slow and fast Liberty | +0.169 / +0.271 ns (slow), +1.653 / +0.114 ns (fast) | | | routed logic | bench `flow` | `flow_setup_slack`, `flow_hold_slack` (min 0) |
| logic flow: slew, capacitance and fanout violators at both corners; DRC markers | 0; 0 | | | routed logic | bench `flow` | `flow_electrical`, `flow_drc` (max 0) |
| logic flow: energy at typical | 14.08 pJ/bit | | | routed logic | bench `flow` | `logic_energy` (stretch; `signoff/pending`: `logic-energy`) |
| the lane's total energy per bit at typical: analog lane (bench `lane`) and routed logic (bench `flow`) | 16.44 pJ (2.359 + 14.08) | | | drawn blocks extracted and routed logic | benches `lane` and `flow` | (the plan's design aim of 4 pJ/bit for the lane: `signoff/pending`, `logic-energy`) |
| slicer layout: area, wiring capacitance | 2259.4 µm², 185.8 fF | | | extracted slicer | `signoff/slicer.toml` | |
| DCO ring alone: phase error of o90 and o180 against o0 at its 500 MHz current | 0.10 ps | 0.07 ps | 0.15 ps | extracted ring | bench `ring` of `signoff/dco_ring.toml` | `ring_phase_error` (max 5) |
| DCO ring layout (twice the first ring's widths): area, wiring capacitance | 526.6 µm², 62.6 fF | | | extracted ring | `signoff/dco_ring.toml` | |
| clock buffer alone: worst quadrature or duty error of ck0..ck270 | 0.48 ps | 5.03 ps | 4.88 ps | extracted buffer | bench `clkbuf` of `signoff/clkbuf.toml` | `clkbuf_phase_error` (max 10) |
| clock buffer layout: area, wiring capacitance | 375.8 µm², 66.7 fF | | | extracted buffer | `signoff/clkbuf.toml` | |
| the clocks in the DCO (clock run of the lane's block runs, 500 MHz): phase error of ck90 / ck180 / ck270 against ck0 | −0.04 / +0.14 / −0.08 ps | −0.04 / +0.16 / −0.04 ps | −0.03 / +0.13 / −0.12 ps | ring and buffer extracted, array schematic | bench `lane` | printed (design review E15) |
| the clocks in the DCO: duty error of ck0 / ck90 / ck180 / ck270; o0 to ck0 plus the slicer's aperture; 10-90 % edge | −2.83 / −3.01 / −2.97 / −2.79 ps; 660 ps; 130 ps | −7.73 / −7.88 / −7.87 / −7.72 ps; 753 ps; 155 ps | +2.64 / +2.43 / +2.49 / +2.71 ps; 578 ps; 109 ps | ring and buffer extracted, array schematic | bench `lane` | printed |

The model's rates are estimates at 2 ps rms random jitter on each sampling instant, the DCO's
random walk measured at the corner (each DCO period a seeded Gaussian of variance c·T), the DCO
array's flicker below the ring-noise run's span (seeded relative frequency noise of the fitted
1/f density, `dco_flicker_rel`), and the corner's slicer noise from the block runs' noise run,
over the bits printed. A short run proves no low error rate.

The DCO is quiet since its array was redesigned (`doc/dco.md`): one degenerated PMOS diode, whose
width is the band, and one leg feed the ring, with no NMOS mirror in the chain, and the ring runs
at twice its current with every device twice as wide (`doc/dco_ring.md`). The whole walk over a
word is 2.64 / 2.36 / 2.77 ps at tt / ss / ff against the plan's 3 ps, where the old array walked
6.83 / 8.03 / 5.94 ps and its flicker added 3.6-3.7 ps. A band hand-off moves the diode's gate as
a fine step does, so its kick is at most 16.2 ps (it was +83.7 ps). The DCO costs 0.24 pJ/bit more
than before at tt (2.359 against 2.123 pJ/bit for the lane). The jitter tolerance holds at least
0.55 UIpp at every point of `make jtol` from 0.1 to 20 MHz, with its dip at 250-300 kHz, and the
proportional gain is now 5 cells (CTRL resets to C_INT 11, C_PROP 5; the stability rule's numbers
are in `doc/logic.md`). Three things stay open in `signoff/pending`: the band overlap is 8-9 fine
steps against the plan's 12 (`dco-crossed-overlap`), the drift case still makes errors at ff with
one seed of four (`drift-errors-ff`), and the proportional step takes longer than 2 ns to reach the
ring at ss (`prop-step-settling`).

The model states the slicers' offsets as a spread of ±45 mV and ±15 mV across the four slicers. Bit 4 of
the trim switches a current as well as its varactors, so the range holds ±4.5 sigma of the raw
offset at both slow corners (±45.8 mV at ss_105C_1v71 and ±48.1 mV at ss_n40C_1v71, the latter a
hand run of the trim table, against a raw sigma of 8.75 and 8.66 mV, bench `offset` by hand
before the wider xp/xn precharge, `doc/offset.md`, `doc/slicer.md`) and the calibration flags no
slicer at any corner. The xp/xn precharge is 0.84 µm, so the slicer no longer keeps its previous
decision at the slow corners (`doc/slicer.md`, Memory). The
crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were
run by hand on each block's own bench, outside CI; the DCO's law on the quiet array at all of
them with `make dco-crossed` (`doc/crossed_corners.md`, DCO). The whole lane, word port and all, ran at the
seven crossed corners with no error and no word error (`make lane-crossed` on commit f79ed58, by
hand, slicer extracted, other blocks schematic; before bit 4's current trim, the clock loads, the
retiming delay, the wider xp/xn precharge, the drawn ring and buffer and the quiet DCO): eyes of at least 195.3 mV and 0.96 UI, the model's
margin within 3.04 % and its phase within 20.4 ps rms of the lane's (25 allowed), the closest at
ff_027C_1v80. `doc/crossed_corners.md` has them, and `doc/slicer.md` has the extracted slicer's trim at
ss_n40C_1v71. What they miss stands in `signoff/pending`.

The bench prints each word's vote, fine code, proportional cells and D0 phase for the lane and for
the model side by side. The edge slicers sample at their instant for the data's own crossing,
the lane's transmitter starts on the lane's own ring edge from the handed-over state, and the
model's DCO table is anchored at the lock code by transients of the whole DCO (the law's ring
deck leaves out the array's output capacitance, 100-118 ppm). The whole-word votes then agree in
sign in 8 / 9 / 8 of 9 words and D0 sits −1.48 / +3.34 / −4.64 ps from the model's (`doc/lane.md`;
before, the votes agreed in 4 / 6 / 8 and D0 sat 6.4 / 7.4 / 2.0 ps early).

CPU time of each bench, in seconds (each bench's own process and children), in the clean-clone CI
of 9622fd3, with the clean-clone CI of d141368 (the old array and ring; 37 min 58 s) in brackets:

| bench | tt | ss | ff | aim |
|---|---|---|---|---|
| lane | 1592 (2170), with the two sign runs (block runs 403, sign runs 215 each) | 1031 (1315; block runs 394) | 1786 (1999; block runs 430) | block runs at most 300 a set |
| model | 504 (560) | 492 (560) | 560 (602) | block runs at most 300 a set, besides the ring noise run |
| dco | 111 (199) | 115 (199) | 116 (214) | |
| dco_time | 382 (634) | 339 (568) | 380 (663) | |
| logic | 78 (195) | | | |
| flow | 1233 (2544) on four cores | | | 1800 |
| offset | 394 over 30 samples (896), 15.7 at most a sample | | | |

The block runs of bench `lane` and bench `model` now include the anchor of the DCO's table, two
transients of the whole DCO (about 180 CPU s a corner), and run over the aim of 300 CPU s a set.
The rows took 1631 s and the three faults 220 s after them (the faults rerun bench `model` and
bench `dco` at every corner and the Icarus bench's block cases). Each bench makes its own block
runs and simulates what it prints; no file carries a result from one bench to another. The whole
run took 32 min 17 s, with a hand run of bench `lane` at ff beside it for its first 15 minutes;
the clean-clone CI of f60cf28 took 28 min 47 s (rows 1431 s, faults 252 s) and that of f2470ae,
alone on the machine, 32 min 33 s: under design review E4's 40 minutes, and not reliably under
the specification's aim of 30 (`signoff/pending`: `bench-cpu`).

![eye at tt](doc/eye_tt.png) ![eye at ss](doc/eye_ss.png) ![eye at ff](doc/eye_ff.png)

![DCO law at tt](doc/dco_law.png)

![jitter tolerance](doc/jtol.png)

![training trace](doc/training_trace.png)

![channel loss](doc/channel_loss.png)

![slicer layout](doc/slicer_layout.png) ![DCO ring layout](doc/dco_ring_layout.png) ![clock buffer layout](doc/clkbuf_layout.png)

The eyes are drawn by `bench/pages/plot_eye.py` from the lane's run folders of the clean-clone CI
of 9622fd3 (the slicer, DCO ring and clock buffer extracted, the other blocks schematic). The DCO
law is drawn by `bench/pages/plot_dco.py` from bench `dco` at tt in the same run (ring and buffer
extracted, array schematic). The training trace is drawn by `bench/pages/plot_training.py` from
the trace that bench `model` at tt wrote in the same run: the model's bring-up from reset at
+300 ppm, on the block runs' parameters (drawn blocks extracted). The link budget's margin scan
(`doc/margin_scan.png`, in `doc/budget.md`) is drawn by `make budget` on that run's sign-off
folder, and the jitter tolerance curve (`doc/jtol.png`) by `bench/pages/plot_jtol.py` from `make
jtol` on that run's parameter files (model). `doc/jtol_quiet.png` (in `doc/logic.md`) is the curve
on which the loop's gains were chosen, on parameter files edited to the quiet DCO's aim before
the array was built. The ring's noise plot (`doc/ring_noise_tt.png`, in `doc/model.md`) is drawn
by `bench/pages/plot_ringnoise.py` from 32 noisy runs at tt by hand (schematic ring at its first
widths, old array); it was not drawn again. The channel is drawn by `bench/pages/plot_channel.py`
from a run of bench `channel` at tt. The layouts are drawn by `layout/slicer.py`,
`layout/dco_ring.py` and `layout/clkbuf.py`, and the offset histogram (`doc/offset_histogram.png`,
in `doc/offset.md`) by `bench/pages/plot_offset.py`. Each plot's title names its run.

Rows of the specification that are not met, or not built yet, are listed with their reasons in
`signoff/pending`. CI prints that list after every run.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. `make test` first runs the project's tests (`make unit`), builds the model and the drawn
blocks' layouts, then runs the lane's configuration with the three drawn blocks' beside it, one
after another:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/cirlock.toml` | models | every row of the specification, at every corner of the locked limits, with the slicer, the ring and the buffer extracted, and the logic routed through the kit's stock OpenROAD flow (bench `flow`); plants the lane's three faults in copies of the project; compares the lock where the lock's folder is beside the project |
| `signoff/slicer.toml` | analog | the drawn slicer alone: DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen), extraction, row `slicer_decision` at the three corners, and the layout fault |
| `signoff/dco_ring.toml` | analog | the drawn ring alone: DRC, LVS, extraction, row `ring_phase_error` at the three corners (`bench/dco_ring_phase.sp`), and the layout fault |
| `signoff/clkbuf.toml` | analog | the drawn clock buffer alone: DRC, LVS, extraction, row `clkbuf_phase_error` at the three corners (`bench/clkbuf_phase.sp`), and the layout fault |

`.ci/run` also holds the typical lane's sign runs at no wrong vote, and prints each bench's CPU
time, the four verdicts and the run's time.

The last clean-clone CI, of commit f60cf28 (`.ci/run`, 28 min 47 s), printed SIGNOFF PASS for
`signoff/cirlock.toml` (spec 32 of 32 in 1431 s, faults 3 of 3 in 252 s), `signoff/slicer.toml`,
`signoff/dco_ring.toml` and `signoff/clkbuf.toml`, and 0 wrong sign runs. No release run
(`--release`) was made on the quiet DCO; the ones below are of earlier designs.

Before the ring and buffer were drawn, the release runs (`--release`: the release bars; nothing
may be open) ran by hand on a clean clone of commit e495333 (the logic fault's short command after 7c5c956; the lane's files are the
same), with the lock's folder beside it, the slicer's run beside the lane's as in `make test`:

| run | last line | checks | time |
|---|---|---|---|
| `signoff run -j 16 signoff/cirlock.toml --release` | SIGNOFF PASS cirlock: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals | lock 2 of 2, spec 29 of 29 in 3009 s, faults 3 of 3 in 330 s | 56 min 27 s for both, with the crossed-corner lanes and the ring's noise runs beside them |
| `signoff run signoff/slicer.toml --release` | SIGNOFF PASS slicer: 6 passed; not applicable: lef, rebuilt, goals | lock, pex, LVS, DRC, spec (`slicer_decision`), faults | |

On the drawn ring and buffer, the lane's release run ran by hand on a clean clone of commit
8881f1c (the design files of d141368), with the lock's folder beside it and the machine to itself:

| run | last line | checks | time |
|---|---|---|---|
| `signoff run -j 16 signoff/cirlock.toml --release` | SIGNOFF PASS cirlock: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals | lock 2 of 2, spec 29 of 29 in 1841 s, faults 3 of 3 in 285 s | 35 min 27 s |

The drawn blocks' own release runs ran by hand on the tree of commit d141368, with the lock's
folder beside it:

| run | last line | checks |
|---|---|---|
| `signoff run signoff/slicer.toml --release` | SIGNOFF PASS slicer: 6 passed; not applicable: lef, rebuilt, goals | lock, pex, LVS, DRC, spec (`slicer_decision`), faults |
| `signoff run signoff/dco_ring.toml --release` | SIGNOFF PASS dco_ring: 6 passed; not applicable: lef, rebuilt, goals | lock, pex, LVS, DRC, spec (`ring_phase_error`), faults |
| `signoff run signoff/clkbuf.toml --release` | SIGNOFF PASS clkbuf: 6 passed; not applicable: lef, rebuilt, goals | lock, pex, LVS, DRC, spec (`clkbuf_phase_error`), faults |

`doc/datasheet.md` (`make datasheet`) lists every row with its figure at each corner, its source
and its run.

| fault (`tests/faults/`) | slip | caught by |
|---|---|---|
| `odd_row_not_inverted.patch` | one odd row of the DCO's fine array counts from the left | row `dco_monotonic` (bench `dco`) |
| `prop_switch_polarity.patch` | the proportional cells' switches driven by p, not its inverse | row `lock_plus_300ppm` (bench `model`, through the measured proportional step) |
| `vote_edge_early.patch` | the vote pairs a transition with the edge sample one UI early | the Icarus bench's vote cases, `FAIL: vote PRBS7 word` (bench `logic --units-only`, its own command, no corners) |
| `varactor_other_node.patch` | a bit-0 trim varactor of the drawn slicer placed in the `xn` column, on the other integrating node | LVS of `signoff/slicer.toml` |
| `ring_dummy_missing.patch` | the drawn ring without its o90 dummy (it moves the ring's own phase by only 2.3-2.5 ps, under the row's 5 ps, but ck90 by 8-9 ps: design review E15) | LVS of `signoff/dco_ring.toml` |
| `clkbuf_pair_cross_wired.patch` | the drawn buffer's o0 and o90 input leads exchanged, so the pair that makes ck0/ck180 takes o90 | LVS of `signoff/clkbuf.toml` |

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the SKY130 kit: `term`, `slicer`, `clkdiv2`, `deser4`, `dco_array`, `dco_ring`, `clkbuf` (the leaf cells), and the parents `dco.sp` and `lane.sp` |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `constraint.sdc` (with the deserialiser's window as input delays) and its scripts |
| `rtl/` | the logic (`rx_logic` and its modules, `doc/logic.md`), `rtl/cosim/rx_cosim.sv` (its d_cosim wrapper), `rtl/tb/` (Icarus benches and the reset test) |
| `model/` | the C++ bit-level model around the Verilated logic (`doc/model.md`) |
| `layout/` | `slicer.py`, `dco_ring.py` and `clkbuf.py`: the drawn blocks' layouts as klayout.db scripts, one block each (`doc/slicer.md`, `doc/dco_ring.md`, `doc/clkbuf.md`) |
| `bench/` | the benches `channel` (`channel.sp`, `channel_post.py`), `dco`, `dco_time`, `offset`, `model`, `lane`, `logic` and `flow`, the slicer's `decision.sp`, hand decks `blocks/` and headers `hand/`, and the hand runners `crossed.py`, `crossed_lane.py`, `clock_loads.py` and `dco_ring_mismatch.py`; `lib/` holds what the benches share (block runs, ngspice runner, raw reader, measurements, transmitter and channel), `pages/` the plot and page generators; `bench/README.md` lists them |
| `tests/` | the project's own tests, `cases/` (inputs the project writes) and `faults/` (the planted bugs) |
| `signoff/` | `cirlock.toml` (the lane: cells, benches, faults), `slicer.toml`, `dco_ring.toml` and `clkbuf.toml` (each drawn block on its own), the four `*.limits.toml` (the locked limits, equal copies), `pending` (what is not met, and why) |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures with cause and fix), `datasheet.md` (generated by `make datasheet`), `budget.md` (generated by `make budget`), `lane.md` (the lane's ports and wire loads), `term.md`, `slicer.md` (the slicer and its layout), `dco.md`, `dco_ring.md`, `clkbuf.md` (the DCO and its drawn ring and buffer), `deser.md` (the blocks), `clocks.md` (the clock loads and late edge decisions), `offset.md` (the offset run, generated by `make offset`), `crossed_corners.md`, `logic.md`, `model.md`, plots |

## Commands

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt_027C_1v80 through `signoff sim` (bench `lane`): shows the bench's progress as it runs, then its figures, and draws `doc/eye_tt.png` |
| `make test` | the project's tests, the model's build and the drawn blocks' layouts, then `signoff run signoff/cirlock.toml` with the runs of `signoff/slicer.toml`, `signoff/dco_ring.toml` and `signoff/clkbuf.toml` beside it, then the pending list (what `.ci/run` calls) |
| `make layout` | the drawn blocks' layouts, `build/layout/NAME.gds` (never committed), and `doc/NAME_layout.png`, from `layout/NAME.py` in KLayout's Python (`$PYTHON_EXE`), for the slicer, the ring and the buffer |
| `make flow` | the logic through the kit's stock OpenROAD flow (bench `flow`, `flow/`): setup and hold slack at the slow and fast corners, slew, capacitance and fanout violators, DRC markers, power at a workload; about 25 minutes on four cores, run by hand |
| `make budget` | the link budget at the three corners (`doc/budget.md`) and the model's bathtub (`doc/margin_scan.png`); runs bench `model` by hand and the offset run where their outputs are missing |
| `make datasheet` | `doc/datasheet.md` from the last sign-off runs (`make test` first, if there are none) |
| `make offset` | bench `offset` over 200 mismatch samples at tt (`signoff sim`), then `doc/offset.md` and `doc/offset_histogram.png` |
| `make dco [CORNER=...]` | benches `dco` and `dco_time` by hand at one corner; draws `doc/dco_law.png` |
| `make model` | builds the model, `build/model/cirlock_model` |
| `make training-trace` | bench `model` by hand at tt, then `doc/training_trace.png` |
| `make channel` | the channel bench at typical; draws `doc/channel_loss.png` |
| `make unit` | the project's own tests; each script prints `N passed, M failed` |
| `make dco-crossed` | bench `dco` at the crossed corners (outside CI) |
| `make lane-crossed [CORNERS=...] [JOBS=4]` | the transistor lane at the seven crossed corners (outside CI, about 11,000 CPU s), with its table; `doc/crossed_corners.md` |
| `make jtol [JTOL_PARAMS=DIR]` | bench `model`'s jitter tolerance search at 0.1 to 20 MHz at the three corners, then `doc/jtol.png` |

`make lane` and `make test` set up what they need on a fresh machine: a Python venv under
`build/` with numpy and matplotlib, the hand-run headers in `build/hand/`, and the drawn blocks'
layouts, whose extractions the lane simulates. Hand runs of a single bench: `bench/hand/setup.sh`, then
`SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/DECK.sp`, or
`build/venv/bin/python bench/lane.py --corner tt_027C_1v80`.

Tools used: ngspice 45 with d_cosim (Icarus Verilog through ivlng), Icarus Verilog, Verilator,
Yosys (read check), g++, Python 3 with numpy and matplotlib, KLayout's Python module (the drawn
blocks' layouts), Magic and netgen (through `signoff`: DRC, LVS and extraction), and `signoff`.
