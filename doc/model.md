# Cirlock bit-level model

The model runs the receive logic, Verilated from `rtl/`, in a loop with a bit-by-bit description
of the analog lane. It takes every analog figure from a parameter file that the block runs write
at one corner, so a model run speaks for that corner only. You use it for what a transistor run
cannot reach: training from reset, 10^7-bit error counts, drift and jitter tolerance.

## The signal's path

For each DCO period the model computes, in this order:

| step | equation | parameters |
|---|---|---|
| transmitter | bit j leaves at L_j = j T/(1 + ppm) + A/2 T sin(2 pi f_sj L) (+ a phase step) | case options |
| sampler input | v(t) = mid + sum_j s_j p(t - L_j) + sum_j a_j x(t - L_j - T/2), times cal_leak while `cal` is high | `victim`, `aggressor`, `cal_leak` |
| DCO | period 1/(f(band, n) (1 + p dco_prop_rel) (1 + drift) (1 + kv dvddo)) + w, w a Gaussian of variance c P drawn for each period; each band up moves the next edge by dco_kick_s, each band down by dco_kick_down_s (> 0: later) | `dco_f_hz`, `dco_prop_rel`, `dco_rw_c_s` (c), `dco_kick_s`, `dco_kick_down_s`, `dco_kv_per_mv` |
| sampling | t_i = ring edge + i P/4 + clock_path_s + phase_err_s[i] + random jitter, i = D0, E90, D180, E270; E90 and E270 add edge_aperture_s - aperture_s (below) | `clock_path_s`, `phase_err_s`, `aperture_s`, `edge_aperture_s` |
| decision | 1 when v(t_i) - os_i - trim_v[code_i] + noise > 0 | `slicer_offset_v`, `trim_v`, `slicer_noise_v` |
| deserialisers | at the clk250 edge after ring edge m that launches a group: d4 = D180(m-3), D0(m-2), D180(m-2), D0(m-1); e4 the edge samples half a UI after each | the transistor deserialiser's order |
| logic | rx_logic at clk250 = DCO/2 and refclk = 15.625 MHz; its band, r, c, p, trims and `cal` act from the next edge | `rtl/` |

The fine code n is the number of cells on in the array, decoded from r and c as the array does
(rows below `row` full, odd rows counted from the right). The slicer offsets os_i are the block
run's offsets plus a stated spread of +45, -45, +15 and -15 mV, given to the four slicers in a
seeded order. The far end sends PRBS7 from state 0x7F from reset; the aggressor sends PRBS7 from
0x35, half a UI later. Random jitter is 2 ps rms on every sampling instant. Every random number
comes from a fixed seed, so a run repeats exactly.

The ring's own phase noise enters as a random walk of its edges. Each period gets its own term
w, drawn with variance c P (P the period), so the ring's timing error after a time tau has
variance c tau: sqrt(c x 16 ns) rms over a 16-bit word. This is not jitter on each instant. The
error stays in every later edge until the loop corrects it. The walk draws from its own seeded
stream, so a run with c = 0 repeats the same random jitter and slicer noise as a run with c > 0,
and c = 0 draws nothing at all. Every case that states its estimates prints c and the walk over
a word in its `estimates` line, and the figure `ring_jitter_ps_word`.

The model counts errors on the logic's 16-bit words with its own PRBS7 checker. Seven bits seed
it; a burst of 8 errors in 64 bits counts as a slip and seeds it again. It also counts slips of
the D0 sampling instant (two successive D0 decisions that are not two bits apart).

## Building and running

`make model` builds `build/model/cirlock_model` from `rtl/` and `model/` (Verilator, `-O2`). Then:

    build/model/cirlock_model PARAMS CASE [--option value ...]

| case | what it runs | main figures |
|---|---|---|
| `lock` | reset to TRAINED at `--ppm`, then `--bits` counted | `trained_us`, `t_offset_cal_us`, `t_freq_acq_us`, `t_phase_lock_us`, `restarts`, `cal_residual_mv`, `errors_LABEL` |
| `drift` | after TRAINED the DCO drifts by `--drift` (by default enough for two band hand-offs) over `--bits`; with `--csv`, every word from 64 before each hand-off to 512 after it and 64 on each side of each error (word, time, band, fine, proportional cells, vote, D0 phase, errors so far), and a `#` line for each hand-off with its codes, the phase's swing after it and the errors near it | `errors_drift`, `drift_band_steps` |
| `phase-step` | a `--step-ps` transmitter step 20 us after TRAINED | `phase_step_slips` |
| `vddo-step` | a `--mv` step on vddo 20 us after TRAINED | `vddo_step_errors` |
| `jtol-point` | sinusoidal jitter `--sj-uipp` at `--sj-hz` from 20 us after TRAINED, started at a zero of the sine so that its onset is no phase step; errors and slips counted | `sj_errors` |
| `watchdog` | a long run at 0 ppm | `watchdog_trips` |
| `stop-dco` | the ring latches after TRAINED | `stop_watchdog_trips`, `stop_retrained_us` |
| `train` | reset to TRAINED and a settle; writes the logic's state (`--state-file`) | `state_hex`, `phase_tx_ps`, `tx_bit`, `band`, `fine`, `prop_cells`, `trim0`-`trim3` |
| `trace` | bring-up with a CSV of time, state, band, fine code and D0 phase (`--csv`) | `trace_points` |
| `margin` | after TRAINED at `--ppm`, `--bits` recorded (default 2x10^6): D0's sampling phase split into the proportional path's dither, the fine code's wander, the ring's walk (each less its `--window-words` moving mean) and the slow rest, and the walk as simulated (rms a period and a word); the estimated error rate of the data slicers against an extra phase (`--scan-ps`, `--scan-step-ps`) and an extra offset (`--scan-mv`, `--scan-step-mv`), with `--scan-samples`, at `--ber-level`; the scan to `--csv` | `phase_mean_ps`, `phase_rms_ps`, `dither_bb_rms_ps`, `dither_bb_pk_ps`, `wander_ds_rms_ps`, `wander_ds_pk_ps`, `ring_walk_rms_ps`, `ring_walk_pk_ps`, `ring_walk_period_rms_ps`, `ring_walk_word_rms_ps`, `array_flicker_rms_ps`, `array_flicker_word_rms_ps`, `slow_rms_ps`, `slow_pk_ps`, the scan's edges |
| `dco-noise` | the array's flicker generator alone at the nominal period, `--bits` / 2 periods; with `--out`, each word's mean relative frequency | `flicker_var_8_s2`, `flicker_var_80_s2`, `flicker_var_800_s2`, `flicker_word_ps` |
| `superpose` | v(t) at the instants of `--pairs` (lines `instant_s bit_index`, counted from the launch of bit 0, bits before 0 held at bit 0's level) | `min_margin_mv` |

Every case prints `name = number` lines and progress lines starting with `#`, and ends with
`sim_bits`, `cpu_s` and `bits_per_s`. Other options: `--seed`, `--rj-ps`, `--spread-mv`,
`--extra-offset-mv SLICER:MV`, `--stuck SLICER:VALUE`, `--dco-scale K`, `--limit-us`.

`bench/model.py` is the bench `model`: it rebuilds the model, writes the parameter file from the
block runs at the corner, runs the cases two at a time and prints the figures of the locked rows.
Beside the +/-300 ppm lock runs of the rows, it runs the same lock case at +1000 and -1000 ppm
over 10^7 bits (`errors_p1000ppm`, `errors_m1000ppm`, `slips_p1000ppm`, `slips_m1000ppm`), with
the same jitter and noise. It prints each case's model CPU as a `case NAME` line, and
`ring_jitter_ps_word` with the other figures. The jitter tolerance is a bisection between 0 and
2 UIpp, six halvings, 10^6 bits a point.

`make jtol` draws the jitter tolerance curve by hand, outside CI. For each corner it runs
`bench/model.py --jtol-curve build/jtol/CORNER.csv`, which makes the block runs and then the same
search at 17 frequencies, six a decade from 0.1 to 20 MHz (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5,
0.7, 1, 1.5, 2, 3, 5, 7, 10, 15 and 20 MHz), `JTOL_JOBS` model runs at a time. Where a point has no
errors at the bracket's top, the bracket moves up an octave, up to 64 UIpp. Each amplitude is run
once. `bench/pages/plot_jtol.py` then draws `doc/jtol.png` from the three CSV files, with the
specification's 0.3 UIpp at 1 MHz marked. With `JTOL_PARAMS=DIR` each corner takes its parameter
file from `DIR/CORNER.txt` instead of its block runs, and `JTOL_NOTE` must then say which run
wrote those files and which blocks it extracted. The plot's title names the command (the folder
as DIR), the commit and the parameter files' source; `plot_jtol.py` refuses a title that names a
path or leaves out `make jtol`, the commit or the model. Without `JTOL_PARAMS` the block runs
simulate every block's schematic.

The lane bench (`bench/lane.py`) runs the model's `train` and `follow` cases on a copy of the
block runs' parameter file with `dco_rw_c_s 0` and `dco_flicker_rel 0 1 0`. The transistor lane runs without device noise,
and the follow case's continuation already has random jitter and slicer noise off. The
continuation turns the walk off as well, whatever the file gives.

`bench/logic.py` is the bench `logic`: the same model around the logic on the first-cut
parameters (`tests/cases/params_firstcut_tt.txt`), with cases that check the logic's bring-up,
calibration failures, fine-code ends, band hand-offs and watchdog.
`bench/pages/plot_training.py` draws `doc/training_trace.png` from a trace CSV. The committed plot is
the bring-up at +300 ppm on the block runs' parameters at typical (model).

## Parameter file

One record a line, a name and its numbers, SI units, `#` for comments. A missing, repeated,
unknown or garbled record stops the model. The records are `corner`, `ui_s`, `pulse_dt_s`,
`victim_t0_s`, `victim`, `victim_mid_v`, `aggressor_t0_s`, `aggressor`, `dco_f_hz` (512, index
64 band + fine), `dco_prop_rel`, `dco_kick_s`, `dco_kick_down_s`, `dco_kv_per_mv`, `dco_rw_c_s`,
`dco_flicker_rel` (3), `clock_path_s`, `phase_err_s` (4), `slicer_noise_v`, `slicer_offset_v`
(4), `trim_v` (63, code -31..+31), `cal_leak`, `aperture_s` and `edge_aperture_s`.

`dco_f_hz` and `dco_prop_rel` are the DCO law's, anchored in transient. The law composes the
array's DC operating points with the ring's f(I) under a bench current source. Those ring
transients carry the array's MIM decap but not the array's own output capacitance, 34 fF at tt,
so the whole DCO runs 107 to 138 ppm faster than the law near lock (`doc/failures.md`, Lane). The
block runs therefore run the whole DCO inside the lane from rest at the law's lock code, once
without and once with the proportional cells that the logic sets from reset (`C_PROP_RST`,
read from `rtl/rx_pkg.sv`), about 27 ns each (`blockruns.dco_anchor`). They scale the whole table
by the first run's frequency over the law's, and take the proportional step from the pair. They
print `dco_anchor_freq_mhz`, `dco_anchor_less_law_ppm`, and `dco_prop_rel_ppm` beside the law's
DC step `dco_prop_rel_dc_ppm`.

`aperture_s` is the data slicers' sampling instant after their clock's crossing of vdd/2, and it is
part of `clock_path_s`; `edge_aperture_s` is the edge slicers'. Both are required. A file without
`edge_aperture_s` stops the model with a line that says what the record is, and so does one whose
two instants lie more than 50 ps apart (they are one slicer's, under two inputs).

`dco_rw_c_s` is the ring's random-walk constant c in seconds. It is required, and 0 turns the
walk off and must be written as such. A negative value, or one above 1e-12 s (126 ps rms a word,
a unit slip), stops the model. Bench `model`'s block runs measure c at the corner from a noise run of the
ring (below, "The ring's own noise"); the lane bench's block runs do not, and the lane gives the
model 0. The first-cut file `tests/cases/params_firstcut_tt.txt` holds 2.6e-15 s, the upper end of
the estimate from the ring's power and a figure of merit of -155 to -160 dBc/Hz (3.7 to 6.5 ps
rms over a word, c = 0.86e-15 to 2.6e-15 s).

`dco_flicker_rel` is the DCO array's flicker below the ring-noise run's span, as relative
frequency noise: its one-sided density at 1 MHz in 1/Hz (F), its slope α and the top of its band
in Hz. The model gives each ring period a relative frequency error y of density F (1 MHz / f)^α
from 1 kHz to that top, so that the period is T (1 − y); c holds the array's noise above the top.
It is required; a density of 0 turns it off and must be written as such (`dco_flicker_rel 0 1 0`),
and a density above 1e-9 /Hz, a slope outside 0.5 to 2 or a top outside 10 kHz to 1 GHz stops the
model. Bench `model`'s block runs write it from the ring-noise run: the array's fitted flicker
current F_i (A²/Hz at 1 MHz) times h², h the mean sensitivity on vring (s/C) that the same run's
injections measure, since a current i into vring moves each period by the fraction h·i; the top is
1 / 136 ns, the noisy runs' span. The lane bench's model runs go without it, as without c.

The generator is a sum of first-order Gauss-Markov terms, two a decade from 1 kHz to the top, each
of density 4σ²τ / (1 + (2πfτ)²), their variances in proportion to f_c^(1−α) and scaled to the
target in the log mean over the band. Terms whose corner lies below a hundredth of the word rate
move once a word. The case `dco-noise --bits N --out FILE` runs it alone and prints the timing
variance over 8, 80 and 800 periods; `tests/test_model.py` reads its spectrum back within 15 % at
10 kHz, 100 kHz and 1 MHz, and its variance over 800 periods at 1.0 to 1.4 times that of the hard
band (the terms' soft edges).
## Sampling instants

A StrongARM slicer does not sample at one instant: it weights its input over a sampling function
w with a long tail after its peak. Which instant stands for it depends on the input it sees. A
step decides at w's median, and a ramp that covers w at its mean. A data slicer sees a settled
bit, so its instant (`aperture_s`) comes from a -20 to +20 mV step. An edge slicer sees the data
cross zero at the channel's own slope, so the block runs measure its instant (`edge_aperture_s`)
with the data's own crossing as the input: the mean rising crossing of the victim's and
aggressor's PRBS7 sum from the corner's pulse responses, through the slicer's offset. Both come
from the same bisection deck (`bench/lib/slicerrun.py`, `aperture`), with the clock buffer's own
edge time. On a synthetic sampler whose median and mean are 8 ps apart, `tests/test_aperture.py`
checks that the step finds the median and a ramp the mean, in both orders of the two.

The channel's crossing settles within about 100 ps, inside w's tail. So the tail sees settled
levels, much as after a step, and the edge instant lies close to the data instant. A linear ramp
at the crossing slope keeps rising through the tail and reads later:

| figure (extracted slicer, block runs of bench `lane`) | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| data crossing slope at the sampler input | 1.780 mV/ps | 1.932 mV/ps | 1.596 mV/ps |
| data instant, step (`aperture_s`) | 92.75 ps | 134.75 ps | 62.75 ps |
| edge instant, the data's own crossing (`edge_aperture_s`) | 92.25 ps | 130.75 ps | 63.25 ps |
| edge instant, a linear ramp of +/-130 mV at the crossing slope (not used) | 95.25 ps | | |

Runs: `signoff sim signoff/cirlock.toml lane --corner CORNER` on commits 22f728e (tt), 8427a5f (ss) and 604203a (ff);
the ramp row by hand with the same deck, settings and files as the tt block runs (10 steps of a
10 ps step transient, about 0.5 ps apart).

In the transistor lane at tt (bench `lane` on 22f728e) the edge slicers decide as a point sample
of the lane's own input at 91.2 to 91.3 ps after their clock's crossing (no miss in 146
decisions, 40 of them within 20 mV of zero at 93 ps): 1.0 ps before the edge instant above, and
4.0 ps before the ramp's. The bench prints this as `edge_instant_lane_ps` since 8427a5f: 128.85 ps
at ss against 130.75 ps, and 62.80 ps at ff against 63.25 ps (the runs above). The
tables below predate `edge_aperture_s`: their model sampled the edges at the data instant, 0.5 ps
later at tt than now.

## What the figures mean

Every error count from the model is an estimate at 2 ps rms random jitter, the parameter file's
ring walk and the corner's slicer noise, over the bits it prints. The model holds no transistor
dynamics beyond its parameters: the DCO changes frequency at the next edge after a code change,
the slicer decides at one instant, and the channel is linear. The transistor DCO takes a fine or
proportional step about 1.6 ns late, and gives the time back when the code steps back. At tt,
in the lane without data, code 43 to 44 put its edges 2.5 ps late, and five proportional cells
0.87 ps late. After the codes returned, the edges were within 0.15 ps of the static
frequencies' (a run by hand, build/evidence's tt header and cells).

## Results

The runs below are by hand, on the model, at commit 086fb14 (the model and bench of de1ecd7).
The parameter files come from block runs at each corner on the schematic (`bench/lib/blockruns.py`
by hand, one ngspice at a time), with `dco_rw_c_s 2.6e-15` written into each file by hand: the
upper end of the ring's estimate, 6.45 ps rms a word. The columns at c = 0 are the same files
with the walk off.
Every error count is a model estimate at 2 ps rms random jitter, that walk and the corner's slicer
noise (0.47, 0.55 and 0.42 mV rms at tt, ss and ff), over the bits shown. Each is one seeded run.

### Bench model

Command: `bench/model.py --corner C --params FILE --jobs 2`.

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| errors at +300 / -300 ppm, 10^7 bits each | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| errors at +1000 / -1000 ppm, 10^7 bits each | 0 / 0 | 0 / 0 | 0 / 0 | printed |
| slips at +/-300 and +/-1000 ppm | 0 | 0 | 0 | printed |
| reset to trained, worse of +/-300 ppm | 101.5 us | 76.4 us | 58.9 us | 200 us |
| reset to trained at +1000 / -1000 ppm | 103.6 / 109.7 us | 84.5 / 83.5 us | 67.1 / 70.2 us | printed |
| errors across two hand-offs (0 ppm) | 0 | 8 | 59 | stretch |
| jitter tolerance at 1 MHz | 0.48 UIpp | 0.48 UIpp | 0.45 UIpp | 0.3 UIpp, stretch |
| same, c = 0 | 0.77 UIpp | 0.77 UIpp | 0.73 UIpp | |
| errors, slips after a 1 mV vddo step (580 ppm), 10^6 bits | 0, 0 | 0, 0 | 11, 7 | printed |
| model CPU of the bench, with c | 77 s | 87 s | 90 s | |
| model CPU, the bench of 7c5c956 (no walk, no +/-1000 ppm runs) | 60 s | 59 s | 59 s | |

Each lock run at +/-1000 ppm takes 10 to 14 CPU s. The machine was shared, and the same bench
took 69 to 90 CPU s a corner over the runs made. The walk lowers the tolerance at 1 MHz by
about 0.3 UIpp. At tt with the lower end of the estimate (c = 0.86e-15 s, 3.7 ps a word) it is
0.64 UIpp. The vddo step's slips at ff depend on the seed: over seeds 1 to 8 one run at ff and one
at ss slip with c = 2.6e-15 s, none with c = 0.86e-15 s or c = 0.

### Sampling phase

Command: `cirlock_model FILE margin --ppm P --bits 2e6 --rj-ps 2`, at +300 and -300 ppm; the
worse of the two is shown.

| figure | tt c = 0 | tt | ss c = 0 | ss | ff c = 0 | ff |
|---|---|---|---|---|---|---|
| D0 phase rms | 7.2 ps | 18.1 ps | 8.7 ps | 19.8 ps | 6.6 ps | 20.2 ps |
| D0 phase peak | 29 ps | 112 ps | 25 ps | 110 ps | 28 ps | 124 ps |
| bang-bang dither peak | 17.5 ps | 49.5 ps | 16.5 ps | 43.0 ps | 14.1 ps | 38.9 ps |
| delta-sigma wander peak | 17.3 ps | 30.2 ps | 16.4 ps | 28.7 ps | 17.1 ps | 30.7 ps |
| eye width at 1e-7 (scan) | 0.93 UI | 0.81 UI | 0.94 UI | 0.79 UI | 0.94 UI | 0.76 UI |

The loop holds the walk, but the sampling phase wanders four times as far. The proportional path
toggles between 0 and 3 cells, so it moves the phase by at most 1.5 cells over a word: 3.1, 2.7
and 2.4 ps at tt, ss and ff (128.6, 111.8 and 101.1 ppm a cell). That is less than the walk's
6.45 ps rms a word, so the fine code's integral path carries the rest. The half eye at 1e-7 does
not change (within 0.3 mV).

### The recovered clock with the array's flicker

The margin case by hand (`cirlock_model FILE margin --ppm P --bits 2e6`, +300 and -300 ppm, the
worse shown; about 10 CPU s a run). The D0 phase rms is the recovered clock's jitter at the data
slicer; the parts are each path's phase less its 64-word moving mean (the ring's walk with the
array's flicker in it, the flicker also alone) and the moving means together (slow).

| run | D0 phase rms (tt / ss / ff) | proportional | delta-sigma | ring walk | of it flicker | slow |
|---|---|---|---|---|---|---|
| before: block runs of 4cd5379 (white walk, no flicker), commit 4cd5379's model, C_INT 11, C_PROP 3 | 21.6 / 27.4 / 20.2 ps | 15.9 / 15.2 / 13.0 ps | 9.7 / 9.7 / 9.7 ps | 16.0 / 18.8 / 13.9 ps | - | 7.4 / 12.1 / 7.2 ps |
| block runs of 771dc2f (the array's density and flicker), commit d36c16b's model, C_INT 11, C_PROP 3 | 81 / 99 / 115 ps (slips) | 18.1 / 15.3 / 14.3 ps | 13.3 / 12.7 / 14.2 ps | 28.4 / 29.4 / 27.7 ps | 21.5 / 20.6 / 22.4 ps | 907 / 1329 / 1733 ps |
| the same files, C_INT 11, C_PROP 5 (commit 0fe7f77) | 40.4 / 49.9 / 56.3 ps (ff slips) | 26.2 / 23.9 / 22.4 ps | 10.8 / 10.5 / 11.8 ps | 28.4 / 29.4 / 27.7 ps | 21.5 / 20.6 / 22.4 ps | 24.7 / 34.0 / 460 ps |
| the quiet DCO's files (`doc/logic.md`, loop gains), C_INT 11, C_PROP 3 | 14.3 / 14.1 / 15.4 ps | 13.1 / 12.1 / 11.8 ps | 9.0 / 8.5 / 9.4 ps | 10.3 / 10.2 / 10.4 ps | 8.8 / 8.6 / 8.9 ps | 4.5 / 4.9 / 5.7 ps |
| the quiet DCO's files, C_INT 11, C_PROP 5 | 14.6 / 13.5 / 13.6 ps | 14.6 / 13.8 / 13.2 ps | 7.8 / 7.3 / 7.8 ps | 10.3 / 10.2 / 10.4 ps | 8.8 / 8.6 / 8.9 ps | 3.3 / 3.3 / 3.5 ps |
| the quiet DCO built: the parameter files of the clean-clone CI of 9622fd3 (drawn blocks extracted), C_INT 11, C_PROP 5, `make budget`'s margin case | 12.0 / 10.4 / 13.9 ps | 11.8 / 8.3 / 10.2 ps | 7.6 / 6.1 / 6.8 ps | 6.2 / 5.6 / 6.6 ps | 0.24 / 0.19 / 0.26 ps | 1.8 / 1.4 / 2.1 ps |

The array's flicker, as the block run measures it, is 264 to 291 ppm rms of frequency noise
from 1 kHz to 7.35 MHz, as much as the proportional path's half step: with it the loop slips
(`doc/failures.md`, Bit-level model). The quiet DCO's assumption brings the recovered clock to
13.5 to 14.6 ps rms, two thirds of it still the flicker and the walk. The quiet DCO as built
has far less flicker than that assumption (0.19 to 0.26 ps a word), and its recovered clock is
10.4 to 13.9 ps rms, mostly the proportional path's dither.

### Jitter tolerance curve

![jitter tolerance](jtol.png)

`make jtol` runs 17 frequencies, six a decade from 0.1 to 20 MHz. `doc/jtol.png` is the quiet DCO
as built: `make jtol JTOL_PARAMS=DIR` on commit 582b559 (C_INT 11, C_PROP 5) with the parameter
files of the clean-clone CI of 9622fd3 (slicer, DCO ring and clock buffer extracted, the array
schematic). The other columns come from earlier runs: the old array with its flicker in the model
(`make jtol JTOL_JOBS=2 JTOL_PARAMS=DIR` on commit 0fe7f77 with the block runs of 771dc2f; 94 /
88 / 82 model CPU s at tt / ss / ff), and those files edited for the quiet DCO's assumption
(`doc/jtol_quiet.png`: commit 2d90b67, c 3.5e-16 s, flicker 1.5 ps a word from 1 MHz, kicks of
20 ps; 97 / 85 / 87 CPU s).

| frequency | tt, old array | ss, old array | ff, old array | tt, quiet assumed | ss, quiet assumed | ff, quiet assumed | tt, built | ss, built | ff, built |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 MHz | 1.23 | 0.45 | 0.08 | 2.20 | 1.95 | 2.08 | 2.17 | 2.08 | 2.14 |
| 0.15 MHz | 0.42 | 0.20 | 0.02 | 1.08 | 0.89 | 0.86 | 1.11 | 0.98 | 1.08 |
| 0.2 MHz | 0.23 | 0.14 | 0.02 | 0.67 | 0.55 | 0.52 | 0.67 | 0.61 | 0.67 |
| 0.25 MHz | 0.14 | 0.08 | 0.02 | 0.55 | 0.45 | 0.42 | 0.55 | 0.58 | 0.55 |
| 0.3 MHz | 0.11 | 0.17 | 0.02 | 0.45 | 0.45 | 0.39 | 0.58 | 0.58 | 0.58 |
| 0.4 MHz | 0.11 | 0.05 | 0.02 | 0.42 | 0.39 | 0.42 | 0.64 | 0.61 | 0.64 |
| 0.5 MHz | 0.11 | 0.08 | 0.14 | 0.48 | 0.45 | 0.39 | 0.64 | 0.58 | 0.64 |
| 0.7 MHz | 0.17 | 0.14 | 0.02 | 0.52 | 0.48 | 0.48 | 0.70 | 0.58 | 0.73 |
| 1 MHz | 0.17 | 0.11 | 0.02 | 0.48 | 0.48 | 0.48 | 0.77 | 0.67 | 0.70 |
| 1.5 MHz | 0.17 | 0.11 | 0.05 | 0.52 | 0.52 | 0.48 | 0.77 | 0.73 | 0.73 |
| 2 MHz | 0.17 | 0.08 | 0.02 | 0.55 | 0.55 | 0.48 | 0.73 | 0.73 | 0.73 |
| 3 MHz | 0.17 | 0.08 | 0.02 | 0.52 | 0.52 | 0.52 | 0.77 | 0.80 | 0.73 |
| 5 MHz | 0.11 | 0.11 | 0.05 | 0.52 | 0.52 | 0.48 | 0.73 | 0.77 | 0.73 |
| 7 MHz | 0.14 | 0.11 | 0.02 | 0.52 | 0.52 | 0.48 | 0.73 | 0.80 | 0.73 |
| 10 MHz | 0.14 | 0.11 | 0.08 | 0.52 | 0.52 | 0.52 | 0.77 | 0.77 | 0.73 |
| 15 MHz | 0.14 | 0.11 | 0.02 | 0.55 | 0.52 | 0.48 | 0.77 | 0.80 | 0.80 |
| 20 MHz | 0.17 | 0.11 | 0.02 | 0.52 | 0.55 | 0.52 | 0.80 | 0.77 | 0.77 |

With the measured flicker the search is not monotonic (errors come without any jitter at ff),
so those columns read the noise, not the loop. With the quiet DCO the dip sits at 0.3 to 0.5 MHz,
0.39 UIpp at its lowest.

### Jitter tolerance curve of de1ecd7

Command: `make jtol JTOL_PARAMS=DIR JTOL_JOBS=2` on de1ecd7, the same parameter files, 10^6 bits a
point, no error or slip allowed.

| frequency | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 0.1 MHz | 1.98 UIpp | 1.42 UIpp | 1.36 UIpp |
| 0.3 MHz | 0.39 UIpp | 0.30 UIpp | 0.33 UIpp |
| 1 MHz | 0.48 UIpp | 0.48 UIpp | 0.45 UIpp |
| 3 MHz | 0.55 UIpp | 0.48 UIpp | 0.52 UIpp |
| 10 MHz | 0.55 UIpp | 0.52 UIpp | 0.48 UIpp |
| 20 MHz | 0.55 UIpp | 0.52 UIpp | 0.52 UIpp |
| model CPU, six searches | 67 s | 69 s | 67 s |

The curve dips at 0.3 MHz, below its 1 MHz figure. The dip is there without the walk too (0.45
UIpp at 0.3 MHz at tt and ss with c = 0), and a larger proportional step raises it (below).
On a copy of the model that counts only after three periods of the jitter, each point at tt
moved by at most one step of the search (0.03 UIpp), so the dip is the loop's and not the
jitter's onset.

### A larger proportional step (not taken at de1ecd7)

Since commit 83e3561 the reset is C_PROP 5 (`doc/logic.md`, loop gains); the runs below are
de1ecd7's.

A copy of de1ecd7's logic with C_PROP 6 at reset instead of 3 (`C_PROP_RST` in `rx_pkg.sv`), the
same runs with c = 2.6e-15 s:

| figure | tt | ss | ff |
|---|---|---|---|
| errors at +/-300 and +/-1000 ppm | 0 | 0 | 0 |
| jitter tolerance at 1 MHz (C_PROP 3) | 0.58 (0.48) UIpp | 0.61 (0.48) UIpp | 0.55 (0.45) UIpp |
| jitter tolerance at 0.3 MHz (C_PROP 3) | 0.64 (0.39) UIpp | 0.55 (0.30) UIpp | 0.48 (0.33) UIpp |
| D0 phase peak (C_PROP 3) | 80 (112) ps | 88 (110) ps | 86 (124) ps |
| bang-bang dither peak (C_PROP 3) | 77 (50) ps | 76 (43) ps | 71 (39) ps |
| errors across two hand-offs (C_PROP 3) | 0 (0) | 0 (8) | 0 (59) |
| vddo step runs that slip, seeds 1 to 8 (C_PROP 3) | 0 (0) | 0 (1) | 0 (1) |

At tt with c = 0, C_PROP 6 gives 0.70 UIpp at 1 MHz (0.77 at 3) and a D0 phase peak of 41 ps (29).
The bang-bang dither peak then exceeds its 60 ps allocation in the budget, while the eye width
at 1e-7 grows (0.85 UI against 0.81 at tt). The logic keeps C_PROP 3: every row holds with it.

## The ring's own noise

The DCO's ring adds its own timing noise to every edge, and it accumulates: after τ seconds
the ring's edges have wandered by a timing error of variance c·τ. The block run
`bench/lib/ringnoise.py` measures the random-walk constant c at the lock current and writes it as
`dco_rw_c_s`. Bench `model` runs it with its other block runs; you run it alone, after the DCO
law that gives its lock point, with

    make setup
    build/venv/bin/python bench/lib/ringnoise.py --corner CORNER [--slots 2] [--runs N] [--seed S]

which prints the figures below (`name = number`) and each step's CPU. `--runs` and `--seed` are
for longer runs by hand; the block run is 4 runs from seed 1101.

### What it runs

Every run is `spice/dco.sp`'s ring (`spice/dco_ring.sp`) and clock buffers (`spice/clkbuf.sp`)
with their wire loads and 60 fF on each rail clock, the array replaced by a current source at
the law's lock current beside the array's 0.2 pF decap and its output conductance, vring
started at its operating point, dco_rst released at 0.5 ns.

| step | run | what it gives |
|---|---|---|
| reference | 202 ns, no noise | the edges every other run is measured against; the ring's bias at 16 points of the period; the ring and buffers' power from vddo |
| densities | `.noise` of every ring device on o0 (main and keeper inverters, the off reset device) at each of the 16 biases; `.noise` of `dco_array` at the lock code with vring held | each density fitted as W + F (1 MHz / f)^α; the N devices' and the P devices' white W averaged over the period |
| noisy runs | 4 runs of 136 ns (68 periods) from seeds 1101-1104, side by side | ck0's rising edges with seeded PWL noise sources: N devices from each ring node to vss, P devices from vring to each node (white), the array's into vring (its own `.noise` density, shaped) |
| fit | | σ²(m) of the edge-time error (noisy run less reference), m = 1 to 64 periods, the runs' common drift taken out; c by weighted least squares of σ²(m) = s0 + c·mT |
| impulse sensitivity | one run: 1 fC at the middle of each sixteenth of the period on o0 and at four on vring, each with both signs | h(t), the edge shift per charge; c from the same densities (the check), from the densities at each bias (cyclostationary), and the flicker's share |

A PWL source of step dt whose samples have the variance σ² has the one-sided density 2σ²·dt at
low frequency (its spectrum is S·sinc⁴(f·dt)), so each source's samples have the variance
S / (2 dt) for the density S from `.noise`. The noise sources use dt = 40 ps, which holds the
density within 2 % up to 1.75 GHz. `tests/test_ringnoise.py` checks the formula on a PWL's
window means and its periodogram, and a source sized S / dt reads twice S.

The array's source carries the array's own `.noise` density, not a fit of it. Its samples are
synthesised in frequency over at least four times the run's length (the first part kept): each
bin at f gets a seeded complex amplitude of mean square S(f)·m / (2 dt), the rfft of white
samples of variance S / (2 dt), S interpolated in log-log from the `.noise` points. Below
1 / 136 ns (7.35 MHz), where a run of 136 ns cannot tell flicker from a frequency offset, the bins
get the white floor W instead; that flicker is the model's (`dco_flicker_rel`, above). The
impulse-sensitivity check takes the array's density as the white density that gives the same
walk over a word (`array_word_density_pa2`, beside the white fit `array_white_pa2`).
`tests/test_ringnoise.py` reads a synthesised density like the array's (white floor, flicker of
slope 0.9, a pole at 150 MHz) back from 400 records of the block run's size within 12 % in
each band from 14 MHz to 2 GHz, reads twice the density as such, and makes a garbled table
(a NaN, a density not above 0, frequencies not rising, too few points) fail.

| noise | in the noisy runs | why |
|---|---|---|
| channel thermal noise of the ring's devices | yes: white, the period's mean at each node | the ring's own random walk |
| the array's output noise (mirrors, legs, poly, fine cells) | yes: at vring, its `.noise` density from 7.35 MHz up (flicker, then the mirror's pole above 100 MHz), its white floor below | 82 to 93 % of c |
| flicker of the ring's devices | no: printed over a word | it reaches the phase only through the mean of o0's sensitivity: 0.13 ps rms over 16 ns at tt |
| the array's flicker below 7.35 MHz | no: printed over a word from 1 MHz up (`array_flicker_ps_word`), and the model's frequency noise (`dco_flicker_rel`) | frequency noise that a 136 ns run cannot hold: 2.6 to 2.8 ps rms over 16 ns from 1 MHz to 7.35 MHz |
| the clock buffers' noise | no | white jitter on each edge that does not accumulate; the model's 2 ps rms on each instant stands for it |

The fit weights each lag's relative error by ((N − m)/m)³, N = 68 periods a run: on synthetic
random walks of the block run's size this gives c within 14 to 18 % rms (26 % with equal
weights). The drift taken out is the runs' pooled end-to-end error, so each σ²(m) is
c·mT (1 − m/P) for P periods in all, and the fit takes that factor out. s0 is below zero: the
array's noise reaches the ring through vring's 0.6 ns, so the walk lags c·τ by about c·0.6 ns.
The block run fails if c and the impulse-sensitivity estimate from the same densities differ by
more than a factor of 2.

FoM = L(Δf) − 20 log10(f0/Δf) + 10 log10(P / 1 mW) at Δf = 1 MHz, with L(Δf) = 10 log10(f0² c / Δf²)
for a random walk; P is the ring's and the buffers' power from vddo. `ring_core_fom_db` is the
ring devices' share of c alone (the impulse-sensitivity estimate less the array's part) against the
ring's own power (the lock current times vddo), as published rings are quoted (−150 to
−165 dBc/Hz).

### Results with the array's density injected

Block runs by hand at each corner on commit 771dc2f (`bench/lib/blockruns.py`'s runs with the ring
noise, two ngspice at a time, on the netlist that signoff gives bench `model`: the drawn slicer,
ring and clock buffer extracted, capacitance only, the other blocks schematic), against the same
runs on commit 4cd5379 (the white fit injected):

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| c, white fit injected (4cd5379) | 2.92e-15 s | 4.03e-15 s | 2.20e-15 s |
| c, the array's density injected (771dc2f) | 4.11e-15 s | 5.19e-15 s | 3.22e-15 s |
| c's standard error (jackknife) | 13 % | 13 % | 10 % |
| impulse-sensitivity estimate; c over it | 3.13e-15 s; 1.31 | 4.25e-15 s; 1.22 | 2.42e-15 s; 1.33 |
| the array's word density over its white fit (pA²/Hz) | 380 / 346 | 936 / 932 | 182 / 151 |
| sqrt(c · 16 ns) (`ring_jitter_ps_word`) | 8.11 ps | 9.11 ps | 7.17 ps |
| the walk over 8 periods as the runs read it | 7.59 ps | 8.88 ps | 6.67 ps |
| the array's flicker from 1 MHz to 7.35 MHz over a word (`array_flicker_ps_word`) | 2.69 ps | 2.61 ps | 2.78 ps |
| the whole walk over a word, sqrt(c · 16 ns + flicker²) (`dco_walk_ps_word`) | 8.55 ps | 9.48 ps | 7.69 ps |
| `dco_flicker_rel`: density at 1 MHz, slope | 1.21e-14 /Hz, 0.83 | 1.11e-14 /Hz, 0.81 | 1.30e-14 /Hz, 0.84 |
| CPU of the ring noise run | 64 s | 75 s | 87 s |

The noisy runs read c 1.22 to 1.33 times the estimate at every corner, against 0.95 to 1.06
with the white fit. The seeds explain it: the array's source alone, synthesised with seeds
1101-1104 as the block run draws them and carried through a flat sensitivity in Python, reads
1.22 to 1.26 times its estimate at the three corners (0.95 as white), while thirty other sets
of four seeds read 1.00 on average, 14 % rms. Twelve noisy runs from seed 1201 at each corner
(`bench/lib/ringnoise.py --corner C --slots 2 --runs 12 --seed 1201` by hand on commit 984be82,
the same extracted netlist) read it too:

| figure, 12 runs from seed 1201 | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| c; standard error | 3.25e-15 s; 6 % | 4.09e-15 s; 6 % | 2.56e-15 s; 6 % |
| c over the estimate | 1.04 | 0.96 | 1.06 |
| sqrt(c · 16 ns); the walk over 8 periods as the runs read it | 7.21 ps; 7.38 ps | 8.09 ps; 8.46 ps | 6.41 ps; 6.54 ps |
| `dco_walk_ps_word` | 7.70 ps | 8.50 ps | 6.98 ps |
| CPU: the ring noise run (the law before it) | 165 s (21 s) | 155 s (28 s) | 177 s (20 s) |

Injecting the array's own density instead of its white fit moves the array's word density, and
so the estimate's array part, by +10 / +0.4 / +21 % at tt / ss / ff (the flicker from 7.35 MHz
up, less the mirror's pole above 100 MHz); the twelve runs read c 11 / 1 / 16 % above the four
white-fit runs of 4cd5379. The
whole walk over a word is 7.7 / 8.5 / 7.0 ps against the budget's 3 ps: the array's noise is 82
to 93 % of the estimate.

### Results with the white fit injected

Block run alone at each corner (`bench/lib/ringnoise.py --corner C --slots 1`, on commit 19d997d,
schematic: `spice/dco_ring.sp`, `spice/clkbuf.sp`, `spice/dco_array.sp`; 4 noisy runs of 68
periods, seeds 1101-1104). The jitter over a word is sqrt(c · 16 ns); the period jitter is σ(1).

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock point (law): band, code, current | 3, 54, 128.5 µA | 7, 43, 155.3 µA | 0, 20, 108.9 µA |
| c (`dco_rw_c_s`) | 2.98e-15 s | 4.40e-15 s | 2.36e-15 s |
| c's standard error (jackknife of the 4 runs) | 3.4 % | 5.1 % | 6.1 % |
| ring jitter over a 16 ns word (`ring_jitter_ps_word`) | 6.90 ps | 8.39 ps | 6.14 ps |
| period jitter, rms | 2.22 ps | 2.61 ps | 1.99 ps |
| L(1 MHz) | −91.3 dBc/Hz | −89.6 dBc/Hz | −92.3 dBc/Hz |
| ring and buffers' power from vddo | 0.921 mW | 0.885 mW | 0.975 mW |
| FoM, ring and buffers | −145.6 dB | −144.1 dB | −146.4 dB |
| impulse-sensitivity estimate, same densities; c over it | 2.91e-15 s; 1.02 | 4.52e-15 s; 0.97 | 2.17e-15 s; 1.09 |
| impulse-sensitivity estimate, densities at each bias | 2.72e-15 s | 4.38e-15 s | 1.92e-15 s |
| the array's share of the estimate | 84 % | 91 % | 74 % |
| FoM of the ring devices' share against the ring's power (I·vddo) | −159.7 dB (0.231 mW) | −159.8 dB (0.265 mW) | −159.3 dB (0.206 mW) |
| flicker over a word from 1 MHz up: ring devices; array | 0.13 ps; 3.62 ps | 0.13 ps; 3.58 ps | 0.13 ps; 3.70 ps |
| CPU: the block run (the law before it) | 134 s (53 s) | 171 s (51 s) | 189 s (58 s) |

The CPU moves by about a third with the machine's load: the same runs took 128, 129 and 133 s
on a quieter machine (commits f9af749 and c5254c5).

The check by hand at tt: two sets of 16 noisy runs of 68 periods (`--runs 16`, seeds from 1101
on commit 5df5547 and from 1201 on commit 19d997d, schematic) read c = 2.93e-15 s (standard
error 10 %) and 3.25e-15 s (8 %); pooled, the 32 runs read 3.08e-15 s (6 %), 6 % above the
impulse-sensitivity estimate of 2.91e-15 s from the same densities. Over 32 and 64 periods the
pooled runs read 1.23 and 1.20 times c·τ (`doc/ring_noise_tt.png`); random walks of the same
size go above that in 8 % and 16 % of synthetic sets. The block run's four runs are the first
four of the first set, so the two checks are not independent, and with the same seeds at every
corner the corners' statistical errors are alike. A jackknife of four runs is itself rough:
synthetic sets of the block run's size spread c by 14 to 18 % rms.

At ss and ff, 12 runs from seed 1201 (`--runs 12 --seed 1201` on commit a3698b7, schematic),
apart from the block run's seeds, read 4.88e-15 s (8 %) and 2.47e-15 s (10 %): 1.08 and 1.14
times the estimate. The noisy runs read 6 to 14 % above the estimate at all three corners,
each within its standard error but all on one side; the cause is not found. The estimate
itself moves by 0.1 % at tt with 0.5 fC injections three periods apart (a run by hand of the
same code on commit a3698b7).

What the figures say:

- The ring's random walk is 6.1 to 8.4 ps rms over a word, three to four times the model's
  2 ps rms on each instant.
- The array's output noise is 74 to 91 % of c, most at ss, where the lock band is 7 and the
  mirror's ratio the largest. The ring devices alone are at −159 to −160 dB, inside the
  published rings' range; with the buffers' power and the array's noise the DCO is at
  −144 to −146 dB.
- The stationary sources hold the period's mean density on each node. The estimate with the
  density at each bias is 3 to 12 % lower, so c is slightly pessimistic.
- The array's flicker adds 3.6 to 3.7 ps rms over a word from 1 MHz up. With the white fit it
  was in neither c nor the model; the runs above inject it from 7.35 MHz up and the model takes
  it below.
