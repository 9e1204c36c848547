Design review of the macro plan
===============================

The plan was read against the specification before any circuit was drawn, in passes that worked each failing case by hand and ran no simulation.
Every finding below changed the plan as its fix says.
The last column names the run or test that shows the fix holds, and says where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back searches at ff_hot with a key that inverts many bits.
       A key launched on the edge that drops SEARCH moves SL while EVAL and LAT are still high, so a matching word discharges and is latched as a miss.
       Writes had the same race on WLSEL, DIN and CIN.
     - serious
     - Key, write data and word select are launched in the middle of the first half, after every phase has closed.
       The first SL edge must follow EVAL low at the far cell by at least 100 ps at ff_hot.
     - The pattern bench prints ``eval_sl_gap_ps`` and ``lat_pre_gap_ps`` at the far end of each net.
       The pattern holds a full match followed directly by the all-bits-inverted key.
   * - R2
     - The pattern test at the density of time points of a plain run takes about 83 minutes a corner, past any CI budget.
     - serious
     - Both pattern decks set TSTEP and TMAX explicitly and save only the nets the checks need.
       A tt run is timed and the bench minutes are set from it.
     - CPU time and time-point count of the tt pattern run in the README.
   * - R3
     - A circuit fault aimed at the pattern row reruns five long corners under a 60-minute limit and never finishes.
     - serious
     - Circuit faults aim at the word-level rows (ml_delay, ml_hold, model), the logic fault at the controller bench, the layout fault at LVS.
     - ``tests/faults/keeper_min_length.patch`` (keeper drawn 0.13 um long in ``layout/ml_stage.tcl``) is aimed at ``mismatch_delay``, a ten-run row of ml_delay.
       In the faults check of the CI run of dc38a5b the line never tripped at tt, ss_cold and sf_cold at -40 C and sf_cold at 105 C (4.98 to 4.99 ns, the end of the evaluate window).
       ``tests/faults/precharge_gate_on_so.patch`` (the precharge gate riser on the SO track in ``layout/ml_stage.tcl``) is aimed at ``model_delay_k1``, a five-run row of the model bench; one run at tt with the patch gave the 5 ns window for the model and the extracted word.
       ``tests/faults/encoder_highest_first.patch`` (highest-index-first encoding in ``rtl/tcam_ctrl.sv``) is aimed at ``controller_bench``.
   * - R4
     - A slice drawn with a spacing error or swapped stack gates passes a configuration of kind models, which runs no DRC or LVS.
     - serious
     - A second configuration of kind analog lists the drawn slice and stage and carries the layout fault.
     - ``signoff run signoff/slice.toml`` in CI: zero DRC errors and an LVS match for both blocks, and ``tests/faults/crossed_compare_gates.patch`` fails LVS of tcam_slice4.
   * - R5
     - A highest-index-first controller passes every transistor row if the checker keeps encoding MATCH itself.
     - moderate
     - Once the controller drives the bench, errors compares its own ADDR, HIT and VALID.
     - ``benches/pattern_check.py`` reads the controller's ``addr``, ``hit`` and ``valid`` one operation after each search and compares them with the ternary rule over the pattern, which holds several multiple matches; MATCH is still checked bit by bit.
       ``tests/test_pattern.py`` plants a highest-index-first address and a wrong ``valid`` into synthetic waveforms, and the checker counts each as an error.
       ``tests/faults/encoder_highest_first.patch`` fails the controller bench with 182 failures.
       The same slip compiled into the co-simulated controller gave ``errors = 17`` in the pattern bench at tt, one for every search with several matches (README, Simulation cost).
   * - R6
     - A word-line driver sized for 32 access gates slows the WL edge by 40 to 50 % at sf_cold, the hardest write.
     - moderate
     - ``wl_driver`` is sized for 64 access gates and 80 um of row wire.
     - Pattern test at sf_cold, where every cell starts at the complement of the value it is written (case S1 below).
   * - R7
     - Leakage at ff_hot comes to about 5 nA a bit against the 4 nA stretch row.
     - minor
     - Budget split into 2.5 nA a bit for the array and 1.5 nA a bit for the periphery.
     - ``pattern.leakage_na_per_bit`` at ff_hot, from the idle window of the transient.
   * - R8
     - The pattern opens with 16 writes, so LAT is low for 160 ns and latches may start at mid-rail.
     - minor
     - SEARCH is held high at power-up, so LAT is high and every latch starts transparent.
       Stored data and mask are checked after the writes.
     - The pattern bench prints ``state_errors`` from probes of every data and mask node.
   * - S1
     - Every cell is written once, and a cell that starts balanced or already at its value passes a write that could not flip it.
       A write that fails at sf_cold would pass every row.
     - serious
     - Every data and mask cell starts at the complement of its first written value (``.ic``), every data and mask column holds both values, and word 15 is written twice.
     - Pattern test at every corner; ``state_errors`` after both write groups.
   * - S2
     - Words not yet written can match with power-up contents and give a valid false hit.
     - moderate
     - The controller holds VALID low until all 16 words have been written since reset.
       You should fill spare words with a copy of a rule in use.
     - The controller bench searches before all words are written and checks that ``valid`` stays low; the pattern checker expects ``valid`` low before the sixteenth write (``tests/test_pattern.py``, a pattern with an early search).
   * - S3
     - VALID can be read as a level or as a strobe, and a level repeats one result over later writes and idle operations.
     - moderate
     - VALID is high for exactly one operation for each completed search, and low after writes and idle operations.
     - The controller bench case search, write, idle, search, and its scoreboard over 2,400 random operations; the pattern checker counts a ``valid`` after a write or idle operation as an error.
   * - S4
     - No port shows which clock edge accepts a request, so a request held for one clock can be missed, and a write and a search together are undefined.
     - moderate
     - The controller gets a READY output, high in the clock whose closing edge samples requests and data.
       A write wins over a simultaneous search, which must be held until it is accepted.
     - The controller bench cases of simultaneous requests (the held search is taken later), requests held across the wrong half and requests raised within the first half.

Review of the first circuit
---------------------------

The first circuit was read as built, its CI was run on a clean clone, and a fresh pass read the plan of the next stages.
The cases below were fixed as their rows say.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI cost about 370 CPU-minutes, so a 2-core machine cannot finish it in 120 minutes.
       Every short bench was held to 5 ps or 2 ps steps by its TSTEP.
     - serious
     - Every bench takes TSTEP and TMAX from a measured comparison at tt and ss_cold (README, Simulation cost), and ml_delay holds one word.
       The pattern benches run ``tran 100p T 0 1n``, trapezoidal through the operations and gear in a 400 ns idle whose last 5 ns give the leakage, at about a third of their old cost.
       With tcam_ctrl in co-simulation both take trtol 7, because 10 and 14 collapsed the time step in writes at ss_cold, and they cost about 20 % more iterations than the PWL benches.
     - The comparison tables and the CI run's CPU and wall time in the README, which says that the simulations now take more than the project's own budget of 100 CPU-minutes.
   * - C2
     - ml_hold took the trip from a separate probe inverter, which draws its own mismatch sample.
     - serious
     - The trip is swept on the word's own sense inverter in the same run, with ML forced through a resistor that ``alter`` takes from 1 Tohm to 1 mohm.
       One run without mismatch gave both trips within 0.002 mV at tt, ss_cold and ff_hot before the probe was removed.
     - ``match_margin``, ``match_margin_mc``, ``match_margin_mean`` and ``match_margin_sigma``.
   * - C3
     - ml_delay printed match and stored-state errors that no row read, and a line that never tripped voided the run.
     - moderate
     - Rows ``mismatch_results`` and ``mismatch_stored_states`` (max 0).
       When SO does not rise within the evaluate window, the bench prints the window as the delay and counts the search as wrong.
     - The planted short keeper (R3).
   * - C4
     - A slip patched into an xschem leaf of a drawn block changes nothing that is simulated, and a half-width compare device passes 3.0 ns.
     - serious
     - The circuit fault is planted in the Magic script of the stage and rebuilt with ``make layout``, and it was checked to cross the limit.
     - ``signoff run signoff/tcam.toml`` faults check.
   * - C5
     - MATCH of a mismatching word is high early in evaluate, so a reader outside the LAT-low window sees a false hit.
     - minor
     - The controller registers MATCH at the rising edge that ends the first half, while LAT is still low, and the datasheet says when MATCH is valid.
     - The co-simulated pattern benches at every corner; the controller bench, whose array model holds every MATCH bit high for the first 1.4 ns of evaluate.
   * - C6
     - The pattern file accepts only one fixed sequence.
     - moderate
     - ``benches/pattern_schedule.py`` takes any sequence of ``write``, ``search`` and ``idle [N]`` lines, and the expected results come from the ternary rule over the sequence, with words not yet written left unpredicted and ``valid`` low until all 16 are written.
     - ``tests/test_pattern.py`` (a sequence with a search and idles before the writes); ``tests/cases/pattern.txt`` keeps the project's own sequence.
   * - C7
     - A model that takes C_ML from the extracted capacitors sees only the wiring.
     - serious
     - C_ML measured by simulation on the extracted word.
     - ``model/model_bench.py`` takes C_ML from the charge of a ramp on the extracted word (37.5 to 41.9 fF against 23.5 fF of wiring), and ``tests/test_model.py`` checks that a C_ML within 1.3 times the wiring is refused.
       The spreads come from 40 separate stage and stack instances in each of three mismatch samples at ff_hot (row ``false_miss``), and a test fails on a zero spread; ``model_agreement`` holds at every corner.

Review of the built macro
-------------------------

The macro with every row of the specification met was read as built, its CI was run on a clean clone, and a general pattern written outside the project was run through the co-simulated pattern bench and compared with an independent expectation.
The cases below were fixed as their rows say.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A general pattern stopped with "Timestep too small" in its first operation at ss_cold and in a write at sf_cold on trapezoidal steps at trtol 7, and the deck then resumed without its controller.
       Trapezoidal steps ring on the controller's outputs.
     - serious
     - The collapse was traced to steps that carry a written row through its flip at 1.08 V (design notes).
       The pattern decks run gear through the operations, at trtol 4 below 1.14 V and trtol 10 above, chosen against a reference with 50 ps steps, and quit at the first failed analysis instead of resuming.
     - ``make shuffled`` ran both shuffled patterns at ss_cold and ff_hot with 0 errors and 0 state errors (``doc/pattern_runs.md``), and the same setting ran shuffled_1 at sf_cold, where trtol 7 had collapsed.
       The comparison and the failed settings are in ``doc/simulation_cost.md``; ``tests/test_run_patterns.py`` checks that a stopped run is reported with its first failure.
   * - D2
     - The README was mostly the history of step settings, so a user had to dig for how to run a rule set of their own.
     - minor
     - The README is a user guide with a section on running your own pattern (``make pattern_file``); the cost tables and CI records moved to ``doc/simulation_cost.md`` and the details of the controller bench, flow and model to ``doc/verification.md``.
     - Reading the README.
   * - D3
     - The model was compared with the extracted word only at one mismatching bit, while the datasheet plots it for 1 to 16.
     - moderate
     - The model bench simulates words with 2, 4, 8 and 16 mismatching bits (the bits farthest from the stage) beside the single-bit words, now in the drawn array, and own rows hold the model within 15 % of each.
     - ``model_agreement_k1`` to ``model_agreement_k16`` at every corner, and the array's points on the datasheet's delay plot.
   * - D4
     - The leakage figure counted the controller's 73 output buffers, which are logic, and not the controller's own cells.
     - moderate
     - The buffers and the MATCH load inverters run from a supply of their own in the pattern decks, so ``leakage_na_per_bit`` reads the analog macro alone and ``logic_leakage_na`` prints their current beside it.
       The flow reports the routed controller's leakage from its power analysis at the fast and slow corners.
     - ``pattern`` at ff_hot and the flow bench (``leakage_fast_na``), both in the datasheet.
   * - D5
     - The cell is 43.8 um2 against its 25 um2 budget, and the routed controller's core is larger than the array.
     - moderate
     - Open: the slice is redrawn towards the budget once every block is drawn, and the controller's area is settled in the integrated macro.
     - Not covered yet; the drawn areas stand in the README and the datasheet.

Review of the standby plan
--------------------------

The plan for a standby mode with retention was read against the specification by reading and arithmetic, before any standby circuit was drawn.
Every finding below is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With every match line precharged at ff_hot, a sense PMOS left on VDD leaks about 23 nA a line, and the latches add about 12 nA, so the stages alone would take 2.1 nA a bit.
     - serious
     - The sense inverter's PMOS, the precharge device and the keeper take their sources from VDDP, with every PMOS body on VDD.
       Only the latch and the MATCH driver stay on VDD.
       The cell's pull-ups are 0.15/0.5 um.
     - ``standby`` prints the VDD, VDDP and VSSA shares of the standby current apart (about 1.0, 0.4 and 0.8 nA a bit at ff_hot).
       ``ml_delay`` and ``ml_hold`` run on the new cell and stage at every corner.
   * - E2
     - Listing the drawn array with its layout in ``signoff/tcam.toml`` hides the layouts of the slice and stage, so ml_delay, ml_hold and the model fall back to schematics whose match-line wiring was removed, and the ss_cold delay reads about 1.0 ns instead of 1.77 ns.
     - serious
     - ``signoff/tcam.toml`` lists leaf blocks only, each with its layout.
       tcam_array stays a hand-written level, and ``layout/array_wires.py`` gives each of its nets the drawn array's extracted capacitance less what the drawn blocks already hold on their ports (``make array``, into ``build/array/``).
       The drawn array is judged in ``signoff/tcam_array.toml`` of its own.
     - ``ml_delay`` at ss_cold and -40 C reads 2.114 ns against 2.088 ns before the stage (+1.2 %), and the model's C_ML 40.448 fF against 40.451 fF (one run of each at ss_cold on the working tree, against the same runs on commit 6dd0d15).
       ``array_delay`` on the extracted array at every corner.
   * - E3
     - VSSA charged by the array's leakage alone settles in microseconds at ff_hot and far later at tt, so a 0.2 V floor at every corner can never be shown and a bench would grow by minutes a corner.
     - serious
     - ``array_footer`` lifts its word's VSSA with a pulse of about 2 ns at entry, and two diode-connected NMOS in series hold it.
       The bench takes its figures only once C dV/dt on VSSA is below 0.1 nA a bit and quits otherwise.
       The floor is held at ff_hot and fs_hot, the ceiling at every corner and at ff, 1.08 V, 105 C.
     - ``vssa_floor``, ``vssa_ceiling`` and ``vssa_ceiling_low_supply`` on ``standby``; the bench's cost in ``doc/simulation_cost.md``.
   * - E4
     - sleep was sampled at the edge that samples requests, which needs ready high, and ready is low while asleep, so a falling sleep was never seen and the macro never woke.
       A clock left running in standby costs about 0.5 mW in the controller, against about 0.7 uW of macro leakage.
     - moderate
     - tcam_ctrl samples sleep at the closing edge of every second half, whether ready is high or not, and steps its standby depth once at each.
       The clock may stop once STBY_A is high and must run again for at least one operation before sleep falls.
     - The controller bench (``controller_bench``, ``wake_ops``): directed cases with the clock running, stopped high and stopped low, each restarted one operation before sleep falls, and 78 full wakes in the random slots, every one exactly three operations from the edge that sees sleep low to the edge that takes a request; a search held through a whole standby is taken at that edge.
       ``tests/faults/sleep_release_together.patch`` fails the bench.
       The pattern bench runs the sequence at transistor level at every corner, with the clock stopped for 5.95 us of its 6 us sleep (``standby_retention``, ``pattern_corners``).
   * - E5
     - A header small enough for 0.5 nA a bit lets the EVAL and LAT edges pull VDDP down about 0.26 V, which adds about 0.3 ns to the ss_cold delay.
     - moderate
     - The header is 16 PMOS of 3/0.5 um, one a word, with a MIM capacitor of about 0.3 pF a word on VDDP.
       ``ml_delay`` feeds its drivers through all sixteen and prints VDDP's lowest level during the measured evaluate.
     - ``ml_delay`` (``vddp_low_v``, ``vddp_droop_mv``) at every corner; ``mismatch_delay`` and ``mismatch_delay_mc``.
   * - E6
     - Awake, only the cell sizes change, so the awake idle leakage stays near 16 nA a bit, and an 8 nA budget cannot be met.
     - minor
     - Budget 12 nA with an own limit of 18 nA, today's figure without the controller's buffers.
     - ``awake_leakage`` on the pattern bench at ff_hot, over the last 5 ns of the 200 ns idle before its sleep: 17.0 nA a bit in the CI run of 18e11b5.
   * - E7
     - Moving the 6T side of the single VSS rail, taps included, to VSSA shorts VSSA to VSS through the substrate, so LVS merges them and the clamp never lifts VSSA.
     - minor
     - VSSA is a Metal3 rail of its own with no tap.
       Every substrate tap, the NMOS bodies and the compare stack stay on the Metal1 VSS rail.
     - LVS of ``tcam_slice4`` in ``signoff/slice.toml`` with VSSA as its own port; VSSA in the ff_hot standby run.

Every block drawn
-----------------

The drawn drivers and the array were checked case by case as they were built.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Run that covers it
   * - Each leaf block drawn to the slice's pitch: column drivers 7.6 um wide, row-end blocks 5.75 um high, each tiled against copies of itself
     - ``signoff/BLOCK.toml`` for sl_driver, write_driver, wl_driver, phase_driver, array_footer and periph_switch: zero DRC errors and an LVS match each; the kit's DRC deck on three abutted copies of every tiled block, run once outside CI; DRC of the drawn array, which abuts all of them.
   * - A word of drawn slices beside the drawn stage, and sixteen words stacked
     - DRC of ``tcam_array``: the slices stand 0.2 um off the stage, because the stage's n-well reached its edge next to the first access device, and odd words are mirrored, because an unmirrored stack put the stage's ground taps against the n-well of the word below.
   * - The drawn array against the hand-written tcam_array, all 5,976 devices
     - LVS of ``tcam_array`` in ``signoff/tcam_array.toml``.
   * - The word farthest from the phase driver, with every word discharging through the drawn supplies
     - ``array_delay`` (``benches/array_search.sp``) on the extracted array at every corner, its search starting once VDDP and every match line are within 1 % of VDD.
   * - The model, characterised on VDD, ran 17.8 % fast against the array, whose stage and phases droop on VDDP
     - The model bench characterises at VDDP's evaluate mean; ``model_agreement`` and ``model_agreement_k1`` to ``_k16`` against the drawn array at every corner.
   * - Each drawn leaf block alone
     - ``key_to_far_row`` (sl_driver), ``column_write`` (write_driver), ``wl_delay`` (wl_driver), ``phase_gaps`` (phase_driver), ``standby_cell_supply`` (array_footer) and ``vddp_droop`` (periph_switch, missed and on the pending list: 10.35 % at ss_cold to 13.4 % at ff_hot against 10 %).
   * - The pattern test from a cold VDDP: with every drawn driver extracted, the ramp of VDDP through the headers at the start of the transient stalled the time step at 1.6 ns (tt) and 2.1 ns (ss_cold)
     - The pattern decks start with VDDP charged, as it is after any wake (``doc/design_notes.md``); the pattern benches at every corner.
   * - A layout slip in a periphery block: SL and SLB crossed at the search-line driver's output
     - ``tests/faults/sl_outputs_crossed.patch``, caught by LVS in ``signoff/sl_driver.toml``.
   * - The word-line clamp's source on VDDP, now that the switch is drawn
     - ``tests/faults/wl_clamp_on_vddp.patch`` changes the schematic and the layout alike, so LVS still matches and ``standby_glitch`` catches it (452 mV at tt in one run against 3.2 mV without it).

Corners and mismatch
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Run that covers it
   * - Crossings of supply and temperature at ss, ff, sf and fs for ml_delay, ml_hold and drivers
     - ``make crossings`` (``doc/crossings.md``): every row met at all 48 runs, so no block needed a mend.
       The worst were 1.77 ns delay (ss, -40 C, 1.08 V), 434 mV margin (sf, 105 C, 1.08 V) and a 109 ps phase gap (ff, -40 C, 1.32 V).
   * - Match margin of a fully matching word under mismatch, ff_hot
     - ``match_margin_mc`` (every one of 20 samples at least 150 mV), ``match_margin_mean`` (at least 300 mV) and ``match_margin_sigma`` (at most 50 mV, so that 300 mV is 6 sigma).
   * - Column write of a cell stored opposite under mismatch, sf_cold
     - ``column_write_mc``, 20 samples of ``benches/column_write.sp``.
   * - Single-bit-mismatch delay under mismatch, ss_cold
     - ``mismatch_delay_mc``, 40 samples.


Review of the standby landing and the integrated macro plan
-----------------------------------------------------------

The standby mode as landed and the plan for the stages after it were read against the plan's budgets, with operating-point and transient runs of the kit's standard cells and of the pattern test's waveforms.
F2 to F5 belong to the integrated macro and the built-in search test, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The controller stays powered in standby, and its LV standard cells leak about 17.5 uA at ff_hot, twenty-five times the sleeping array.
     - serious
     - tcam_ctrl is split into tcam_seq, always on with seven flip-flops, and tcam_core on VDDL behind the drawn header logic_switch, which STBY_L turns off at the third entry edge.
     - The leakage bench (``signoff/logic.toml``, ``logic_standby`` at ff_hot) on the routed netlists behind the extracted header; the pattern test at every corner with the core's output buffers on VDDL (``pattern_corners``, ``standby_retention``).
   * - F2
     - A word line stuck high is hidden from a built-in test that writes word 15 last.
     - serious
     - Step 4 of the built-in test writes from word 15 down to word 0.
     - Not built yet: the built-in search test.
   * - F3
     - The whole built-in test at transistor level through the extracted macro would take 1 to 3.5 hours on one thread.
     - serious
     - The whole sequence runs as a make target outside CI; CI keeps a reset, one write and one search.
     - Not built yet: the integrated macro and the built-in search test.
   * - F4
     - A 30,000 um2 macro cannot hold the array, a 10,000 um2 controller at 60 % density, the switches' MIM and the platform's 40 um halo.
     - moderate
     - Budget 40,000 um2 with a goal of 25,000, the MIM over the array, the halo set in the configuration.
     - Not built yet: the integrated macro.
   * - F5
     - Views built before the test pins exist would be redone, and a sleep during the test would lose its writes.
     - moderate
     - The test pins are in the port table now, and sleep and requests wait until the test is done.
     - Not built yet: the built-in search test and the views.
   * - F6
     - VDDP falls 139 mV at ss_cold and 200 mV at ff_hot in the pattern test when the sixteen search-line drivers launch a key, against 81 mV in ml_delay.
     - moderate
     - VDDP's largest droop while awake in the pattern test is an own row of at most 10 % of VDD at every corner, with ml_delay's droop printed beside it.
     - ``vddp_droop`` on the pattern bench at every corner, missed and on the pending list until the integrated macro puts more MIM over the array.
   * - G1
     - With STBY_L planned for a fourth entry step, a clock stopped once STBY_A is high leaves the core powered.
     - serious
     - STBY_L is the STBY_A flip-flop itself, so it rises at the third entry edge and falls at the first exit edge.
     - The controller bench: the clock stopped one operation after the third entry edge with STBY_L checked high, and ``STBY_L`` against the standby depth at every edge.
   * - G2
     - tcam_seq with nine flip-flops, a buf_8 on the header's gate and seven isolation gates comes to 0.46 to 0.73 uA at ff_hot against 0.4 uA.
     - serious
     - The standby steps are a thermometer code {hold, STBY_P, STBY_A}, and tcam_seq holds seven flip-flops in all; tcam_seq is budgeted 0.75 uA.
     - The flow bench (``seq_flip_flops``); ``logic_standby`` at ff_hot with tcam_seq apart (``seq_standby_ua``).
   * - G3
     - A header for 60 mV of droop needs about 22 ohm and 60 pF, and that much decoupling ramps past one operation.
     - serious
     - logic_switch is a 630/0.4 um thick-oxide header with MOS and MIM decoupling in 2,987 um2, chosen by simulation against a long-channel LV header; VDDP returns one operation after VDDL, with the core held in reset.
     - ``vddl_drop`` and ``header_off_leakage`` in ``signoff/logic_switch.toml``; ``vddl_ramp`` on the leakage bench at every corner.
   * - G4
     - The header's droop slows the core's cells, and the kit has no Liberty below 1.08 V.
     - serious
     - The core is required at 100 MHz operations, timed with a late derate of 1.05 times the slowdown of a chain of eight kit cells on VDDL behind the extracted header under the core's switching current, against the same chain on VDD (``benches/droop_chain.sp``); 200 MHz is a printed stretch.
     - The flow bench (``core_late_derate``, ``flow_slack_slow`` and ``flow_slack_fast``).
   * - G5
     - The core's reset raises SEARCH, so EVAL and LAT would rise across the array as VDDP returns at the wake.
     - moderate
     - SEARCH and WRITE reach the array through tcam_seq's NAND-based gates, which open half an operation after the wake's third edge, once the core has cleared its reset value of SEARCH.
     - The controller bench (SEARCH and WRITE low from STBY_L's rise until the wake's third edge); ``sleep_glitch`` on the pattern bench at every corner; ``tests/faults/search_gate_on_stby_a.patch`` fails the controller bench.
