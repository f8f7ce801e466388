# Review table

Each finding of "Design review of the Cirlock plan" (R1-R10) and each case of the second review
of the plan (Cirlock issue "Cases from a second review of the plan", cases 1-3), with the test or
row of this project that covers it and its status now. A finding whose test is not built yet is
also a key in `signoff/pending`.

Status words: **built** (the fix is in the design and its test runs in CI), **fix built, test
pending** (the fix is in the design, its row or bench not yet), **not built** (neither yet).

| finding | fix in the design | test or row | status |
|---|---|---|---|
| R1 eight bands cannot place 500 MHz at every corner | series res_generic_po in `spice/dco_array.sp` sets most of the ring current; 8 equal-ratio bands | rows `dco_band`, `dco_fine_step`, `dco_step_uniformity` at every corner (bench `dco`), band span and least overlap printed | fix built (first cut) and not yet enough: the lane's block runs put 500 MHz in band 3 at tt and band 7 at ss, and in no band at ff (band 0 at code 0 is above it); bench `dco` not built (pending) |
| R2 DCO supply sensitivity | DCO and clkbuf on their own pin `vddo` (`spice/dco.sp`, `spice/lane.sp`) | stretch row `dco_supply`; model case with a vddo step | fix built, test pending: bench `dco` and model not built |
| R3 the lane starts from the model's digital state but not its analog state | `bench/lane.py`: DCO nodes as `.ic` from a DCO run at the handed-over code, clock-path delay (clkbuf and slicer aperture) measured at the corner, transmitter started a pulse length before checking, logic loaded through its state-load port (`rtl/cosim/rx_cosim.sv`), refusal beyond 20 ps | bench `lane` phase check (`phase_ps`); rows `lane_errors`, `model_margin`, stretch row `model_phase` | built for the lane's own set phase; the model's phase (`model_margin`, `model_phase`) pending: model not built |
| R4 `model_margin` compared two loops that dither on their own | margin taken at the lane's own data sampling instants | row `model_margin` | not built: the model comes next (the lane already prints `margin_mv` at its own instants) |
| R5 deserialiser-to-logic window | `spice/deser4.sp` launches q on clk250's falling edge | rows `flow_setup_slack`, `flow_hold_slack` with the deser window as input delays | fix built, test pending: flow not built |
| R6 band ends, drift, ΔΣ wrap | integrator clamped to [0, 63.0] (`rtl/integrator.sv`); frequency detector's neighbour-band rule and band stepping in TRAINED not built | logic bench cases at both fine ends; stretch row `drift_errors` | clamp built and checked in `rtl/tb/tb_rx_logic.sv` (hand bench); the rest not built |
| R7 offset calibration measured the far end's data | series isolation switches pad to slicer opened by `cal`, short on the slicer side (`spice/term.sp`) | row `cal_in_traffic`; logic bench case with the far end sending during cal | fix built in `term`, test pending: offset calibration and model not built |
| R8 no defined DCO start; logic on the DCO's clock | `dco_rst` start-up hold in `spice/dco_ring.sp`; asynchronous reset of the codes to the start code (`rtl/rx_logic.sv`) | row `dco_start`; logic bench watchdog case | fix built (watchdog not built), test pending: bench `dco` not built |
| R9 frequency acquisition overran its budget | frequency detector at N = 32 then one N = 256 count | row `reset_to_trained` | not built |
| R10 CI time | benches sized for CI; `.ci/run` prints its time | the CI run's time, printed by `.ci/run` | built |
| 2nd review, case 1: the lane passes even if the phase detector pairs the wrong samples | time order of d4 and e4 stated in `spice/lane.sp`, `spice/deser4.sp` and `rtl/rx_logic.sv` (e4[k] half a UI after d4[k]), and checked in the deserialiser's hand bench and the logic's hand bench (vote sign for a late and an early clock) | lane runs started 100 ps early and 100 ps late that print failing figures unless the votes have the right sign | held for the plan; order stated and checked by hand benches; the early/late lane runs not built (pending) |
| 2nd review, case 2: the watchdog samples clk250 / 16 at its own rate | the watchdog (not built) takes clk250 / 64, which flips every two refclk periods at 500 MHz and within eight at the slowest band | a long model run at 0 ppm | held for the plan; watchdog and model not built (pending) |
| 2nd review, case 3: the second band hand-off after training has no measured code | FREQ_ACQ (not built) measures equivalent codes for every adjacent pair of bands | model drift case crossing two band boundaries | held for the plan; sequencer, frequency detector and model not built (pending) |
