# Cirlock receive logic

The receive logic (`rtl/`, synthesisable SystemVerilog, files in compile order in
`rtl/files.txt`) takes the deserialisers' 4-bit groups at 250 MHz, assembles 16-bit words,
votes the clock's phase from the edge samples and steers the DCO; a sequencer brings the lane up
from reset (offset calibration, frequency acquisition, phase lock) and keeps it trained.

## Ports of `rx_logic`

| port | dir | bits | meaning |
|---|---|---|---|
| clk250 | in | 1 | DCO / 4 (the deserialisers' clock) |
| rst_n | in | 1 | asynchronous reset, active low |
| refclk | in | 1 | 15.625 MHz reference, asynchronous (two-flop synchroniser) |
| d4, e4 | in | 4, 4 | data and edge groups; d4[0] the earliest bit, e4[k] half a UI after d4[k] |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write, sampled at word_clk's rising edge |
| ld, ld_state | in | 1, STATE_W | asynchronous load of the whole state (bench only) |
| band, r, c, p | out | 3, 8, 8, 8 | DCO codes, from flops |
| trim0..trim3 | out | 6 each | slicer trims {ts, t4..t0} of D0, E90, D180, E270 |
| cal, cal_b | out | 1, 1 | calibration short and its complement |
| dco_rst | out | 1 | DCO hold |
| word, word_clk | out | 16, 1 | received word (word[0] the earliest bit), clk250 / 4 |
| reg_rdata | out | 8 | register read at reg_addr |
| trained | out | 1 | bring-up done |
| state | out | STATE_W | the state in the ld_state layout |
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
OFFSET_CAL, C_INT 11, C_PROP 3, no step measured and the nominal step as the last one.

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
