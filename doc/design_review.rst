Cirlock design review
=====================

The plan was read by reviewers who had no part in it, three times for the first version
(findings R1-R10: ordinary operation; limits, errors and mode changes; budgets), once more for
its second reading (cases S1-S3), again after the first transistor lane (findings D1-D13), and
a third time once every part of the specification was built (findings E1-E16), and a fourth
time for the work beyond it: the quiet DCO, the logic at the word rate and the second lane
(findings F1-F7).
Each row gives the failing case, its severity, the fix now in the plan or the reason for none,
and the test or run that covers it.

The last column says what this tree holds: **built** means the fix is in the design and its
test runs; **planned** means the test (or the fix) is assigned in the plan and not built in this
tree yet, and its row stands in ``signoff/pending``. Severity: **high** stops the lane or
passes a broken design; **medium** breaks a row at some corner or mode; **low** costs time or
clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - In this tree
   * - R1
     - Eight coarse bands span 1.7-2.1x, while a ring fed through PMOS resistors moves 2-3x at a
       fixed code from ss_105C_1v71 to ff_n40C_1v89; ``dco_band`` fails at ss or ff.
     - high
     - A series res_generic_po sets most of the ring current (spread ≤ 1.6x); 8 equal-ratio
       bands of about 8 %; the same fine percentage in every band; overlap ≥ 12 fine steps.
     - Bench ``dco`` rows ``dco_band``, ``dco_fine_step``, ``dco_step_uniformity`` at every
       corner; it prints band span and least overlap.
     - Built: bench ``dco`` in CI at every corner (the centred DCO, D1; poly fine cells and
       16 µm mirror diodes). At the crossed corners (``doc/crossed_corners.md``, hand runs) the
       overlap is 11.9 fine steps and the fine range 9.2 % at ss_105C_1v71_rclow, under the 12
       and 9.5 % (``signoff/pending``: ``dco-crossed-overlap``).
   * - R2
     - f ∝ V² gives about 1100 ppm per mV of supply; a 3 mV step walks the phase 0.04 UI a
       word beyond the proportional path.
     - medium
     - DCO and clkbuf on their own pin ``vddo``; sensitivity printed; a vddo regulator is the
       first block beyond the specification.
     - Bench ``dco_time`` vddo step (stretch row ``dco_supply``); bench ``model`` vddo-step
       case.
     - Built: ``dco_time`` prints ``supply_ppm_per_mv`` (566 ppm/mV at tt, commit 1af6864); the
       model's vddo-step case gives no error at every corner.
   * - R3
     - The transistor lane starts its DCO and divider nodes from ``.op`` and leaves the
       clock-path delay out of the saved phase; the 127 checked bits fall inside re-lock.
     - high
     - Phase defined at the slicer aperture with the corner's clock-path delay; DCO nodes as
       ``.ic`` from a DCO run; TX and aggressor start a pulse early; state-load port; the lane
       refuses to count beyond 20 ps from the model's phase.
     - Bench ``lane`` phase check (``phase_ps``); rows ``lane_errors``, ``model_margin``;
       stretch row ``model_phase``.
     - Built: the lane starts from the model's trained state and refuses to count beyond 20 ps from
       the model's phase (bench ``lane``).
   * - R4
     - ``model_margin`` compared two loops that dither on their own: 60 ps of drift moves the
       eye height 20 %, so the row passes or fails by chance.
     - medium
     - Margin taken at the lane's own sampling instants; the model's figure is its pulse
       superposition at those instants.
     - Bench ``model`` row ``model_margin``.
     - Built: bench ``lane`` prints ``margin_error_pct`` against the model's superposition at the
       lane's own instants.
   * - R5
     - q valid only ±0.3 ns around clk250's rising edge against a 0.5-1 ns logic clock tree:
       capture mixes two 4-bit groups.
     - high
     - ``deser4`` launches q on clk250's falling edge (±1.7 ns at tt); the flow's SDC carries
       the measured window as input delays and the divider's latency.
     - Bench ``flow`` rows ``flow_setup_slack``, ``flow_hold_slack``; the window from hand deck
       ``bench/blocks/deser_tb.sp`` (``deser_q_change_*``), crossed corners in
       ``doc/crossed_corners.md``.
     - Built: the window is in ``flow/constraint.sdc`` as input delays, and bench ``flow`` runs
       in the sign-off configuration: the d4/e4 capture meets setup and hold at both corners
       (worst fast setup ``d4[0]``, +1.350 ns; CI run of 36be40e). ``flow_hold_slack`` and
       ``flow_drc`` are met; ``flow_setup_slack`` misses by 0.021 ns on the vote's count buffer
       (``signoff/pending``).
   * - R6
     - The frequency detector keeps a band whose fine range ends short of the target; drift
       after training pins the integrator; 63 + 4095/4096 makes the ΔΣ emit 64, which wraps
       to 0.
     - medium
     - Integrator clamped to [0, 63.0]; neighbour band tried within 12 codes of an end; in
       TRAINED the band steps at codes 4 and 59 with a measured equivalent code.
     - Bench ``logic`` cases at both fine ends; stretch row ``drift_errors``.
     - Built: clamp, neighbour-band rule and band steps in TRAINED; bench ``logic`` cases
       ``fine_low_end``, ``fine_high_end``, ``hand_off_up``, ``hand_off_down``; the model's drift
       case.
   * - R7
     - Shunt switches across the 100 Ω termination leave 70-90 % of the far end's data at the
       slicers during calibration; trims end anywhere in ±60 mV.
     - high
     - Series isolation switches pad to slicers opened by ``cal`` (R_on ≤ 100 Ω at ss, leak
       ≤ 1 mV), the short on the slicer side; the model applies the measured leak.
     - Bench ``model`` row ``cal_in_traffic``; bench ``logic`` case with the far end sending
       during cal; leak from hand deck ``bench/blocks/term_tb.sp`` (``term_leak_mv``).
     - Built: row ``cal_in_traffic`` (bench ``model``) and the logic bench's case with the far end
       sending during cal.
   * - R8
     - A pseudo-differential ring can sit latched at power-up; clk250 stops and no reset,
       time-out or status works; a code with no edges gives NaN.
     - high
     - ``dco_rst`` start-up hold; asynchronous reset of the codes; a watchdog in the refclk
       domain; a code with no edges prints frequency 0.
     - Bench ``dco_time`` row ``dco_start`` (o0-o180 at 180 ± 10°); bench ``logic`` watchdog
       case; frequency 0 for a stopped clock in ``tests/test_measure.py``.
     - Built: row ``dco_start`` (bench ``dco_time``), the watchdog and bench ``logic`` case
       ``watchdog_stopped_dco``.
   * - R9
     - A 6-bit binary fine search at N = 256 takes 98 µs against 80 µs; time-outs in DCO words
       shorten 30 % at ff.
     - medium
     - Bands at N = 32, the fine code moved by the measured difference, one N = 256 count;
       time-outs in refclk periods at twice each worst case.
     - Bench ``model`` row ``reset_to_trained`` (time in each state printed).
     - Built: row ``reset_to_trained`` (bench ``model``, time in each state printed).
   * - R10
     - 512 transient codes a corner and tables rebuilt by two benches: about 49,000 CPU s
       against 57,600 in 8 cores x 120 min.
     - medium
     - Parallel band decks, short settles, tables only where the lane needs them; CI ≤ 45
       minutes, never past 60.
     - ``.ci/run``'s printed run time; a CPU table for each bench.
     - Built: ``.ci/run`` prints the run time and each bench's ``cpu_s`` at each corner; bench
       ``offset`` is noise-free with one decision a step (19 CPU s a sample at most). The model
       and lane benches run over the plan's table (``signoff/pending``: ``bench-cpu``).
   * - S1
     - The lane passes even if the phase detector pairs the wrong samples: with a symmetric
       eye, a wrong pairing still locks somewhere.
     - high
     - Time order of d4 and e4 stated in ``spice/lane.sp``, ``spice/deser4.sp`` and
       ``rtl/rx_logic.sv`` (e4[k] half a UI after d4[k]) and checked by hand benches.
     - Bench ``lane_sign`` (lane runs started 100 ps early and 100 ps late: failing figures
       unless the votes have the right sign); the logic ``[[fault]]`` (e[k-2] for e[k-1]),
       caught by bench ``model`` rows ``lock_plus_300ppm``, ``lock_minus_300ppm``.
     - Built: bench ``lane`` at tt runs the two lanes started 100 ps early and late and prints
       ``sign_errors``, which ``.ci/run`` holds at 0; the ``[[fault]]`` ``vote_edge_early``, caught
       by the Icarus bench's vote cases (bench ``logic --units-only``, its own command, no
       corners).
   * - S2
     - A watchdog that samples clk250 / 16 at the refclk rate aliases: at lock clk250 / 16
       is exactly refclk, so the sampled toggle can stand still on a running DCO.
     - medium
     - The watchdog takes clk250 / 64, which flips every two refclk periods at 500 MHz and
       within eight at the slowest band.
     - Bench ``logic`` watchdog case; bench ``model`` 0 ppm run long enough for the watchdog.
     - Built: the watchdog (clk250 / 64); the model's long 0 ppm run prints ``watchdog_trips``;
       bench ``logic`` case ``watchdog_stopped_dco``.
   * - S3
     - The second band hand-off after training has no measured code: the equivalent code is
       extrapolated from one neighbour.
     - medium
     - FREQ_ACQ measures equivalent codes for every adjacent pair of bands (now at the codes
       each hand-off loads: D11).
     - Stretch row ``drift_errors`` (model drift across two band boundaries); bench ``logic``
       band hand-off case.
     - Built: FREQ_ACQ counts the lock band at codes 4 and 59 and each neighbour; the model's drift
       case crosses two band boundaries (stretch row ``drift_errors``).
   * - D1
     - 500 MHz lies below band 0 code 0 at ff_n40C_1v89 (504.8 MHz); ``lane_errors``,
       ``lane_bits`` and the eye rows fail at ff. The spread (1.80x) fits the span (1.887x).
     - high
     - Slow the law by about 3.2 % so that each extreme keeps about 2.3 %, checked with the
       ring's mismatch.
     - Bench ``dco`` row ``dco_band`` at every corner; bench ``lane`` at ff.
     - Built: the law is 3.2 % slower; rows ``dco_band`` at every corner; the lane runs at ff.
       Crossed corners in ``doc/crossed_corners.md`` (two misses listed in ``signoff/pending``).
   * - D2
     - The start code (band 3, code 32) gives about 670 MHz at ff: clk250 at 3.0 ns against
       logic timed at 4 ns.
     - medium
     - Start at band 0, fine 0 and search upwards; constrain the flow at clk250 = 3.5 ns.
     - Bench ``flow`` rows ``flow_setup_slack``, ``flow_hold_slack``; bench ``logic``
       bring-up from reset with the ff code table.
     - Built: start code band 0, fine 0; bench ``logic`` bring-up from reset. The flow's 3.5 ns
       constraint waits for bench ``flow``.
   * - D3
     - One DCO code takes 40 CPU s from rest: 512 codes at 3 corners is about 17 CPU hours.
     - medium
     - Fast bench ``dco`` (DC array current composed with the ring's f(I)), bench
       ``dco_time`` near lock only, composition held to a quarter of a fine step.
     - Row ``dco_law_agreement`` (locked); ``.ci/run``'s printed time and each bench's CPU.
     - Built: benches ``dco`` and ``dco_time`` (row ``dco_law_agreement``); faults aimed at bench
       ``dco``; ``.ci/run`` prints each bench's CPU.
   * - D4
     - 160 MOSFETs had no ad, as, pd or ps, which the kit defaults to zero: flop timing, the
       deserialiser window and the DCO's steps read optimistic.
     - medium
     - Junction areas on every device (ad = as = W x 0.29 µm, pd = ps = 2 (W + 0.29 µm)).
     - Hand deck ``bench/blocks/deser_tb.sp`` at tt before and after; bench ``lane`` and the
       DCO benches on the corrected netlists.
     - Built: junction areas on every MOSFET of every block.
   * - D5
     - Nothing catches a factor of 2, a swapped edge or a garbled raw file in the code that
       decides every lane and channel figure.
     - medium
     - Short tests with known answers, both orders where a worst is picked, failing inputs.
     - ``tests/run_tests.py`` (``make unit``, run by ``make test`` before ``signoff run``).
     - Built: ``make unit`` (``tests/``), run by ``make test`` before ``signoff run``.
   * - D6
     - README's results mix schematic, block and hand runs without marking model, schematic
       or extracted.
     - low
     - A column saying model, schematic or extracted.
     - The README results table and the datasheet.
     - Built: README's results table has a source column (model, schematic or extracted).
   * - D7
     - README sends the reader to a specification outside the repository, which a clone does
       not have, and files name the work items that built them.
     - medium
     - README states the specification's figures itself; no file points outside the
       repository or to a work item.
     - A search of the tree with ``git grep`` (by hand, not a CI gate).
     - Built: README states the specification; no file names an issue, a brief, a lead or a folder
       outside the project.
   * - D8
     - Each lane deck spends about 3.5 minutes in dynamic gmin stepping before its first time
       step, about 7 of the corner's 26 minutes.
     - low
     - An operating point that converges directly (node sets from the pre-run's own op in the
       same bench run, or supplies ramped from zero), never a cache across benches.
     - The lane's CPU and wall time printed by ``.ci/run``.
     - Built: the lane's node sets come from its own start run; the lane prints
       ``lane_gmin_stepping = 0``.
   * - D9
     - The DCO's row-to-row elements are res_generic_po, not PMOS, and the ring is fed by
       mirror legs: a departure from the specification's structure.
     - low, accepted
     - None: PMOS row resistors move the fine step about ±30 % with the PMOS/poly ratio, which
       breaks 0.2 % at ss or leaves gaps at ff (R1). Stated in the datasheet with its reason.
     - Bench ``dco`` rows ``dco_fine_step``, ``dco_step_uniformity`` at every corner.
     - Accepted; the deviation is stated in ``doc/dco.md`` (the fine ladder) and in
       ``doc/datasheet.md``.
   * - D10
     - At C_INT = 8 a one-sided vote moves the integrator 152 ppm over the latency, as much as
       the proportional path: the loop swings to ±300 ps within about 10^4 words.
     - high
     - C_INT resets to 11 (19 ppm over the latency); the budget carries the ratio.
     - Bench ``model`` rows ``lock_plus_300ppm``, ``lock_minus_300ppm``, ``lock_bits``; the
       model's 100 ps phase-step case.
     - Built: C_INT resets to 11; the model's 100 ps phase step (``phase_step_slips``) and the lock
       rows.
   * - D11
     - One N = 256 count extrapolated 16-35 codes leaves 500-1150 ppm after a hand-off, and
       the band leg switching faster than the mirror kicks the phase about 90 ps.
     - medium
     - FREQ_ACQ counts the lock band at codes 4 and 59 and each neighbour at the code its
       hand-off loads; the band legs settle with the mirror; the model carries the kick.
     - Stretch row ``drift_errors`` (two boundaries); bench ``dco_time`` hand-off run.
     - Built: FREQ_ACQ's hand-off counts; each band leg's gate settles through an RC of poly and
       MIM with a fast pull-up, and ``dco_time`` prints ``handoff_kick_ps``, the worse of the
       hand-off up and down (E9): −8.16, +75.44 and −26.51 ps at tt, ss and ff in the
       clean-clone CI of 7c5c956 (schematic); the model carries the block runs' kick in each
       direction.
   * - D12
     - A patch to ``spice/slicer.sp`` leaves the extracted slicer unchanged, so the model-row
       circuit fault reaches no row but LVS.
     - medium
     - The model-row fault is planted in ``dco_array``, which stays schematic: the
       proportional switches driven by p instead of its inverse.
     - That ``[[fault]]``, caught by bench ``model`` rows ``lock_plus_300ppm``,
       ``lock_minus_300ppm``.
     - Built: the ``[[fault]]`` ``prop_switch_polarity`` on row ``lock_plus_300ppm``.
   * - D13
     - Drawing the slicer would drop the wire loads between blocks: the pad-to-slicer τ at ss
       falls from 14.4 to about 11 ps and the extracted lane reads lighter than the chip.
     - medium
     - The wire loads between blocks stay in ``spice/lane.sp`` until the lane's routing is
       drawn; only the slicer's internal nets come from extraction.
     - The extracted lane rows (``lane_errors``, ``eye_height``, ``eye_width``).
     - Built: the loads stay in ``spice/lane.sp``, and the slicer's extraction (its ``layout``
       key in ``signoff/cirlock.toml``) gives only its own nets; the extracted lane rows are met
       at every corner.
   * - E1
     - The lane's d_cosim input bridges had two thresholds (0.8 and 1.0 V): each rising edge
       passed through the unknown state and Verilog took it as two rises, so word_clk ran at 8 ns
       and the vote, integrator, ΔΣ and proportional path at 125 MHz.
     - high
     - One threshold at half the supply on every d_cosim input bridge (the lane, the sign runs,
       ``tests/test_rx_cosim.py``); ``model_phase`` binding at 25 ps rms.
     - ``tests/test_rx_cosim.py``: 24 clock rises through the lane's own bridge and wrapper give
       24 register steps and a 16 ns word_clk, and a planted two-threshold bridge gives 48 and
       8 ns; bench ``lane`` rows ``lane_word_errors``, ``model_phase`` and the sign runs.
     - Built: one threshold on every bridge; in the clean-clone CI of 7c5c956 (extracted slicer, other blocks schematic) word_clk runs at 16.00 ns and ``model_phase`` is 8.54 / 2.68 / 1.50 ps rms at tt / ss / ff; the votes change sign with the model's at ss and ff, while at tt the lane's stay negative over the nine words where the model's turn positive in two, its D0 phase 8 ps later than the lane's.
   * - E2
     - The lane checked d0-d3 at the deserialiser, never word[15:0] on word_clk, which is why E1
       passed every row.
     - high
     - The lane saves word_clk and the word and checks every whole word after the settle against
       the transmitted PRBS7; d0-d3 stay as a diagnostic.
     - Bench ``lane`` rows ``lane_word_errors`` (max 0) and ``lane_word_bits`` (at least 127)
       at every corner.
     - Built: ``lane_word_errors`` 0 over 128 word bits at every corner in the clean-clone CI of 7c5c956 (extracted slicer, other blocks schematic); the d0-d3 check (``lane_errors``) also 0 of 128.
   * - E3
     - The model and lane benches at a corner read one another's block runs from a cache under
       ``build/blockruns``.
     - high
     - The cache is gone: each bench makes its own block runs and simulates what it prints.
     - ``tests/test_blockruns.py`` (``test_measure_runs_every_time``,
       ``test_no_shared_results_in_the_benches``).
     - Built: no file, lock or folder carries a result from one bench to another.
   * - E4
     - Without the cache the clean-clone CI ran over 45 minutes: the flow started late and routed
       for 25 minutes, and the block runs cost about 1030 CPU s a set.
     - high
     - The state load out of the synthesised netlist (``RX_FLOW`` ties ``ld`` low), the flow at
       50 % utilisation with its stages timed, the block runs cut to what the model reads, the
       logic fault on bench ``logic``, sixteen sign-off slots so that the flow starts at once.
     - ``.ci/run``'s CPU table and run time on a clean clone.
     - Built: the clean-clone CI of a12daab, alone on the machine, ran 37 min 0 s, SIGNOFF PASS for both configurations (rows 1836 s, faults 311 s), with the lanes and the flow at nice -10 and the other benches at nice 19; the run is bound by CPU (16,141 CPU s of user time); 42 min 54 s for fa03774 before the priorities, 38 min 24 s for 2185d47 with the other benches at nice 10. Under the 40 minutes, over the specification's aim of 30 (``signoff/pending``: ``bench-cpu``).
   * - E5
     - The vote's count (a flag flop, a popcount of four flags and the slot mux) missed setup by
       0.021 ns at the slow corner; the flow never read its slew, capacitance and fanout
       violators.
     - high
     - Pair counts registered in ``f`` (two bits a pair) and a one-hot slot select, with the
       vote's values and latency unchanged; ``bench/flow.py`` counts the electrical violators at
       both corners and fails on a section it cannot read.
     - Bench ``flow`` rows ``flow_setup_slack``, ``flow_hold_slack``, ``flow_drc`` and
       ``flow_electrical``; ``tests/test_flow.py``; the Icarus vote cases of bench ``logic``.
     - Built: in the clean-clone CI of 7c5c956 (extracted slicer, other blocks schematic): setup +0.157 ns at the slow corner and +1.660 ns at the fast, hold +0.280 / +0.127 ns, 0 electrical violators at both corners, 0 DRC markers.
   * - E6
     - The ring's own phase noise (an estimated 3.7 to 6.5 ps rms a 16 ns word) is not in the
       model, which carries 2 ps rms of white jitter on each instant.
     - medium
     - The ring's random-walk constant measured at each corner and carried by the model's DCO;
       lock, jitter tolerance and budget rerun with it.
     - A block run of the ring and buffer with seeded noise; the model's lock rows and
       ``jitter_tolerance``.
     - Built: ``bench/lib/ringnoise.py`` in bench ``model``'s block runs writes ``dco_rw_c_s``
       (2.98e-15, 4.40e-15, 2.36e-15 s at tt, ss, ff: 6.90, 8.39, 6.14 ps rms a word, schematic),
       and the model's DCO adds a seeded Gaussian of variance c·T to each period. In the
       clean-clone CI of e618794 the lock rows make no error at ±300 and ±1000 ppm at any corner
       and ``jitter_tolerance`` is 0.48, 0.42, 0.48 UIpp. That walk missed the budget's 3 ps;
       the quiet array and the ring at twice its power (F3, F4) bring the whole walk to 2.64,
       2.36, 2.77 ps a word, and the budget's worst-case timing sum leaves 0.787 to 0.790 UI.
   * - E7
     - The extracted trim range is ±42.7 mV at ss_105C_1v71 and +26.8/−24.6 mV at ss_n40C_1v71
       against a raw sigma of 10 mV; the model's calibration at ss flags slicers it cannot trim.
     - medium
     - A trim range of ±4.5 sigma at every corner, crossed ones included.
     - Bench ``offset`` at both slow corners by hand; ``cal_fail_bits`` at every corner.
     - Built: bit 4 also switches a current, whose offset rises when cold (``doc/slicer.md``,
       Trim). Raw sigma 8.75 and 8.66 mV at ss_105C_1v71 and ss_n40C_1v71 (bench ``offset``,
       30 samples, by hand); trim range ±54.1 / ±46.8 / ±63.4 mV at tt / ss / ff and ±49.0 to
       ±58.4 mV at the four crossed corners (block runs' trim table, extracted, by hand;
       ``doc/offset.md``); with the wider xp/xn precharge against the slicer's memory (E8)
       ±53.0 / ±45.8 / ±62.1 mV at tt / ss / ff (the clean-clone CI of d141368) and +48.1/−48.2 mV
       at ss_n40C_1v71 (by hand), over 4.5 times the raw sigma measured before the change;
       ``cal_fail_bits`` 0 at every corner in
       that CI. The plan's ±50 mV is still missed at both slow corners (``signoff/pending``:
       ``slicer-trim-extracted``, ``slicer-trim-ss-cold``).
   * - E8
     - An edge slicer's extracted clock-to-q at 1 mV is 794 ps at ss_n40C_1v71, while ``deser4``
       retimes one UI after the clock; nothing counts the late decisions.
     - medium
     - Count them in the lane and the crossed-corner deserialiser deck; retime later if any.
     - Bench ``lane``'s ``late_edge_decisions``; ``bench/blocks/deser_tb.sp`` with two edge
       slicers at 1 mV, counted by ``bench/crossed.py``; ``tests/test_measure.py``
       (``test_late_decisions_known_answer``, ``test_late_decisions_edge_on_either_side``,
       ``test_late_decisions_missing_input_fails``).
     - Built: with the slicer of bit 4's current trim, the lane in the clean-clone CI of a12daab
       counted 0 / 1 / 0 late decisions at tt / ss_105C_1v71 / ff (least slack -8.0 ps at ss), and
       the deserialiser deck 35 at both slow corners (least slack -124.2 ps). A1 and B1 of
       ``deser4`` now retime two inverters later (166 / 226 / 123 ps at tt / ss / ff; commit
       150bbb5): the deck counts 0 at tt, ss_105C_1v71, ss_n40C_1v71 and ff (least slack 41.7 ps
       at ss_105C_1v71), the lane at ss_105C_1v71 0 (least slack 151.9 ps, ``signoff sim`` on
       150bbb5), and the clean-clone CI of d141368 0 at every corner (least slack 383.4 / 281.6 / 519.2 ps at
       tt / ss / ff, drawn ring and buffer and the wider xp/xn precharge in). The deck also showed the extracted slicer deciding against its
       previous decision at the slow corners: its xp/xn precharge is now 0.84 µm and no decision
       goes against the sign at 0.5 mV at four corners (``doc/slicer.md``, Memory;
       ``doc/clocks.md``).
   * - E9
     - ``dco_time`` printed the band hand-off kick in one direction only.
     - low
     - The hand-off run up and down, the worse printed; the block runs measure both and the
       model applies each in its direction.
     - Bench ``dco_time``'s ``handoff_kick_ps``; ``tests/test_blockruns.py``
       (``test_measure_writes_both_kicks_in_both_orders``).
     - Built: up / down −8.16 / −6.54 ps at tt, +75.44 / −5.18 ps at ss, −18.22 / −26.51 ps at ff; printed −8.16, +75.44 and −26.51 ps (the clean-clone CI of 7c5c956 (extracted slicer, other blocks schematic), schematic).
   * - E10
     - ck0 and ck180 carry the divider and qb is unloaded; the buffer's comments size each output
       for two slicers.
     - low
     - Matching dummy loads; comments true to ``spice/lane.sp``.
     - The clock run's phase errors; hand runs of ``bench/clock_loads.py`` (each phase's load and
       the phases, before and after); ``tests/test_clock_loads.py``
       (``test_edge_charge_known_capacitor``).
     - Built: a dummy divider on ck90 and ck270 and a dummy deserialiser input with 10 fF on each
       qb (``spice/lane.sp``); every phase carries 48.87 fF and the phase spread ck0..ck270 fell
       from 1.682 to 0.003 ps at tt (hand runs on cd3dd3e, extracted slicer); the DCO's own
       benches load each phase with 48.9 fF (``doc/clocks.md``).
   * - E11
     - The routed logic's energy is several times the analog lane's.
     - medium
     - The state load out of the product netlist (built), clock gating of idle 250 MHz registers
       (three attempts, not taken) and power with a trained window's activity (built).
     - Bench ``flow``'s ``logic_energy`` (stretch).
     - Built, not met: the state load is out of the synthesised netlist and the power comes from a trained window of the behavioural lane (5 us after ``trained``, 8 us of PRBS7); ``logic_energy`` is 13.93 pJ/bit at typical (clean-clone CI of a12daab, routed logic), the rise from 10.02 mostly the measurement counting the word gate's clock; three attempts at gating the idle 250 MHz registers (7.62, 5.14 and 5.97 pJ/bit) each missed setup or hold at a flow corner, so the product keeps the ungated logic (``doc/failures.md``, Logic's flow; ``signoff/pending``: ``logic-energy``).
   * - E12
     - With the cache gone the rows and faults needed at least 54 minutes on eight cores.
     - high
     - Block runs at most 300 CPU s a set, the flow at most 30 CPU minutes, the logic fault as an
       own-command fault on bench ``logic``; each counted once measured.
     - ``.ci/run``'s CPU table.
     - Built, not met: in the clean-clone CI of a12daab a set of block runs took 261 to 299 CPU s in the lanes (the model's, with the ring noise run, more), bench flow 2665 CPU s against the aim of 1800 (its detailed route runs twice, the second time for one antenna; a wider antenna margin put a net past the fanout limit); the logic fault runs bench ``logic --units-only`` (about 30 CPU s) on no corner (``signoff/pending``: ``bench-cpu``).
   * - E13
     - With the logic single-clocked, 25 ns sign runs saw votes of 0 at three of the four word
       phases and the lane's span checked 112 word bits, not 127.
     - high
     - Sign runs of 45 ns that skip the cleared count buffer; the lane one word and one clk250
       edge longer; the model's continuation loaded through the same ``ld``.
     - ``lane_word_bits``; the sign runs (wrong when the mean vote is weaker than 2 or has the
       wrong sign); ``model_phase``.
     - Built: 45 ns sign runs that skip the cleared buffer vote +9.0 early and −9.0 late, and the lane checks 128 word bits at every corner (the clean-clone CI of 7c5c956 (extracted slicer, other blocks schematic)).
   * - E14
     - 120 CPU s of transient noise on the whole DCO cannot give the ring's random-walk constant
       within a factor of 2.
     - medium
     - The ring and buffer alone from a current source with seeded noise sources, within
       300 CPU s; the impulse-sensitivity estimate if that does not fit.
     - The block run's constant against a hand estimate.
     - Built: 4 noisy runs of 136 ns, 134 to 189 CPU s a corner with the impulse-sensitivity
       estimate in the same block run (c over it 1.02, 0.97, 1.09 at tt, ss, ff; the run fails
       beyond a factor of 2); by hand, 32 runs at tt and 12 at ss and ff read 1.06, 1.08 and 1.14
       times the estimate (standard errors 6 to 10 %; schematic, ``doc/model.md``).
   * - E15
     - A missing ring dummy moves the ring's own phase by only 2.3-2.5 ps, under the 5 ps of
       ``ring_phase_error``, but ck90 by 8-9 ps.
     - medium
     - The ring drawn and its dummy checked by LVS; the lane configuration prints the extracted
       ring and buffer's quadrature at the clocks.
     - LVS of the ring's configuration; the clock run.
     - Built: ``layout/dco_ring.py`` and ``layout/clkbuf.py``, each signed off on its own
       (``signoff/dco_ring.toml``: ``ring_phase_error`` 0.10 / 0.07 / 0.15 ps on the ring at twice its
       first widths, the clean-clone CI of 9622fd3; ``signoff/clkbuf.toml``:
       ``clkbuf_phase_error`` 0.48 / 5.03 / 4.88 ps at tt / ss / ff, extracted); the missing o90
       dummy (``ring_dummy_missing``) and a cross-wired buffer pair (``clkbuf_pair_cross_wired``)
       fail LVS; the lane's configuration simulates both extractions in every bench, and the
       clock run prints the quadrature and duty errors at the clocks at every corner: ck90 / ck180 /
       ck270 within 0.21 ps of their places and duty errors of -2.8 to +3.1 ps at tt and ff, -7.9 ps
       at ss (the clean-clone CI of d141368; README). A missing dummy moves the ring's row by
       5.1-5.9 ps at its first widths and 5.4-6.4 ps at twice them, not 2.3-2.5 ps
       (``doc/dco_ring.md``, schematic, by hand), so the row itself would now catch it too.
   * - E16
     - The committed training trace predated PHASE_LOCK's done test: two restarts and TRAINED at
       about 485 µs, against the row's 100.5 µs and 0 restarts, with no run in its title.
     - medium
     - Every plot redrawn from the run that the README names, with that run in its title.
     - The plots' titles against the README's run.
     - Built: the eyes, the DCO law and the training trace redrawn from the clean-clone CI of
       e618794, with that run in each title; the trace reaches TRAINED at 101.5 µs with no
       restart, as the row does.
   * - F1
     - A lane with no signal passes PHASE_LOCK on random votes (27 sign changes in 64 words on
       average, never fewer than 13, against the 16 asked) and then blocks every shared band
       hand-off; the leading lane runs into its clamp and slips.
     - high
     - A lane counts as trained only once its PRBS7 checker has locked on the training pattern; a
       refused hand-off is taken at code 62, and a lane that would leave [0, 63] goes back to its
       own N = 256 count.
     - The two-lane model with lane B silent, drifting across two band boundaries: lane A no
       error, lane B's status bit set and never trained.
     - Planned with the second lane (``signoff/pending``: ``second-lane``); this tree has one lane.
   * - F2
     - The shared band is sized on one DCO's spread; two DCOs differ by √2 × 0.49 % (4.3-4.7 fine
       steps, one sigma) against hand-off windows of 3.9-6.2 steps, so 15-41 % of untrimmed pairs
       hand off late and 1.9-9.4 % strand at the clamp.
     - medium
     - Lane B's DCO gets a static frequency trim (at least ±2.1 % plus the array's share, a step
       of at most one fine step), set once in acquisition; the mismatch run draws pairs of whole
       DCOs.
     - The two-lane model's drift case at ss_105C_1v71 and on the rclow law with lane B's table
       scaled by 1 ± 1.4 % and 1 ± 2.1 %, trim on and off.
     - Planned with the second lane (``second-lane``).
   * - F3
     - The gate low-pass was sized on frequency-noise power: R = 3 kΩ and C = 10 pF cut the power
       above 1 MHz 16-22 times but leave 0.30 of the word walk (4.0-4.7 ps a word against 3), and
       the block run injected only the white fit of the array's density.
     - medium
     - Candidates judged by the walk over a word and the phase noise above 1 MHz; the quieter-device
       route taken (one degenerated PMOS diode whose width is the band, one leg, no NMOS mirror,
       no gate filter); the ring-noise run injects the array's own measured density.
     - The ring-noise block run of bench ``model`` on each candidate (``doc/failures.md``, DCO),
       with the walk over 8 periods printed beside c.
     - Built: ``spice/dco_array.sp`` (``doc/dco.md``); the ring-noise run synthesises the array's
       source from its ``.noise`` density above the run's span (``tests/test_ringnoise.py``). On the
       quiet array c = 4.35 / 3.47 / 4.77e-16 s at tt / ss / ff, the array 27 / 27 / 23 % of it
       (``signoff sim signoff/cirlock.toml model`` on b7b3623; slicer, ring and buffer extracted,
       array schematic).
   * - F4
     - The array's flicker above 1 MHz (3.6-3.7 ps a word) was in neither c nor the model, so a DCO
       that met c alone still walked 4.7 ps a word, and ``make jtol`` and ``make budget`` read
       optimistic.
     - high
     - The budget is the whole walk, √(c·16 ns + flicker²) ≤ 3 ps at every corner; the model takes
       the array's fitted 1/f term; the ring runs at twice its power.
     - The block run prints ``array_flicker_ps_word`` and ``dco_walk_ps_word``; the model's
       ``dco_flicker_rel`` record (``tests/test_model.py``); ``make jtol`` and ``make budget`` on the
       new parameter files.
     - Built: the whole walk 2.64 / 2.36 / 2.77 ps a word (flicker 0.13 / 0.10 / 0.14 ps); the
       jitter tolerance at least 0.55 UIpp at every point of ``make jtol`` from 0.1 to 20 MHz and
       0.73 UIpp at 1 MHz; the budget's eye width left 0.787 / 0.790 / 0.787 UI
       (``doc/budget.md``).
   * - F5
     - A two-lane transistor deck costs nearer four times the lane's transient (about 4300 CPU s
       at tt) than two, and would end CI 41-57 minutes in.
     - medium
     - The full two-lane deck is a make target whose results are recorded; CI runs the two-lane
       model and a short supply-coupling block run.
     - The CI run of the commit that adds the bench stays under 40 minutes; ``make pair`` timed
       on a 20 ns cut first.
     - Planned with the second lane (``second-lane``).
   * - F6
     - Lane B's registers at addresses 16-31 do not fit a 4-bit ``reg_addr``: a write to 16 lands
       on lane A's CTRL.
     - low
     - ``reg_addr`` is 5 bits on the pair's top.
     - The Icarus bench writes CTRL at 0 and 16 with different values and reads both back.
     - Planned with the second lane (``second-lane``).
   * - F7
     - The edge slicers' sampling instant came from a step (the median of the slicer's sampling
       function), while they sample a slow crossing: the lane's whole-word votes were one-sided at
       tt and ss while the model's changed sign, and the lane held D0 6.4 / 7.4 / 2.0 ps earlier
       than the model.
     - medium
     - The edge instant measured with the data's own crossing at the corner (the victim's and
       aggressor's PRBS7 sum through the slicer), the data instant with the step; the model takes
       both. The lane places its transmitter on its own ring edge from the handed-over state, and
       the model's DCO table is anchored at the lock code by transients of the whole DCO.
     - ``tests/test_aperture.py`` (a synthetic sampler whose median and mean lie 8 ps apart: the
       step finds the median, a ramp the mean, in both orders); bench ``lane`` prints
       ``d0_offset_ps`` and the words whose votes agree in sign.
     - Built: block runs print ``edge_aperture_ps`` beside ``aperture_ps``; the lane's D0 offset
       and the votes' agreement at the three corners are in the README. Most of the old offset
       came from the hand-over (the lane's ring edge 4.9 ps early), not from the instant
       (``doc/failures.md``, Lane).
