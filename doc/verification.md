# Verification in detail

This page holds the details of the controller bench, the controller's flow and the match-line model.
The README gives the results and the benches in brief.

## Controller bench

The search controller `rtl/tcam_ctrl.sv` is checked in Icarus Verilog by `rtl/tcam_ctrl_tb.sv`, which drives it on the behavioural array model `rtl/tcam_array_model.sv`.
You can run it with `make controller` (into `build/controller/`) or through signoff with `signoff sim signoff/tcam.toml controller --corner tt`.
Both call `rtl/run_bench.sh`, which compiles with `iverilog -g2012`, runs `vvp` and exits non-zero when either fails or a figure line is missing.

The model stores DIN and CIN into the word selected by SEL while WRITE is high and answers MATCH by the ternary rule.
It holds MATCH while SEARCH is low.
While SEARCH is high, every MATCH bit is high for the first 1.4 ns of evaluate before the mismatching words fall, so a controller that reads MATCH during evaluate gets wrong results.
A KEY edge while SEARCH is high discharges every word that compares the changed bit, as it would in the array.
Words that have not been written power up with random contents from a fixed seed.
A search while STBY_P or STBY_A is high leaves MATCH unknown, and a write then leaves the selected words unknown.
STBY_A rising while STBY_P is low, or STBY_P falling while STBY_A is high (both moving at once counts too), leaves every word unknown, because the array's contents are not defined outside its sequence.

The bench clock runs at 200 MHz, two clocks an operation, and the bench can stop it, high or low, and start it again on the same grid.
The bench runs directed cases first and then 2,400 random slots (seed 20240611).
The directed standby cases raise sleep together with a search and with a write and during a write, wake into a search and into a write at once, hold sleep for one and for two sampling edges, hold a search through a whole standby, stop the clock high and low in standby and start it again one operation before sleep falls, reset the controller asleep, and enter standby before every word is written.
The random slots hold writes with wildcards, searches that hit no word, one word or several, idles, simultaneous requests and sleeps of 1 to 12 sampling edges, some with the clock stopped for up to 99 ns.
Requests are raised in the ready clock, before it or after its falling edge, or raised and dropped again within the first half, and two resets fall at random points while the macro is awake.
A scoreboard applies the ternary rule to what was written, follows the standby depth from the sleep it drives, and checks every operation as follows.

| Signals | Rule checked |
|---|---|
| req_write, req_search, ready | Requests are taken only at the closing edge of the clock in which ready is high. A write wins over a simultaneous search, which stays requested and must be taken in a later slot. |
| SEARCH, WRITE | Both change only on rising edges and are low in the first half. The one requested is high in the second half. |
| KEY, DIN, CIN, SEL | They change only on the falling edge in the first half. SEL is one-hot (waddr) for a write and zero otherwise. KEY changes only for a search, and DIN and CIN only for a write. |
| addr, hit, valid | They change only on the rising edge that ends the first half of the next operation, while LAT is still low. valid is high for one operation after each search that was accepted once all 16 words had been written since reset, and low otherwise. hit and addr (lowest index first) follow the ternary rule. |
| sleep, STBY_P, STBY_A, ready | The depth steps once at every sampling edge, up while sleep is high and down while it is low, from 0 to 3. STBY_P is high at depth 2 and 3 and STBY_A at depth 3, both changing only on sampling edges. ready is high only in the second half at depth 0, and no request is taken otherwise. A wake from depth 3 takes exactly three operations from the edge that sees sleep low to the edge that takes a request. |
| Every output in reset | SEARCH is high, and WRITE, ready, valid, SEL, STBY_P and STBY_A are low. |

failures counts every check that missed, and the bench prints each one with its time and the values that differed.
operations counts the operations checked, and wake_ops is the longest wake in operations.
The bench also checks its own stimulus: sleep never moves on a clock edge, the clock stops only at depth 3, and sleep never falls less than one operation after the clock starts again.
The reset test starts with every input unknown and counts every output that is X or Z at any clock edge after reset was first applied (unknown_outputs).
The planted fault `tests/faults/encoder_highest_first.patch` makes the encoder report the highest matching word, and the bench fails it on the searches with several matches (103 failures when run on that fault alone).
The planted fault `tests/faults/sleep_release_together.patch` gates STBY_P with sleep, so a wake from full standby releases the periphery in the same operation as the array, and the bench fails it with 748 failures.

## Controller flow

`make flow` (or `sh flow/run.sh`) runs tcam_ctrl through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the ihp-sg13g2 platform, from synthesis to the final report, and prints the figures of the routed block.
You find every output of a run by hand in `build/flow/`, and signoff's bench `flow` puts them under its own run folder.
`make lvs` is not run, because it fails as installed.
The script exits non-zero when the flow fails or a report or figure is missing or cannot be read.

The configuration is `flow/config.mk`, with the constraints in `flow/constraint.sdc`.

| Setting | Value |
|---|---|
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit, both repaired |
| Clock | clk at 2.5 ns (200 MHz operation), 50 ps uncertainty, derate 0.95 early and 1.05 late |
| User side | inputs 1.0 ns (reset 0.3 ns), outputs 0.3 ns, from the mean clock arrival |
| Array side | KEY, DIN, CIN, SEL, SEARCH and WRITE 0.1 ns before the edge, MATCH 0.3 ns after it |
| Ports | driven by sg13g2_buf_4, loaded with 10 fF |
| Floorplan | core utilisation 35 %, placement density 0.60 |
| Repair margins | 50 ps for setup and hold |
| Clock tree | clusters of 8 at most, buffers every 100 um, repair after the tree in `flow/post_cts.tcl` |
| Routing | tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only |

`flow/post_cts.tcl` reads the constraints again after the tree, so that the port budgets count from the mean clock arrival, and then repairs.
The per-corner slacks and violation counts are written by `flow/corner_report.tcl` into `6_corners.rpt` at the final report.

The figures below come from `signoff sim signoff/tcam.toml flow --corner tt -j 1`.

| Figure | Result |
|---|---|
| Routing DRC violations | 0 |
| Antenna violations | 0 |
| Setup violations, slow | 0 |
| Hold violations, slow and fast | 0 |
| Setup violations, fast | 0 |
| Worst slack, slow | 0.0947 ns (setup) |
| Worst slack, fast | 0.0849 ns (hold) |
| Core area | 33,182 um2 |
| Cells | 786, fillers not counted |

The flow took 169 s of wall time and 125 CPU-seconds on 2 cores in the CI run of 18e11b5, with the sleep pin and the STBY_P and STBY_A outputs timed as a user input and array outputs.
The half-period paths from the rising-edge registers to the falling-edge ones carry only a launch flag and a multiplexer, and the result registers sit on the rising edge, so no clock skew is needed.
A run by hand of the same commit's controller gave the same figures.

## Match-line model

`model/tcam_model.py` integrates the charge balance of one match line with k of its 16 bits mismatching,

```
C_ML dV/dt = I_keeper(V) - k I_stack(V) - (16 - k) I_leak(V)
```

from the precharged level to the sense trip by fourth-order Runge-Kutta in 1 ps steps, and adds the sense delay.
A line that does not reach the trip within the 5 ns evaluate window reports the window.
For a fully matching word (k = 0) it gives the margin, ML above the trip at the end of the window, and a false miss is a margin below 0.
`model/model_bench.py` makes every parameter at the corner from the drawn blocks, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in these decks:

| Deck | Circuit | Gives |
|---|---|---|
| array.sp | The hand-written array with the drawn array's wire loads on every extracted block, every input through a kit buffer and every MATCH on a kit inverter, started with VDDP, its MIM plates, the match lines and the bit lines charged; after 5 ns it searches at 100 MHz with the key all zeros, all ones and all zeros, each key launched in the middle of the first half | the reference: ten words, both compare paths at 1, 2, 4, 8 and 16 mismatching bits farthest from the stage, each measured in the search whose key it mismatches, after a search with the other key; VDDP's mean from EVAL at mid-supply to the single-bit word's SO at mid-supply, the supply of the decks below |
| dc.sp | Three slices with the word line high, so that the bit lines hold the stored states (one matching, one with bit 0 mismatching through SLB-D, one through SL-DB), a stage with SO held low and a stage with SO free, all on one swept ML, with the stages, EVAL and the search lines at that VDDP | I_leak (a quarter of the matching slice), I_stack for each path (a mismatching slice less three leaks), I_keeper (with the precharge device off), the trip (SO at mid-supply) |
| cml.sp | A matching extracted word with EVAL high, ML floating through PRE_B and EVAL edges that rise to that VDDP and then held by a switch on a source that falls to the trip and back, then to 200 mV below it and back; a stage alone on the same ramps; a slice with one mismatching bit and a matching one, ML held at VDD | the precharged level after the edges, C_ML from the falling and rising charge (the DC currents cancel), the slices' capacitance below the trip, the charge that a stack leaves on ML while its own nodes discharge (its turn-on time is that charge over its current) |
| sense.sp | Seven stages on that VDDP, each on the slices' capacitance below the trip and a constant sink of 0.7 to 16 stack currents | the delay from ML at the trip to SO at mid-supply against the cells' current, with the keeper turning off and SO coupling back onto ML |

The model's delay is the turn-on time, the integration to the trip and the sense delay at the cells' current there, for each compare path.
error_pct and error_k1_pct to error_k16_pct are the larger error of the two paths against the array's words, and sim_delay_k1_ns to sim_delay_k16_ns the slower of the two words.
C_ML must come out above 1.3 times the extracted wiring on ML, because the wiring alone (26.4 fF of the 40.4 to 42.3 fF) leaves out the junctions and gates, which sit in the device models.
The PRE_B and EVAL edges lift a precharged line by 119 to 146 mV above VDDP (to 1.22 V at tt), and the stacks turn on 53 to 125 ps after EVAL crosses mid-supply.
Without these two terms the model was 28 % fast at tt (design notes).
The drawn array's stage, search-line drivers and phase driver run from VDDP, which is 1.12 V at tt when EVAL crosses mid-supply and 1.06 V at its lowest, so the model is characterised on VDDP's mean over the single-bit evaluate, and it lies within 7.0 % for one bit and 12.3 % for any number of bits at every corner.
The words with several bits are the farthest apart at the cold corners, because VDDP reaches its lowest 0.3 to 0.6 ns after EVAL crosses mid-supply, so a short discharge sees less than that mean.
The array search costs about 140 CPU-seconds a corner, nine tenths of the bench (`doc/simulation_cost.md`).

| Corner | VDDP over the evaluate (V) | Model delay, k = 1, 2, 4, 8, 16 (ns) | Drawn array's words, k = 1, 2, 4, 8, 16 (ns) | Error at k = 1, 2, 4, 8, 16 (%) | C_ML (fF) | Trip (V) |
|---|---|---|---|---|---|---|
| tt | 1.089 | 1.201, 0.696, 0.426, 0.278, 0.195 | 1.230, 0.694, 0.426, 0.282, 0.192 | 2.34, 0.81, 0.30, 1.36, 2.28 | 40.55 | 0.615 |
| ss_cold | 1.010 | 2.193, 1.205, 0.703, 0.440, 0.301 | 2.228, 1.254, 0.768, 0.502, 0.337 | 1.55, 3.98, 8.51, 12.25, 10.73 | 40.39 | 0.540 |
| ff_hot | 1.174 | 0.814, 0.474, 0.292, 0.192, 0.135 | 0.875, 0.486, 0.296, 0.192, 0.129 | 7.01, 2.48, 1.32, 0.12, 5.19 | 41.74 | 0.707 |
| sf_cold | 1.003 | 1.752, 0.977, 0.580, 0.370, 0.257 | 1.769, 1.018, 0.613, 0.401, 0.271 | 0.96, 4.03, 5.45, 7.79, 4.95 | 40.53 | 0.583 |
| fs_hot | 1.180 | 0.970, 0.561, 0.342, 0.222, 0.155 | 1.030, 0.573, 0.349, 0.227, 0.152 | 5.78, 2.14, 1.98, 2.23, 2.86 | 42.27 | 0.654 |

The figures are from the CI run of d193cd3.
The margin bench below keeps the stage on VDD, because the margin is read at the end of the evaluate window, by which VDDP is back within 1 % of VDD in the array's search at every corner.

The false-miss probability needs mismatch, which reaches only a row with samples, so model_margin runs in each sample of false_miss at ff_hot.
Each sample takes 40 stage instances (keeper with SO held low, and trip) and 40 stacks in 10 matching slices, every one its own instance line, and forms 40 words of one stage and four slices in a row.
The model's margin of each word gives a mean and a spread, and the probability is that of a normal margin below 0.
In the three samples the mean was 556 to 558 mV and the spread 8.1 to 9.9 mV, against 7.1 mV of match_margin_sigma from 20 samples of ml_hold, so the two agree within what 20 samples can tell (most of both is the sense trip's own mismatch, 8 to 10 mV across the 40 stages).
The model's mean lies about 32 mV above ml_hold's 525 mV, because the real phase driver overlaps the PRE_B and EVAL edges more than the 100 ps PWL edges of the model bench, so the precharge device takes more of EVAL's kick (ml_hold's line rises 137 mV, the model's 175 mV).
The probability is below the smallest double in every sample (56 to 69 sigma), so the bench also prints its log10 from the asymptotic tail (-685 to -1045).
`tests/test_model.py` holds the unit tests of the model and of the bench's measures.
