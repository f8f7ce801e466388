# Cirlock receive logic

The receive logic (`rtl/`, synthesisable SystemVerilog, files in compile order in
`rtl/files.txt`, the package `rx_pkg` first) takes the deserialisers' 4-bit groups at 250 MHz,
assembles 16-bit words, votes the clock's phase from the edge samples and steers the DCO; a
sequencer brings the lane up from reset (offset calibration, frequency acquisition, phase lock)
and keeps it trained across DCO bands.

```
 d4,e4 ─ reg_stage (clk250) ─┬─ word, word_clk (clk250 / 4), wen ─ prbs7_check
                             ├─ bbpd_vote ─ vote ─┬─ integrator (C_INT) ─ dsm1 ─ rowcol ─ r, c
                             │                    └─ prop_path (C_PROP) ─ p
                             └─ offset_cal ─ trim0..3, cal, cal_b
 refclk ─ freq_detect (clk250) ─ sequencer (word gate) ─ band, integrator loads, hold
 refclk ─ watchdog (refclk domain) ─ dco_rst, loop reset
 reg_we/addr/wdata ─ port registers (clk250) ─ regs (word gate) ─ reg_rdata, C_INT, C_PROP, MODE
```

Everything runs on clk250. The word-rate logic (the blocks marked "word gate" below, and the r, c
registers in `rx_logic`) runs on clk250 through the clock gate `clk_gate`, which reg_stage's word
enable `wen` opens for one edge a word: the clk250 edge after the one that raises word_clk. That
edge sees the clk250 state that a flop on word_clk saw, so the word-rate logic computes what it
computed when it ran on word_clk, and its registers change one clk250 period later. word_clk is
an output only, the receiver's word clock; nothing inside clocks on it.

| file | clock | job |
|---|---|---|
| `rx_pkg.sv` | - | constants, sequencer states, state layout, start state |
| `rowcol.sv` | - | fine code to the array's row and column codes |
| `bbpd_vote.sv` | clk250 | Alexander vote of each word, -16..+16 |
| `clk_gate.sv` | - | clock gate of the word-rate logic (the kit's integrated gate in the flow) |
| `reg_stage.sv` | clk250 | capture register, word assembly, word_clk, word enable wen |
| `integrator.sv` | word gate | integral path, 6.12 fine codes, clamped to [0, 63.0] |
| `dsm1.sv` | word gate | first-order delta-sigma of the fraction, fine code 0..63 |
| `prop_path.sv` | word gate | proportional cells |
| `freq_detect.sv` | clk250 | clk250 counted over 32 or 256 refclk periods |
| `offset_cal.sv` | clk250 | slicer offset search, trims, cal |
| `sequencer.sv` | word gate | bring-up states, band hand-offs, time-outs |
| `watchdog.sv` | refclk | restarts a stopped DCO |
| `prbs7_check.sv` | word gate | PRBS7 lock and error count |
| `regs.sv` | word gate | register file |
| `rx_logic.sv` | - | top level; the register port's clk250 registers |
| `cosim/rx_cosim.sv` | - | d_cosim wrapper for the transistor lane |

The state load is for the benches and the model's hand-over to the transistor lane. The flow
defines `RX_FLOW`, under which `rx_logic` ties `ld` low inside and has no `ld`, `ld_state` or
`state` port: synthesis keeps each flop's reset alone (no set-and-reset flops), and the routed
block has 346 pins fewer. Without `RX_FLOW` (Icarus, Verilator, the cosimulation wrapper and the
model) the ports are as in the table below.

`clk_gate` is a latch and an AND gate in simulation (Icarus, Verilator) and the kit's
`sky130_fd_sc_hd__sdlclkp_1` in the flow, which defines `RX_FLOW`. Its second enable takes
`wen_ld`, which a state load in phase 3 sets for the first edge after the load, so that `wen`
itself is a flop with a reset only and reaches the gate quickly. A gated flop takes its data at
the same simulation step as the clk250 flops, before they change.

## Ports of `rx_logic`

| port | dir | bits | meaning |
|---|---|---|---|
| clk250 | in | 1 | DCO / 2 (clkdiv2: 250 MHz, the deserialisers' clock) |
| rst_n | in | 1 | asynchronous reset, active low |
| refclk | in | 1 | 15.625 MHz reference, asynchronous (two-flop synchroniser) |
| d4, e4 | in | 4, 4 | data and edge groups; d4[0] the earliest bit, e4[k] half a UI after d4[k] |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write, sampled at word_clk's rising edge (the clk250 edge that raises it) |
| ld, ld_state | in | 1, STATE_W | asynchronous load of the whole state (bench only; no ports of the routed block) |
| band, r, c, p | out | 3, 8, 8, 8 | DCO codes, from flops |
| trim0..trim3 | out | 6 each | slicer trims {ts, t4..t0} of D0, E90, D180, E270 |
| cal, cal_b | out | 1, 1 | calibration short and its complement |
| dco_rst | out | 1 | DCO hold |
| word, word_clk | out | 16, 1 | received word (word[0] the earliest bit), clk250 / 4 |
| reg_rdata | out | 8 | register read at reg_addr |
| trained | out | 1 | bring-up done |
| state | out | STATE_W | the state in the ld_state layout (bench only; no port of the routed block) |
| vote | out | signed 6 | the last word's phase vote, -16..+16 (observation) |
| fine | out | 6 | fine code that r and c show (observation) |
| seq_state | out | 3 | sequencer state (observation) |

## State layout (`rx_pkg`, STATE_W = 173)

| bits | field | meaning |
|---|---|---|
| 1:0 | phase | word phase: index in its word of the group in the capture register |
| 9:2 | p | proportional cells |
| 21:10 | acc | delta-sigma accumulator |
| 39:22 | integ | integrator, fine code x 4096 (0 .. 0x3F000) |
| 42:40 | band | band |
| 48:43, 54:49, 60:55, 66:61 | trim0..trim3 | slicer trims {ts, t4..t0} |
| 69:67 | seq | sequencer state: 0 OFFSET_CAL, 1 FREQ_ACQ, 2 PHASE_LOCK, 3 TRAINED |
| 73:70 | cal_done | per slicer, in trim order |
| 77:74 | cal_fail | per slicer, in trim order |
| 81:78 | c_int | CTRL integral gain |
| 85:82 | c_prop | CTRL proportional cells |
| 95:86 | last_step | last band step learned, fine codes x 16 |
| 102:96 | known | bit b: the step from band b to b+1 has been measured |
| 172:103 | step | step b (band b to b+1) at bits 103 + 10b, fine codes x 16 |

The start state (rx_pkg `START_STATE`, what rst_n gives) is band 0, fine 0, p off, trims 0,
OFFSET_CAL, C_INT 11, C_PROP 5, no step measured and the nominal step as the last one.

## Cosimulation wrapper `rx_cosim`

`rtl/cosim/rx_cosim.sv` wraps rx_logic for ngspice's d_cosim with Icarus (ivlng). Compile it
after the files of `rtl/files.txt` (the package must come first):
`iverilog -g2012 -o rx_cosim.vvp -s rx_cosim $(cat rtl/files.txt) rtl/cosim/rx_cosim.sv`.

| vector | bits | order, most significant first |
|---|---|---|
| din | 12 | refclk, ld, rst_n, clk250, e4[3..0], d4[3..0] |
| dout_2 | 14 | trained, vote[5..0], word[15..9] |
| dout_1 | 32 | word[8..0], word_clk, dco_rst, cal_b, cal, trim3, trim2, trim1, trim0, p[7..5] |
| dout_0 | 32 | p[4..0], c[7..0], r[7..0], band[2..0] |

As one 78-bit vector: band [2:0], r [10:3], c [18:11], p [26:19], trim0 [32:27], trim1 [38:33],
trim2 [44:39], trim3 [50:45], cal 51, cal_b 52, dco_rst 53, word_clk 54, word [70:55],
vote [76:71], trained 77. The d_cosim instance's input list is therefore
`[refclk ld rst_n clk250 e3 e2 e1 e0 d3 d2 d1 d0]` and its output list starts with `trained`.
dout is held at zero for the first 2 ps (ivlng drops outputs set at time 0).

The state to load is read at time 0 from `logic_state.txt` in the simulator's working folder:
one line of exactly 44 hex digits (STATE_W bits, zero-padded, as Python's `f"{s:044x}"`).
A missing, short or garbled file, an integrator above 63.0 or an unknown sequencer state prints a
line starting with `rx_cosim: ERROR` and loads the start state; treat that line as a failure.
The load reaches rx_logic 1 ps after the file is read, while din's ld is high.

## Time order and bit order

d4[k] is in time order, d4[0] the earliest bit of its 4 ns group; e4[k] is the edge sample half
a UI after d4[k], between d4[k] and d4[k+1]; e4[3] lies between d4[3] and the next group's d4[0].
A word is four groups in time order: word[4g+k] is group g's d4[k], word[0] the earliest bit.
`word` changes one clk250 period (4 ns at lock) after word_clk's rising edge and is read on its
next rising edge.

Which slicer gives which bit (`spice/deser4.sp`: q0..q3 are B3, A2, B2, A1):

| slicer | trim | bits |
|---|---|---|
| D0 | trim0 | d4[1], d4[3] |
| E90 | trim1 | e4[1], e4[3] |
| D180 | trim2 | d4[0], d4[2] |
| E270 | trim3 | e4[0], e4[2] |

## Phase vote and loop

A word votes 16 pairs (d[k-1], e[k-1], d[k]), the first with the previous word's last bit.
For a transition, an edge sample that already shows the new bit means the clock samples late:
+1 (raise the DCO frequency); one that still shows the old bit: -1. No transition: 0.

`bbpd_vote` counts a word in three clk250 stages, so that no clk250 period holds more than one
adder: the capture register's four up and four down flags are summed in pairs and registered
with a one-hot slot select (`f_up`, `f_dn`, `f_sl`, two bits a pair); the next edge adds the two
pairs into the group's 3-bit count and loads it into the group's slot (`s_*`, or for the last
group, the whole word into the count buffer `w_*`); the word's vote is the sum of the buffer's
four counts, up less down, which the word-rate logic takes three edges later (the SDC's
multicycle of 3). The vote is the same, edge by edge, as that of a single flag register and a
four-flag count: a hand run of both versions side by side in Icarus over 2,000,000 clk250
periods of random groups, with phase jumps, resets and loads, found no difference in 4,003,965
comparisons.

| path | law | reset |
|---|---|---|
| integrator | adds vote x 2^-C_INT codes a word (C_INT 0..12, 13..15 act as 12), clamps to [0, 63.0] | 0.0 |
| dsm1 | n = integer + carry of the fraction's accumulator; mean of n equals the integrator | n 0, acc 0 |
| prop_path | vote > 0: the first C_PROP cells on (9..15 act as 8); vote < 0: all off; 0: unchanged | all off |
| rowcol | n = 8 row + col; rows below `row` on; odd rows count from the right; one cell a step | r 0, c 0 |

The loop runs only in PHASE_LOCK and TRAINED: elsewhere the integrator holds and p is off.
MODE's hold bit freezes both the integrator and p.

Latency, counted by the Icarus bench: the clk250 edge that captures a word's last group is E0;
E1 registers its vote flags, summed in pairs, and loads the word buffer; E2 loads the word's
vote counts; word_clk rises at E4; E5 is the word enable (p changes, the integrator registers
the step); at E9 the integrator, the delta-sigma, r and c move. From the word's first group that is 2.0 and 3.0 word
clocks (1.75 and 2.75 while the word-rate logic ran on word_clk: the enable costs one clk250
period). With up to one clk250 period in the deserialiser, a slicer decision reaches p within
2.25 and r, c within 3.25 word clocks.

| gain | reset | why |
|---|---|---|
| C_INT | 11 | a one-sided PRBS7 vote moves the integrator 0.0127 fine steps (19 to 21 ppm) over the 3.25-word latency, 0.41 of a fifth of the proportional half step at C_PROP 5 (design review D10; loop gains below) |
| C_PROP | 5 | 5 of 8 cells, a half step of 243 to 309 ppm: at least 0.3 UIpp at every jitter frequency with the quiet DCO's walk and flicker (loop gains below) |

### Loop gains

The reset gains are chosen for the quiet DCO. The stability rule: PRBS7 gives about 8
transitions a word, so a one-sided vote moves the integrator 8 x 2^-C_INT fine steps a word;
over the 3.25 words from a slicer decision to r and c that must stay under a fifth of the
proportional path's half step, C_PROP/8 x 0.5 fine step / 2, that is 26 x 2^-C_INT <= C_PROP / 160
fine steps. The ppm columns take each corner's fine step (the median of the law, 1518 to 1667
ppm) and proportional cell (97 to 124 ppm, 0.47 to 0.62 of a fine step for eight cells) from
the block runs of 771dc2f; the worst ratio is the worst corner's. The last column is the phase
slope of a one-sided proportional path, half its step over a 16 ns word: a limit cycle over the
latency moves about 3.25 times that, so the model's margin case, below, gives the dither.

| C_INT, C_PROP | integral drift over 3.25 words (fine steps) | a fifth of the half step (fine steps) | ratio | drift (ppm) | a fifth of the half step (ppm) | worst ratio | phase slope (ps a word) |
|---|---|---|---|---|---|---|---|
| 11, 3 (the old reset) | 0.0127 | 0.0187 | 0.68 | 19.3-21.2 | 29-37 | 0.72 | 2.3-3.0 |
| 11, 4 | 0.0127 | 0.0250 | 0.51 | 19.3-21.2 | 39-49 | 0.54 | 3.1-4.0 |
| 11, 5 (the reset) | 0.0127 | 0.0312 | 0.41 | 19.3-21.2 | 49-62 | 0.43 | 3.9-4.9 |
| 11, 6 | 0.0127 | 0.0375 | 0.34 | 19.3-21.2 | 58-74 | 0.36 | 4.7-5.9 |
| 10, 5 | 0.0254 | 0.0312 | 0.81 | 38.5-42.3 | 49-62 | 0.87 | 3.9-4.9 |
| 10, 6 | 0.0254 | 0.0375 | 0.68 | 38.5-42.3 | 58-74 | 0.72 | 4.7-5.9 |
| 12, 4 | 0.0063 | 0.0250 | 0.25 | 9.6-10.6 | 39-49 | 0.27 | 3.1-4.0 |
| 12, 6 | 0.0063 | 0.0375 | 0.17 | 9.6-10.6 | 58-74 | 0.18 | 4.7-5.9 |

C_INT 10 needs C_PROP 5 or more, C_INT 11 C_PROP 3 or more, C_INT 12 C_PROP 2 or more.

The runs: the model (`cirlock_model`, commit 7e1c786's model with each pair as the reset on a
copy of `rtl/rx_pkg.sv`) on the parameter files of block runs by hand on commit 771dc2f (the
drawn slicer, ring and clock buffer extracted, the other blocks schematic), edited by hand for
the quiet DCO's assumption: c = 3.5e-16 s; the array's flicker density times (1.5 ps over its
3.67 / 3.59 / 3.76 ps from 1 MHz up)², so that its flicker from 1 MHz up is 1.5 ps a word; both
band hand-off kicks 20 ps with their measured signs. That is a word walk of sqrt(3.5e-16 s x 16
ns + 1.5²) = 2.8 ps, inside the 3 ps budget. Jitter tolerance: bench model's search (10^6 bits
a point, no error or slip, 1/64 of 2 UIpp resolution), the worst of the three corners; dither:
the margin case's proportional path less its 64-word moving mean, peak, over 2·10^6 bits at
+300 and -300 ppm. About 25 CPU s a pair and corner for the five searches, 10 s a margin run.

| C_INT, C_PROP | 0.1 MHz | 0.3 MHz | 1 MHz | 3 MHz | 10 MHz | dither peak, seed 1 (tt / ss / ff) | D0 phase rms, worst |
|---|---|---|---|---|---|---|---|
| 11, 3 | 1.45 | 0.17 (ff) | 0.42 | 0.45 | 0.45 | 47.5 / 40.7 / 37.5 ps | 15.4 ps |
| 11, 4 | 1.80 | 0.33 | 0.48 | 0.48 | 0.48 | 63.3 / 52.5 / 49.9 ps | 14.1 ps |
| 11, 5 | 1.95 | 0.39 | 0.48 | 0.52 | 0.52 | 60.7 / 62.0 / 56.2 ps | 14.6 ps |
| 11, 6 | 2.02 | 0.45 | 0.52 | 0.52 | 0.52 | 65.7 / 61.5 / 60.4 ps | 15.4 ps |
| 10, 5 | 3.08 | 0.39 | 0.48 | 0.55 | 0.52 | 66.0 / 58.5 / 56.8 ps | 14.9 ps |
| 10, 6 | 3.45 | 0.45 | 0.48 | 0.55 | 0.52 | 62.7 / 68.9 / 67.4 ps | 15.4 ps |
| 12, 4 | 0.95 | 0.33 | 0.45 | 0.48 | 0.48 | 58.4 / 53.4 / 49.0 ps | 14.0 ps |
| 12, 6 | 1.33 | 0.48 | 0.52 | 0.52 | 0.52 | 66.9 / 57.8 / 61.7 ps | 15.4 ps |

Four pairs went on to three seeds of the margin case at each corner and offset (18 runs each),
the drift case (seeds 1 and 7) and, for the two nearest, 0.3 UIpp at 0.3 and 1 MHz with seeds
2 to 6:

| C_INT, C_PROP | dither peak over 18 runs | runs over 60 ps | drift errors at ff, seeds 1 and 7 | 0.3 UIpp, seeds 2 to 6, runs with errors |
|---|---|---|---|---|
| 11, 3 | 37-48 ps | 0 | 16, 8 | not run |
| 11, 4 | 47-63 ps | 1 (63.3) | 8, 8 | 1 of 30 (0.3 MHz at ff: 16 errors) |
| 11, 5 | 51-64 ps | 4 (60.7 to 63.6) | 0, 0 | 0 of 30 |
| 12, 4 | 47-59 ps | 0 | 8, 50 | not run |

The drift errors at tt and ss were 0 for all four; the drift errors at ff come from the step
that a hand-off into a band never counted loads (`doc/failures.md`, Bit-level model), which no
pair removes. C_PROP 3 leaves 0.17 UIpp at 0.3 MHz at ff; C_PROP 4 holds 0.3 UIpp in every search
but not in every seed; C_INT 12 lowers the 0.1 MHz point to 0.95 UIpp and adds drift errors;
C_INT 10 and C_PROP 6 raise the dither without raising the 1 MHz point. The reset is C_INT 11,
C_PROP 5: at least 0.39 UIpp at every point of `make jtol`'s curve at every corner
(`doc/jtol_quiet.png`), 0.48 UIpp at 1 MHz, and a dither peak of 51 to 64 ps, at the +/-60 ps
budget and above it by up to 3.6 ps in 4 of 18 runs. No pair reaches the 0.6 UIpp aimed at 1 MHz
with the flicker in: on the same files with the flicker off, C_INT 11 and C_PROP 3 give 0.77
UIpp at 1 MHz at tt.

With C_INT 11 and C_PROP 5, `bench/logic.py` passes (1408 Icarus checks, 9 model cases, reset
test; 72 CPU s, commit 83e3561's tree). Bench model by hand on the block runs of 771dc2f (the
array's measured flicker, not the quiet DCO's), commit 0fe7f77:

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| errors at +300 / -300 ppm, 10^7 bits | 0 / 0 | 0 / 0 | 30 / 56 |
| slips at +300 / -300 ppm | 0 / 0 | 0 / 0 | 11 / 27 |
| errors at +1000 / -1000 ppm | 0 / 0 | 0 / 0 | 16 / 50 |
| reset to trained | 107.4 us | 75.4 us | 57.9 us |
| errors across two band hand-offs, 10^7 bits | 0 | 0 | 0 |
| jitter tolerance at 1 MHz | 0.17 UIpp | 0.11 UIpp | 0.02 UIpp |
| model CPU | 45 s | 39 s | 37 s |

The ff errors are the array's flicker (`doc/failures.md`): the loop needs the quiet DCO. On the
quiet DCO's files (bench model by hand with `--params`, commit 984be82, C_INT 11 and C_PROP 5)
every lock row holds:

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| errors and slips at +/-300 and +/-1000 ppm, 10^7 bits each | 0 | 0 | 0 |
| reset to trained | 100.2 us | 74.3 us | 58.0 us |
| errors across two band hand-offs, 10^7 bits | 0 | 0 | 0 |
| errors at 0 ppm, after a 100 ps phase step, after a vddo step | 0 | 0 | 0 |
| jitter tolerance at 1 MHz | 0.48 UIpp | 0.48 UIpp | 0.48 UIpp |
| model CPU | 39 s | 35 s | 37 s |

## Resets and the state load

| event | what it resets | what it keeps |
|---|---|---|
| rst_n low (asynchronous) | everything: start state, OFFSET_CAL after the release | - |
| watchdog | the loop, the frequency detector, the sequencer (to OFFSET_CAL, which passes straight to FREQ_ACQ) | trims, cal_done/cal_fail, registers |
| ld high (asynchronous load) | every flop: the state fields from ld_state, all others to their reset values | - |

The start state is band 0, fine 0 (integrator 0.0), p off: the slowest code the DCO has at every
corner (design review D2). dco_rst = ~rst_n | watchdog, from the pin and a flop, without a
glitch. rst_n and the watchdog's release need no synchroniser: dco_rst holds the ring (and
with it clk250) during reset, and the first clk250 edge comes only after the ring starts.

ld is an asynchronous load (rst_n has priority). While ld is high the outputs show the loaded
codes; when it falls the logic runs on from that state at the next clk250 edge. ld_state must be
settled before ld rises (in simulation not in the same time step), and ld must fall a recovery
time before a clk250 rising edge. The fine code shown after a load is
n = integ[17:12] + (acc < integ[11:0]). The word being assembled, the pending vote, a count in
progress and a band step not yet learned are dropped by a load; a load in FREQ_ACQ starts the
acquisition from its first count, a load in PHASE_LOCK starts a new 64-word window, a load in
OFFSET_CAL with cal_done = 1111 goes straight to FREQ_ACQ. `state` gives the same fields, for the
model's hand-over to the transistor lane; `state` equals ld_state right after a load.

## Sequencer

| state | does | ends | time-out (refclk periods) |
|---|---|---|---|
| 0 OFFSET_CAL | runs offset_cal unless every slicer is calibrated since rst_n (or MODE asks again) | offset_cal done | 625 (2 x 20 us) |
| 1 FREQ_ACQ | the counts below; loop held, p off | integrator loaded | 3200 (2 x 102 us) |
| 2 PHASE_LOCK | loop runs | vote sign changed >= 8 times in a 64-word window | 1563 (2 x 50 us) |
| 3 TRAINED | loop runs, band hand-offs | only at the ends of bands 0 and 7 | none |

A time-out restarts FREQ_ACQ and keeps the trims; STATUS counts restarts (saturating at 7).

FREQ_ACQ counts, each after the codes are loaded and one whole refclk period of settling:

| step | band, code | N | result |
|---|---|---|---|
| band search | 0, 1, ... at 32 | 32 | step up while the count is more than half a band (20 counts) below 512 |
| fine estimate | - | - | n = 32 + round((512 - count) x 1953 ppm / FINE_PPM) |
| neighbour | band above at 32 (the band below was counted on the way) | 32 | when n < 12 or n > 51: keep the band whose n is nearer 32 |
| fine | lock band, n | 256 | integrator = n + (4096 - count) x 244 ppm / FINE_PPM, fraction kept |
| hand-off up | lock band at 59, band above at 59 - step | 256 each | step b (band b to b+1) from the count difference |
| hand-off down | lock band at 4, band below at 4 + step | 256 each | step b-1 |

The sequencer takes freq_detect's and offset_cal's outputs (done, count, ref_tog, cal_done) at
the word enable, a word clock after they change, and scales a count in three word clocks
(difference, product, results) before it takes it; beside counts of 2 to 16 us the delay is
nothing. PHASE_LOCK counts the vote's sign changes a word after the loop takes the vote.

The first step estimate comes from the two N = 32 counts of adjacent bands (or the nominal
79000 / 1620 = 48.8 codes). FINE_PPM = 1620 (the DCO's first-cut median fine step) is a
localparam in rx_pkg. Steps outside 24..54 codes are not learned. Worst case: 9 counts at
N = 32 and 5 at N = 256, about 102 us.

In TRAINED, when the integer code reaches 59 (or falls below 4) the band steps up (down) by one
and the integrator loads the present value minus (plus) the step of that boundary: the measured
step, or the last step learned when that boundary was never measured. Band, r and c change on
the same word_clk edge. 1024 words after a hand-off the settled integrator gives the step of
that boundary again (the code before the hand-off minus the code after). Only band 7 at 63.0 and
band 0 at 0.0 fall back to FREQ_ACQ.

## Offset calibration

With cal high (cal_b low) the term opens its series switches and shorts the slicer side. After
256 groups (1 us) of settling, each search step waits 16 groups after a code change and counts
32 groups, 64 decisions a slicer; more than 32 ones means the slicer says 1 too often. The first
step (code 0) sets the sign: ts = 1 (a positive code, which raises the input at which the
decision flips) for a slicer that says 1 too often. Then t4..t0 are tried from the top, each kept
while the decisions still lean the same way. A last count at the final code sets cal_fail for a
slicer whose magnitude is 31 and whose 64 decisions are all still on the side that asked for
more. Each group's two decisions of a slicer are summed and registered, and added to its count
a clk250 period later, the last group's in a TALLY period after the count; each step's verdicts
are registered a clk250 period before the trims take them (JUDGE, then DECIDE), so that no
clk250 period holds more than one adder or a count's comparison and the trim update together.
The four slicers are searched together: 7 counts, 592 groups and 21 clk250 periods of tallies,
verdicts and decisions, 2.4 us at 250 MHz (3.4 us from band 0 in the bench). The sequencer goes
on with the trims found, failed or not. The counters' enables and clears, the verdicts' and the
trims' loads come from flops that follow the search's state (`idle`, `waiting`, `counting`,
`judging`, `decide_go`), not from a decode of it, and a trim written through the registers is
registered in offset_cal (`tw_*`) before it sets the trim, a clk250 period later: all of it keeps
the search within one clk250 period at the slow corner.

## Frequency detector and watchdog

freq_detect synchronises refclk into clk250 (two flops, an edge flop and a registered edge),
waits for one refclk edge, skips one whole period, then counts clk250 periods over the next N
periods (16 a period at lock; N = 32 gives 1953 ppm a count, N = 256 gives 244 ppm). The count
runs in two 7-bit halves, the high half stepping a period after the low one wraps, and is taken
a clk250 period after the last edge, so no clk250 period holds more than a 7-bit carry. The
period count steps to its increment, registered a period before (refclk edges are at least two
clk250 periods apart), and the count's clear and enable come from flags that follow the state
(`skipping`, `counting`). A hand run against the earlier version side by side in Icarus
(3,000,000 clk250 periods, a random refclk, starts, N, resets and loads) found no difference in
6,000,630 comparisons. It also toggles ref_tog at each refclk edge, the sequencer's time base.

The watchdog divides clk250 by 64 (a toggle every 32 periods; clk250 / 16 would alias with
refclk at lock) and passes it through two flops into the refclk domain. 8 refclk periods without
a toggle assert dco_rst and the loop reset for 4 refclk periods and set the sticky STATUS bit.

## Registers

Sampled at word_clk's rising edge (by clk250 registers, at the clk250 edge that raises word_clk)
while reg_we is high, and written at the word enable one clk250 period later; reg_rdata is the
register at reg_addr. CAL and TRIM0-3 read copies of offset_cal's registers taken at each word
enable, so a read may lag the search by a word.

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | [3:0] c_int, [7:4] c_prop | 0x5B (11, 5) |
| 1 | MODE | [0] hold loop, [1] manual codes, [2] restart calibration (self-clearing), [3] clear PRBS count (self-clearing) | 0 |
| 2 | STATUS | [2:0] state, [3] trained, [4] watchdog fired (sticky), [7:5] restarts | - |
| 3 | CAL | [3:0] cal_done, [7:4] cal_fail (trim order) | 0 |
| 4 | BAND | read: band; write: manual band | 0 |
| 5 | FINE | read: fine code; write: manual fine code | 0 |
| 6-9 | TRIM0-3 | [5:0] {ts, t4..t0}; a write sets the trim while no search runs, a clk250 period after the word enable | 0 |
| 10, 11 | PRBS_ERR | error count, low and high byte | 0 |
| 12 | PRBS | [0] lock, [1] pattern seen since the last clear | 0 |

Manual codes load BAND and FINE every word, hold the loop and stop the sequencer; clearing the
bit restarts FREQ_ACQ.

## PRBS checker

x^7 + x^6 + 1 on `word`, word[0] first. Unlocked, it predicts each bit from the bits received
7 and 6 before (self-synchronising) and locks after two error-free words that are not all zeros.
Locked, the predictor runs on its own, so one bit error counts once; more than 4 errors in a word
drop the lock. A word's errors are added to the count at the next word clock; the count saturates
at 65535.

## Tests

| command | what |
|---|---|
| `python3 bench/logic.py` | the model's cases, the Icarus bench below and the reset test; prints `failures = M` and `reset_unknown_bits = N`, exits non-zero when either cannot run; with `--strict` also on any miss, failed check or unknown bit (the fault's command) |
| `iverilog -g2012 -I rtl/tb -o build/tb_rx_logic.vvp -s tb_rx_logic $(cat rtl/files.txt) rtl/tb/tb_rx_logic.sv && vvp -n build/tb_rx_logic.vvp` | unit cases, the loop against a reference, state load, latency, freq_detect, offset_cal (with slicers beyond the range), PRBS checker, and a bring-up in a behavioural lane; last line `tb_rx_logic: N passed, M failed` |
| `python3 bench/lib/logic_reset.py` | every output bit after rst_n at six instants, reg_rdata at all 16 addresses: `reset_unknown_bits = N` |
| `python3 tests/test_logic_reset.py`, `tests/test_rx_cosim.py`, `tests/test_logic_bench.py` | the reset test with a planted uninitialised output (`tests/cases/reset_uninit.patch`), the cosimulation wrapper (state file, vector order, and once through ngspice's d_cosim), the bench's reader |
| `verilator --lint-only -Wall $(cat rtl/files.txt) --top-module rx_logic` | lint |
| `yosys -p "read_verilog -sv $(cat rtl/files.txt); hierarchy -top rx_logic; proc; check -assert"` | Yosys reads it |

Results of hand runs of the RTL simulations (Icarus 13.0, behavioural lane, no corner) at
bdb02ed, with the word-rate logic behind the clock gate:

| figure | value |
|---|---|
| tb_rx_logic | 1408 passed, 0 failed (bench `logic --strict` by hand on a copy of bdb02ed: 9 model cases passed, 245 CPU s in all) |
| reset_unknown_bits | 0 |
| latency, decision to p / to r, c | 2.0 / 3.0 word clocks from the word's first group |
| reset to TRAINED | 96.8 us: OFFSET_CAL 3.4, FREQ_ACQ 92.4, PHASE_LOCK 1.0 |
| offset search, +20 / -33 / +5.3 / -0.9 mV | codes +10, -17, +2, 0: residuals 1.6, 1.7, 1.6, 0.9 mV |
| slicers at +80, -80, -70 mV | cal_fail set, codes at +/-31, done in 2.4 us |
| PRBS errors, 20 us trained | 0 |
| band hand-off by drift | band 3 to 4, code 12 after it, 0 PRBS errors; step learned 46.81 codes against the law's 46.97 |
| watchdog | dco_rst within 12 refclk periods of clk250 stopping; TRAINED again without calibration |
| Verilator -Wall, Yosys check | clean, 0 problems |

The fault `tests/faults/vote_edge_early.patch` (each transition paired with the edge sample one
UI early) makes this bench fail its vote cases and, in the bring-up, gives PRBS errors while the
sequencer still reaches TRAINED: its sign-change test does not see the fault, the errors do. The
sign-off configuration runs it as its own command on a patched copy, `bench/logic.py
--units-only --strict` (no corners): the Icarus bench's block cases alone, about 30 CPU s, since
the bring-up with a DCO takes nine tenths of the bench's time. It must fail and print
`FAIL: vote PRBS7 word`.

The bring-up case runs a second rx_logic with a behavioural DCO (7.9 % a band, 0.162 % a fine
cell, a proportional cell 1/16 of a fine cell, 500 MHz at band 3 code 33.3), a PRBS7
transmitter at +100 ppm with 80 ps edges, four slicers with offsets of +20, -33, +80 and -0.9 mV,
1 mV rms noise, 2 ps rms jitter and 1.84 mV trim steps, and refclk at 15.625 MHz. It checks
reset to TRAINED within 200 us, the trims, D180's cal_fail, PRBS errors after training, the
registers, a drift that hands off to the next band (code after the hand-off, the learned step,
errors across it), the watchdog when clk250 stops (restart without calibration, trims kept,
sticky bit), the fine end of band 7 (back to FREQ_ACQ) and manual codes. `+system_only` runs only
this case; `+trace` prints the loop once a microsecond.

Yosys's slang front end refuses flops with both an asynchronous reset and an asynchronous load
(`read_slang`: "multiple asynchronous loads unsupported"), so the logic is read with
`read_verilog -sv`, which has no `import`: the modules name the package's constants as
`rx_pkg::NAME`.

## The routed logic (bench `flow`)

`make flow` (`bench/flow.py`) runs the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform
sky130hd) from `rtl/` with `flow/config.mk` and `flow/constraint.sdc` on four cores, in
`build/flow/`, one ORFS stage at a time (synth, floorplan, place, cts, grt, route, finish, and
KLayout's DRC of the final GDS), and prints each stage's wall and CPU time as it ends and a table
of them at the end. It then times the routed layout with its SPEF at the slow and the fast
Liberty corner, one corner at a time (`flow/timing.tcl`), counts the max-slew, max-capacitance
and max-fanout violators at both corners and the router's and KLayout's DRC markers, and takes
the power at tt_025C_1v80 over 1.0 Gb/s (`flow/power.tcl`) with the activity of a trained window
of the logic bench's behavioural lane: the calibration from rst_n, then a load of the lock band
and code in PHASE_LOCK in place of FREQ_ACQ's counts (`+skip_acq`), and 8 us of PRBS7 from 5 us
after `trained` rises. The flow's `make lvs` fails as installed, so no LVS of the logic is
claimed.

| figure printed | what |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst over both corners (also each corner's) |
| `electrical_violations` | max-slew, max-capacitance and max-fanout violators, both corners summed; the report's tables must hold as many rows as STA counts, else the bench fails |
| `drc_violations` | router and KLayout markers |
| `logic_mw`, `logic_pj` | power at typical, and over 1.0 Gb/s |

| constraint | value | why |
|---|---|---|
| clk250 | 3.5 ns | one band and a few fine codes above lock during acquisition |
| word_clk | clk250 / 4, generated on reg_stage's divider flop | the receiver's word clock, for the ports it reads |
| refclk | 64 ns, asynchronous to both | reaches clk250 only through freq_detect's synchroniser |
| d4, e4 | input delay 0.03 to 0.42 ns after clk250's falling edge | the deserialiser's window at seven corners (design review R5) |
| word-rate registers | multicycle 4 (hold 3) among themselves | they share the word gate |
| vote count buffer | multicycle 3 (hold 2) into the word registers | it loads three edges before the gate opens |
| DCO codes | settle 7 ns before word_clk's next edge, no hold relation | the array takes them as levels |
| trims, cal | two clk250 periods, 0.5 ns of wire | the search waits 16 groups after each change |
| fanout | at most 20 loads a net | the kit's Liberty sets none |
| derate, uncertainty | 5 % early and late; 0.10 ns setup, 0.05 ns hold | |

| flow setting | value | why |
|---|---|---|
| utilisation, placement density | 50 %, 0.65 | 57 % after repair |
| repair margins | setup 0.2 ns, hold 0.1 ns; slew and load 20 % | the routed wires cost about 0.1 ns of setup and some slew against the global route's estimate |
| clock tree leaves | 16 sinks at most | within the fanout limit |
| global route (`flow/fastroute.tcl`) | met1 0.6 and met2 0.4 of their tracks left to pin access, 0.2 elsewhere | with the kit's 0.2 everywhere the detailed router starts from about 4400 violations, mostly met1 shorts, at 11 CPU minutes a pass |
| pin access (`flow/pre_grt.tcl`, `DETAILED_ROUTE_ARGS`) | searched once, by the detailed router, for at least two access points a pin | the kit's flow searches before the global route and again in the detailed route, 11 CPU minutes each here; one access point leaves the full adders without a pattern |
| antennas (`flow/post_grt.tcl`) | diodes with a 30 % margin after the global route | a violation left for the detailed route makes the flow route the block again |

Results of hand runs of `bench/flow.py --cores 4` (each alone on the machine):

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | +0.157 ns: u_cal.ones[23] | +1.660 ns |
| hold slack | +0.280 ns | +0.127 ns |
| electrical violators | 0 | 0 |
| DRC markers, router and KLayout | 0 and 0 | |
| power at tt_025C_1v80, clk250 at 4 ns | 13.93 mW, 13.93 pJ/bit | |
| area | 73,452 µm² of cells at 57 % | |

These come from commit bdb02ed. Its run, stage by stage (wall and CPU seconds):

| stage | wall s | CPU s |
|---|---|---|
| synth | 80 | 81 |
| floorplan | 33 | 40 |
| place | 110 | 186 |
| cts | 35 | 52 |
| grt | 52 | 98 |
| route | 604 | 1993 |
| finish | 69 | 74 |
| drc | 212 | 252 |
| timing, activity, power | 26 | 26 |
| all | 1221 | 2803 |

The detailed route is most of it: the pin access search (6 to 7 CPU minutes), four full passes
of about 4 CPU minutes each, and, in this run, one antenna violation after it, which made the
flow search the pin access and route again (8 CPU minutes). The runs before it on the way there:

| commit | change | CPU s | wall s | setup (slow) | hold | electrical | DRC |
|---|---|---|---|---|---|---|---|
| 773d4e4 | utilisation 35 %, state load in the netlist | 4122 | 1534 | −0.021 | +0.113 | not read | 0 |
| 68a5d2b | vote retimed, no state load, utilisation 50 % | stopped after three detailed-route passes (4408, 2722, 2413 violations, 11 CPU minutes each); the global route 912 CPU s, 212 s wall of it the pin access | | | | | |
| 332d39c | one pin access search, met1 and met2 left to it, setup margin 0.25 ns | the global route congested (cells at 59 %) | | | | | |
| 314e49c | setup margin 0.15 ns, met1 0.6 and met2 0.4 | 4239 | 1615 | +0.015 | +0.129 | 6 | 0 |
| 1cbc632 | offset_cal's counts from flags, setup margin 0.2 ns, slew and load margins, leaves of 16 | 2905 | 1182 | +0.025 | +0.094 | 0 | 0 |
| 11eaead | freq_detect's count from flags, the word enable on dfrtp_2, antenna diodes | 2386 | 1042 | +0.043 | +0.093 | 0 | 0 |
| 3960b7b | offset_cal's trim and verdict loads from flags | 2109 | 951 | −0.004 | +0.104 | 0 | 0 |
| 7ccd977 | offset_cal's decisions summed before the count (TALLY) | 2663 | 1105 | −0.292 | +0.100 | 0 | 0 |
| bdb02ed | DECIDE from its flag | 2803 | 1221 | +0.157 | +0.127 | 0 | 0 |

The detailed router's passes vary from run to run with the placement: a hard spot takes a slow
"stubborn tiles" pass (17 CPU minutes at 314e49c), and an antenna violation left after it a second
routing (at 314e49c, 1cbc632, 7ccd977 and bdb02ed). The flow has not yet reached 30 CPU minutes.

The power propagates the combinational nets' activity from the registers' (OpenSTA): of the
13.9 mW at bdb02ed, 6.2 mW are the flops (their clock pins most of it), 4.5 mW the clock tree
and 3.3 mW the combinational cells. The figure is not comparable with the 10.02 mW of 773d4e4
beside it: that run's activity and its annotation were not kept, so the change cannot be split
between the state load gone and the denser layout's clock tree.
