# Benches

The benches are the files in this folder. `signoff/cirlock.toml` and the drawn blocks'
configurations (`signoff/slicer.toml`, `signoff/dco_ring.toml`, `signoff/clkbuf.toml`) name them, and you run one at one corner with `signoff sim signoff/cirlock.toml BENCH --corner
tt_027C_1v80`. Each prints its figures as `name = number`, with progress lines before them.
Times are each bench's own CPU seconds at one corner in the clean-clone CI run of e618794
(README, CPU table), where that run recorded them.

| bench | files | what it prints | how long |
|---|---|---|---|
| `channel` | `channel.sp`, `channel_post.py` | the channel's loss at 500 MHz, its pulse against the inverse FFT of its S21, crosstalk, cursors and delay | about 120 s (`signoff sim` at tt by hand on commit d50dcd8: 119 s of user time) |
| `dco` | `dco.py` | the DCO's composed law: band margin of 500 MHz, largest fine step and its ratio to the median, falling steps, the proportional cells in fine steps | 195 to 213 s |
| `dco_time` | `dco_time.py` | full DCO transients against the law: law error in fine steps, failed starts, supply sensitivity, band hand-off kick | 623 to 752 s |
| `offset` | `offset.py` | one mismatch sample of the slicer: raw offset, the logic's trim search, residual offset | about 38 s a sample |
| `model` | `model.py` | block runs at the corner, then the bit-level model's cases: lock at ±300 and ±1000 ppm, time to trained, calibration residual, drift, jitter tolerance | 549 to 604 s |
| `lane` | `lane.py` | block runs, the model to trained, the edge run that finds the lane's own ring edge for the handover, then the transistor lane with the logic in d_cosim: errors at the deserialiser and the word port, eye, energy, margin, phase and votes against the model, the edge slicers' own instant | 1452 to 2204 s |
| `logic` | `logic.py` | the logic's loops closed around the model, its Icarus bench and its reset test: failed cases, unknown bits after reset | 176 s |
| `flow` | `flow.py` | the logic through the kit's stock ORFS flow: setup and hold slack at the slow and fast corners, electrical violators, DRC markers, energy | 2672 s on four cores |
| `decision` | `decision.sp` | the drawn slicer's ck to q for ±1 mV (`signoff/slicer.toml`) | not recorded in that run |
| `ring` | `dco_ring_phase.sp` | the drawn ring's phase error at its 500 MHz current (`signoff/dco_ring.toml`) | about 5.5 s (`doc/dco_ring.md`) |
| `clkbuf` | `clkbuf_phase.sp` | the drawn clock buffer's worst quadrature or duty error (`signoff/clkbuf.toml`) | 2.6 to 4.0 s (`doc/clkbuf.md`) |

These run by hand, outside CI:

| file | what it does |
|---|---|
| `crossed.py` | the blocks' hand decks at the crossed corners (`doc/crossed_corners.md`), the late edge decisions of the deserialiser deck's raw file (`doc/clocks.md`), and the slicer's memory deck (`doc/slicer.md`) |
| `clock_loads.py` | each rail clock's load in the lane and the four phases, or the DCO alone with one capacitor a phase (`doc/clocks.md`) |
| `crossed_lane.py` | the lane at the crossed corners (`make lane-crossed`), then `pages/lane_table.py`'s table |
| `dco_ring_mismatch.py` | the ring's frequency spread under mismatch at the 500 MHz current |
| `blocks/` | hand decks of single blocks: `ngspice -b bench/blocks/DECK.sp` with `SPICE_USERINIT_DIR=build/hand` |
| `hand/` | the hand-run headers (`make setup` writes them into `build/hand/`) |

## lib/: what the benches share

| file | what |
|---|---|
| `blockruns.py` | the block runs behind the model's parameter file (`model`, `lane`, `offset`) |
| `dcolaw.py`, `dcorun.py` | the DCO's law from DC array currents and the ring's f(I); single DCO transients |
| `slicerrun.py` | the slicer's decks: offset bisection at a trim code, aperture |
| `ringnoise.py` | the ring's random-walk constant with the array's own noise density injected, the whole walk over a word and the array's flicker for the model, a block run of `model` |
| `spicerun.py`, `rawfile.py`, `measure.py` | the one ngspice runner, the raw-file reader and the shared measurements |
| `link.sp`, `prbs.py` | the bench transmitter and channel, and seeded PRBS7 sources |
| `logic_reset.py` | the logic's Icarus reset test, run by `logic` |
| `slot_exec.py` | keeps the crossed-corner lanes' ngspice processes to N at a time (`crossed_lane.py`) |

## pages/: the plot and page generators

Each writes a picture or a page under `doc/` from a run's output, and names that run in it:
`plot_eye.py`, `plot_dco.py`, `plot_channel.py`, `plot_training.py`, `plot_jtol.py`,
`plot_margin.py` and `plot_ringnoise.py` draw the plots; `plot_offset.py` writes
`doc/offset.md` with its histogram, `budget.py` `doc/budget.md` (it runs bench `model` and the
offset samples where a sign-off run lacks them), `datasheet.py` `doc/datasheet.md`, and
`lane_table.py` the crossed-corner lanes' table. The Makefile's targets call them.
