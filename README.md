# Cirlock

Cirlock is a 1.0 Gb/s NRZ receiver slice for chiplet links on SKY130 at 1.8 V. It takes a
differential signal from the pads of a 25 mm organic-package trace to a 16-bit word at 62.5 MHz.
The path runs through a 100 Ω termination, four half-rate StrongARM slicers with offset-trim DACs
and two 1:4 deserialisers. Its clock comes from an all-digital bang-bang CDR built around a
digitally controlled ring oscillator (DCO). The loop's logic is synthesisable SystemVerilog. The
specification is `../shared/specification.md`; its limits are locked in
`signoff/cirlock.limits.toml`.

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
        rx_logic (SystemVerilog): 250 MHz register stage → 16b words @62.5 MHz
          vote → integrator(C_INT) → ΔΣ → row/col ─┐  prop(C_PROP) ─┐  band ─┐
                                                   ▼                ▼        ▼
   vddo ─ dco_array (PMOS resistor array: 3b bands, 8x8 fine, 8 prop) → vring → dco_ring
              (2-stage pseudo-differential, 4 phases, start-up hold) → clkbuf → ck0 ck90 ck180 ck270
```

## Results

Figures from `signoff run signoff/cirlock.toml` of 2026-12-20 (run folder
`build/signoff/cirlock/`; bench `lane` at each corner, bench `channel` at tt), unless the row names
a hand deck. The lane is every block in transistors, with the logic in the loop through d_cosim,
checked over 128 bits of PRBS7 against the transmitted sequence.

| figure | value | corner | run | locked row |
|---|---|---|---|---|
| lane errors | 0 of 128 bits | tt_027C_1v80 | bench `lane` | `lane_errors_typical` (max 0): met |
| bits compared by the bench | 128 | tt_027C_1v80 | bench `lane` | `lane_bits` (min 127): met at tt |
| eye height at the sampler input | 213.2 mV | tt_027C_1v80 | bench `lane` | `eye_height` (min 100): met at tt |
| eye width at 0 V | 0.970 UI | tt_027C_1v80 | bench `lane` | `eye_width` (min 0.6): met at tt |
| energy per bit, 1.8 V supplies of the lane (logic apart) | 1.595 pJ/bit (vdd 0.628, vddo 0.967) | tt_027C_1v80 | bench `lane` | `energy_per_bit` (max 20): met |
| smallest \|v\| at the data sampling instants | 106.7 mV | tt_027C_1v80 | bench `lane` | (printed; `model_margin` waits for the model) |
| sampling phase at the start of checking, from where it was set | +14.8 ps (refused beyond 20) | tt_027C_1v80 | bench `lane` | review R3 |
| DCO code for 500 MHz | band 3, fine 33.08 | tt_027C_1v80 | bench `lane` (block runs) | `dco_band`: pending (bench `dco`) |
| DCO code for 500 MHz | band 7, fine 26.35 | ss_105C_1v71 | bench `lane` (block runs) | |
| DCO code for 500 MHz | none: band 0 at code 0 is already above 500 MHz | ff_n40C_1v89 | bench `lane` (block runs) | the lane cannot run at ff: pending |
| DCO fine step, band 3, all 63 steps | median 0.162 %, max 0.166 %, max/median 1.03, every step rising | tt_027C_1v80 | hand runs of `bench/dcorun.py` (bands 0 and 7 on a spread of steps: max 0.164 %) | `dco_fine_step`, `dco_monotonic`: pending (bench `dco`) |
| DCO band steps, overlap, span | 7.9-8.0 %, 14.9-15.9 fine steps, 1.887x | tt_027C_1v80 | hand runs of `bench/dcorun.py` | |
| DCO eight proportional cells | 0.50 of a fine step | tt_027C_1v80 | hand runs of `bench/dcorun.py` | `dco_prop`: pending (bench `dco`) |
| DCO power: ring and array, clkbuf | 0.388 mW, 0.687 mW | tt_027C_1v80 | hand deck `bench/blocks/dco_tb.sp` | |
| channel loss at 500 MHz | 5.24 dB | tt_027C_1v80 | bench `channel` | `channel_loss` (5 to 5.5): met |
| channel pulse against the IFFT of its S21 | 0.084 % of peak | tt_027C_1v80 | bench `channel` | `channel_pulse` (max 5): met |
| far-end crosstalk, aggressor alone | 3.38 mV | tt_027C_1v80 | bench `channel` | `crosstalk` (stretch, printed) |
| slicer aperture delay | 47.4 ps | tt_027C_1v80 | bench `lane` (block run) | |
| slicer trim LSB, range | 1.84 mV, +/-52.5 mV | tt_027C_1v80 | hand deck `bench/blocks/slicer_trim.sp` | (`offset_trimmed`: pending, bench `offset`) |
| logic bench | 1360 passed, 0 failed | RTL | hand run of `rtl/tb/tb_rx_logic.sv` (Icarus) | (`logic_failures`: bench `logic` not built) |

At ss_105C_1v71 the same run gives 0 errors over 128 bits (bits compared 128), an eye of
247.9 mV and 0.980 UI, 1.443 pJ/bit, 123.7 mV of margin and a start phase of +2.2 ps (bench
`lane`). At ff_n40C_1v89 the lane cannot run: no DCO band holds 500 MHz (doc/failures.md, DCO),
so the rows `lane_errors`, `lane_bits`, `eye_height` and `eye_width` are open there. That run met 4
of the 23 binding rows (`lane_errors_typical`, `energy_per_bit`, `channel_loss`,
`channel_pulse`) and printed SIGNOFF FAIL, because the four ff rows were not yet on the pending
list. With them on it, `.ci/run` on a clean clone of commit 4e61c1c gave the same figures (0 errors
over 128 bits at tt and ss) and SIGNOFF OPEN, in 33 min 21 s. Later commits change only documents,
pending rows without a colon, and comments in the DCO's SPICE.

![eye at tt](doc/eye_tt.png)

![channel loss](doc/channel_loss.png)

The eye plot is drawn by `bench/plot_eye.py` from the run folder above; the channel plot by
`bench/plot_channel.py` from a `signoff sim` run of bench `channel` at tt_027C_1v80 (its title
names the run).

Rows of the specification that are not met, or not built yet, are listed with their reasons in
`signoff/pending`. CI prints that list after every run.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). `make test` runs
`signoff run signoff/cirlock.toml`, which simulates every bench at every corner of the locked
limits and compares the lock. Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the SKY130 kit: `term`, `slicer`, `clkdiv2`, `deser4`, `dco_array`, `dco_ring`, `clkbuf` (the leaf cells), and the parents `dco.sp` and `lane.sp` |
| `rtl/` | the loop's logic (`rx_logic` and its modules), `rtl/cosim/rx_cosim.sv` (its d_cosim wrapper), `rtl/tb/` (an Icarus bench of the modules, run by hand) |
| `bench/` | the benches: `channel.sp` and `channel_post.py` (bench `channel`), `lane.py` (bench `lane`), the transmitter and channel models `link.sp` and `prbs.py`, block runs `dcorun.py` and `slicerrun.py`, behavioural stand-ins `behav/` (the lane was closed on them first), hand decks `blocks/` |
| `signoff/` | `cirlock.toml` (cells and benches), `cirlock.limits.toml` (the locked limits, an equal copy), `pending` (what is not met, and why) |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures with cause and fix), `crossed_corners.md` (hand runs of the blocks at crossed corners), plots |

## Commands

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt_027C_1v80 through `signoff sim` (bench `lane`): prints its figures, draws `doc/eye_tt.png` |
| `make channel` | the channel bench at typical; draws `doc/channel_loss.png` |
| `make unit` | the measurement code's tests (`tests/run_tests.py`): prints `N passed, M failed` and fails on any failure |
| `make test` | `make unit`, then the whole `signoff run signoff/cirlock.toml`, then the pending list (what `.ci/run` calls) |

The plan's `make dco`, `make offset`, `make model`, `make budget` and `make datasheet` are not built
yet; they are listed in `signoff/pending`. Each target sets up what it needs on a fresh machine: a
Python venv under `build/` with numpy and matplotlib, and the hand-run headers in `build/hand/`.
Hand runs of a single bench: `bench/hand/setup.sh`, then
`SPICE_USERINIT_DIR=build/hand ngspice -b bench/blocks/DECK.sp`, or
`build/venv/bin/python bench/lane.py --corner tt_027C_1v80 [--behav term,slicer,clkdiv2,deser4,dco]`.

Tools used: ngspice 45 with d_cosim (Icarus Verilog through ivlng), Icarus Verilog, Verilator
(lint), Python 3 with numpy and matplotlib, and `signoff`.
