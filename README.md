# nascent-match

nascent-match is a 16-word by 16-bit ternary CAM hard macro on the IHP SG13G2 1.2 V MOS devices.
It is the address and frame-type filter in the receive path of a low-power radio, where wildcard rules let the baseband wake only for the frames it wants.
A search compares a 16-bit key with every stored word in one operation at 100 MHz and flags a one-bit mismatch within 3 ns at any corner.
It runs from 1.08 to 1.32 V and from -40 to 105 C, untrimmed.

```
 clk rst_n  req_search req_write  key din cin waddr      ready addr[3:0] hit valid
   |           |                     |                     ^
   v           v                     v                     |
 +---------------------------------------------------------------------------+
 | tcam_ctrl (SystemVerilog): request and data registers, phases, encoder     |
 +---------------------------------------------------------------------------+
   | KEY[15:0]    | DIN CIN[15:0]      | SEL[15:0]   | SEARCH WRITE     ^ MATCH[15:0]
   v              v                    v             v                  |
 sl_driver x16  write_driver x16    wl_driver x16  phase_driver         |
   | SL SLB       | BL BLB MBL MBLB    | WL          | PRE_B EVAL LAT BLPRE_B WE WLEN
   v              v                    v             v                  |
 +---------------------------------------------------------------------+|
 | tcam_cell 16 x 16 --ML[i]--> ml_precharge --> ml_sense --------------++
 |                              (PMOS, keeper)   (skewed inverter, latch)
 +---------------------------------------------------------------------+
```

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit 1c77af6 (`signoff run signoff/tcam.toml` and `signoff run signoff/slice.toml`, ngspice 45), unless its Run column names another run.
The Netlist column says how the match line was simulated: "extracted" means the drawn slice and stage from their Magic layouts with the other blocks from their xschem schematics and the estimated wire loads of the levels above, and "model" means the Python match-line model with its parameters from the extracted blocks.
The pattern benches run the whole macro driven by tcam_ctrl in co-simulation.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Pattern test at typical (pattern_typical) | 0 errors | 0 errors, 0 state errors | extracted | pattern, tt |
| Pattern test at every corner (pattern_corners) | 0 errors | 0 errors and 0 state errors at tt, ss_cold, ff_hot, sf_cold and fs_hot | extracted | pattern, each corner |
| Single-bit-mismatch delay, EVAL to SO (mismatch_delay) | at most 3.0 ns | 1.77 ns at ss_cold and -40 C (worst), 0.97 ns at tt and 105 C | extracted | ml_delay, each corner at -40 C and 105 C |
| Matching word above the sense trip after 5 ns (match_margin) | at least 150 mV at ff_hot | 524 mV | extracted | ml_hold, ff_hot |
| Worst of 40 mismatch samples of that delay (mismatch_delay_mc) | at most 4.0 ns at ss_cold | 1.92 ns (samples from 1.70 to 1.92 ns) | extracted | ml_delay, ss_cold, 40 samples |
| Search energy (search_energy) | at most 7 pJ at tt | 4.31 pJ, the controller's output buffers included | extracted | pattern, tt |
| Model delay against the extracted match line (model_agreement) | within 15 % | 1.63 % at tt, the largest (0.71 % at ss_cold) | model against extracted | model, each corner |
| Controller bench (controller_bench) | 0 failures | 0 failures in 2,507 operations | RTL | controller |
| Controller reset test (controller_reset) | 0 unknown outputs | 0 | RTL | controller |
| Controller flow violations (flow_violations) | 0 | 0 (routing DRC, antenna, setup and hold at both corners) | routed tcam_ctrl | flow |
| Worst slack at the slow corner (flow_slack_slow) | at least 0 | 0.108 ns (setup) | routed tcam_ctrl | flow |
| Worst slack at the fast corner (flow_slack_fast) | at least 0 | 0.093 ns (hold) | routed tcam_ctrl | flow |
| Leakage per ternary bit (leakage, stretch) | at most 4 nA at ff_hot | 23.3 nA 400 ns into the idle, missed | extracted | pattern, ff_hot |
| Pattern test at 200 MHz (pattern_200mhz, stretch) | 0 errors at tt | 0 errors | extracted | pattern_fast, tt |

The project adds rows of its own.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Stored states after every write (stored_states) | 0 words wrong | 0 at every corner | extracted | pattern, each corner |
| First SL edge after EVAL falls at the far word (key_after_eval) | at least 100 ps | 1953 ps at ss_cold, the smallest | extracted | pattern, each corner |
| Smallest phase gap at the far ends (phase_gaps) | at least 100 ps | 144 ps at ff_hot | schematic | drivers, each corner |
| Column write of a cell stored opposite (column_write) | written | written at every corner | schematic | drivers, each corner |
| KEY to SL and SLB at the far row (key_to_far_row) | at most 1000 ps | 229 ps at ss_cold | schematic | drivers, each corner |
| Every search of ml_delay latches the right MATCH (mismatch_results) | 0 | 0 at every corner and temperature | extracted | ml_delay |
| Stored states through both transients of ml_delay (mismatch_stored_states) | 0 | 0 at every corner and temperature | extracted | ml_delay |
| Match margin, every one of 20 mismatch samples (match_margin_mc) | at least 150 mV at ff_hot | 514 mV, the smallest | extracted | ml_hold, ff_hot, 20 samples |
| Mean match margin (match_margin_mean) | at least 300 mV at ff_hot | 525 mV | extracted | ml_hold, ff_hot, 20 samples |
| Spread of the match margin (match_margin_sigma) | at most 50 mV at ff_hot | 7.1 mV | extracted | ml_hold, ff_hot, 20 samples |
| Column write under mismatch (column_write_mc) | written in every sample | written in all 20 | schematic | column_write, sf_cold, 20 samples |
| Word of four drawn slices on the drawn stage, bit 15 mismatching (word_delay, `signoff/slice.toml`) | at most 3.0 ns | 1.78 ns at ss_cold, 0.96 ns at tt | extracted | slice_word, each corner |
| Single-bit-mismatch delay of the model (model_delay_k1) | at most 3.0 ns | 1.77 ns at ss_cold, 0.95 ns at tt | model | model, each corner |
| Model delay with 2, 4, 8 and 16 mismatching bits (model_delay_k2 to model_delay_k16) | at most 3.0 ns | 0.98, 0.57, 0.36 and 0.25 ns at ss_cold, the slowest | model | model, each corner |
| False-miss probability of a matching word after 5 ns (false_miss) | at most 1e-9 a search at ff_hot | below 1e-300 in every sample (margin mean 556 to 558 mV, spread 8.1 to 9.9 mV over 40 instances) | model | model_margin, ff_hot, 3 samples |

The mean and sigma rows hold the margin at 6 sigma or more, which a false-miss probability of 1e-9 a search needs.
The model's margin spread over 40 separate stage and stack instances (8.1 to 9.9 mV) is close to the 7.1 mV of match_margin_sigma, and both are set mostly by the sense trip's own mismatch.
The crossings of supply and temperature at every outer corner are in `doc/crossings.md`, where every row is met.

| Drawn block | Area (signoff's area_um2) | Wiring capacitance |
|---|---|---|
| tcam_slice4 (four ternary cells) | 175.15 um2, 43.8 um2 a cell against the 25 um2 budget | 52.5 fF |
| ml_stage | 86.56 um2 | 13.8 fF |

Both configurations end SIGNOFF PASS in that run.
`signoff/tcam.toml` meets all 29 items of its rows and catches its three planted faults (the short keeper on mismatch_delay, the precharge gate on SO on model_delay_k1, the highest-index-first encoder on controller_bench).
`signoff/slice.toml` has zero DRC errors, an LVS match for both blocks, word_delay met and its layout fault caught.
The only figure missed is the leakage stretch row, which gates nothing and stands on `signoff/pending`.
The datasheet for an integrator is `doc/datasheet.md`.

## Setting up and running

You need the tools of a `chip` machine (ngspice 45 with its Icarus shim `ivlng`, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`) and the project's sign-off command `signoff`.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the pattern test at typical (the main job):

```
python3 -m pip install -r requirements.txt && make pattern
```

Run every test and the whole sign-off, as CI does:

```
python3 -m pip install -r requirements.txt && make test
```

`make test` netlists the xschem cells, runs the unit tests, prints `signoff/pending`, runs `signoff run signoff/tcam.toml` and then draws the layouts and runs `signoff run signoff/slice.toml`.
The layouts alone are built by `make layout` (into `build/layout/`), and `make slice` signs them off.
`make model` runs the match-line model bench at typical, about 15 CPU-seconds; its characterisation, decks and logs are in `build/signoff/tcam.sim.model/spec/model/tt/`.
`make rtl` compiles the co-simulated controller, `make controller` runs its Icarus testbench and `make flow` runs it through OpenROAD into `build/flow/`.
`make curves` draws the datasheet's curves (`doc/plots.py`, which needs matplotlib from `requirements.txt`) from a finished `signoff run signoff/tcam.toml`.

## Design

Each stored bit is a ternary cell of two 6T cells and a four-high NOR compare stack.
The data cell holds D and DB on BL and BLB, and the mask cell holds C and CB on MBL and MBLB, both written through one word line.
The compare paths are ML-SL-DB-X and ML-SLB-D-X, and both end in X-C-Y and Y-EVAL-VSS.
C is Mask_bar, so a bit with C=1 is compared and a bit with C=0 is a wildcard.
A bit that differs from the key opens one path, and with EVAL high it discharges the match line.

A search is a match-line precharge followed by an evaluate, and the search lines are never precharged.
Every operation takes two halves of one period (5 ns each at 100 MHz).

| Time | Search | Write |
|---|---|---|
| Start of first half | SEARCH falls. LAT falls first, then EVAL, then PRE_B, so the match lines recharge while MATCH holds the last result. | WRITE falls. WLEN falls first, then WE, then BLPRE_B, so the bit lines recharge. |
| Middle of first half | The new KEY is launched onto SL and SLB, after EVAL is low everywhere. | DIN, CIN and SEL are launched, after WLEN and WE are low everywhere. |
| Second half | SEARCH rises. PRE_B rises, then EVAL and LAT. A mismatching word discharges its match line, SO rises and MATCH falls. | WRITE rises. BLPRE_B rises, then WE, then WLEN. |

MATCH of a mismatching word is high for the first 0.75 ns of evaluate at tt (1.5 ns at ss_cold), until SO rises, because LAT opens together with EVAL.
Read MATCH while LAT is low, in the first half of the next operation.
SEARCH must be high at power-up so that LAT is high and every latch starts transparent.
Words that have not been written can match any key, so you should write every word, filling spare words with a copy of a rule in use.

### Blocks

| Block | Kind | Ports | Function |
|---|---|---|---|
| tcam_cell | xschem | BL BLB MBL MBLB SL SLB WL ML EVAL VDD VSS | data and mask 6T cells with the compare stack |
| ml_precharge | xschem | ML PRE_B SO VDD VSS | precharge PMOS (1 um) and a 2 um long keeper PMOS gated by SO |
| ml_sense | xschem | ML LAT SO MATCH VDD VSS | high-skewed inverter into a latch that is transparent while LAT is high |
| sl_driver | xschem | KEY SL SLB VDD VSS | static buffers, SL = KEY and SLB = not KEY |
| write_driver | xschem | DIN CIN WE BLPRE_B BL BLB MBL MBLB VDD VSS | bit-line precharge and equaliser, and pull-downs that write D = DIN and C = CIN |
| wl_driver | xschem | SEL WLEN WL VDD VSS | WL = SEL and WLEN for the 64 access gates of a row |
| phase_driver | xschem | SEARCH WRITE PRE_B EVAL LAT BLPRE_B WE WLEN VDD VSS | delay chains and gates that order the phases, with their buffers |
| tcam_slice4 | SPICE and Magic layout | 4 x (BL BLB MBL MBLB SL SLB), WL ML EVAL VDD VSS | four cells on one match line |
| ml_stage | SPICE and Magic layout | ML PRE_B LAT SO MATCH VDD VSS | precharge, keeper and sense of one match line |
| tcam_word | SPICE | WL EVAL PRE_B LAT ML SO MATCH VDD VSS, 16 x (BL BLB MBL MBLB SL SLB) | four slices on one stage, the sense stage at the bit 0 end |
| tcam_array | SPICE | KEY, DIN, CIN, SEL (16 each), SEARCH WRITE, MATCH (16), VDD VSS | 16 words with 16 search-line drivers, 16 write drivers, 16 word-line drivers and the phase driver |

The leaf cells are in `cells/` and are netlisted by `make cells`.
The hand-written levels above the drawn blocks (tcam_word, tcam_array) carry the estimated wire loads at 0.2 fF per um, one capacitor per net segment, and the phase nets run through an estimated spine and row resistance to each word.

### Layout

The slice and the stage are drawn by the Magic scripts `layout/tcam_slice4.tcl` and `layout/ml_stage.tcl`, which place the kit's sg13_lv_nmos and sg13_lv_pmos generator cells and draw the wires.
`make layout` writes the .mag and GDS files and the LVS schematics (each hand-written level with the leaf cells it holds) into `build/layout/`.

![tcam_slice4](doc/tcam_slice4.png)

The slice is four copies of one ternary cell in one orientation, so every compare stack sees the match line alike.
Each cell is 7.6 um wide and 5.75 um high.
The data and mask 6T cells sit side by side, each mirrored about its own axis, with the compare stack below them.
The two branches of the compare stack share one diffusion (ML, SLB, N2, D, X, DB, N1, SL, ML), so they are mirror images too.

| Layer | Runs | Nets |
|---|---|---|
| Metal1 | horizontal rails, local wiring | VDD (y = 5.3 um), VSS (y = 2.55 um) |
| Metal2 | vertical drops from the 6T cells to the stack | D, DB, C |
| Metal3 | horizontal row wires | EVAL (y = 0.3 um), ML (y = 1.5 um), WL (y = 3.035 um) |
| Metal4 | vertical column wires | BL, BLB, MBL, MBLB, SL, SLB |

Rails and row wires run from edge to edge at the same heights in every cell, so slices abut along the word.
The stage has the same height, with VDD, a VSS stub and ML at the slice heights on its right edge, so the first slice (bits 0 to 3) abuts it.
The stored nodes of every cell are labelled in the slice's top cell (xc0_d, xc0_db, xc0_c, xc0_cb and so on), so `.ic` and probes such as `v(xs0.xc0.d)` reach them even when the layout does not match its schematic.

![ml_stage](doc/ml_stage.png)

`signoff/slice.toml` runs the kit's DRC deck, LVS and extraction on both blocks, and the word_delay row on a word of four extracted slices on the extracted stage (`benches/slice_word.sp`).
That bench drives PRE_B, EVAL and LAT through 500 ohm with 100 ps edges and mismatches only bit 15, the farthest from the stage.
A word whose SO never rises reports the 5 ns evaluate window as its delay.

| Figure | Value |
|---|---|
| tcam_slice4 area | 175.1 um2 (43.8 um2 a ternary cell) |
| ml_stage area | 86.6 um2 |
| Wiring capacitance, tcam_slice4 and ml_stage | 52.5 fF and 13.8 fF |
| word_delay (at most 3.0 ns) | 0.96 ns at tt, 1.78 ns at ss_cold, 0.69 ns at ff_hot, 1.37 ns at sf_cold, 0.82 ns at fs_hot (CI run) |

Three faults are planted in the layout scripts for the fault check, and one in tcam_ctrl (Controller bench below).
`tests/faults/crossed_compare_gates.patch` takes the data cell's drops from the crossed Metal1 tracks and is caught by LVS.
`tests/faults/keeper_min_length.patch` draws the keeper 0.13 um long, which holds the match line, and is caught by mismatch_delay in `signoff/tcam.toml`: in the faults check of an earlier CI run (dc38a5b) the line never tripped at tt, ss_cold and sf_cold at -40 C and at sf_cold at 105 C (4.98 to 4.99 ns, the end of the evaluate window), and ss_cold at 105 C took 3.37 ns.
`tests/faults/precharge_gate_on_so.patch` lands the gate riser of the precharge device on the SO track instead of PRE_B, so the precharge device conducts through evaluate, and is aimed at model_delay_k1.
In the faults check of the CI run of 1c77af6 the model and the extracted word reported the 5 ns window at every corner, so model_delay_k1 failed there; model_agreement cannot catch this slip, because the model and the line move together.

### Departures from the published cell

The cell follows "Proposed cam structure" of Content addressable memory for energy efficient computing applications (Kumar, Santhanalakshmi and Navaneethakrishnan, 2023), which gates the discharge with an ML_Eval transistor and selects ternary or binary compare with a Mask_bar transistor, so that the search lines need no precharge.
The macro departs from it as follows.

| Departure | Reason |
|---|---|
| Mask_bar is stored in a second 6T cell for each bit instead of coming from a pin. | Each bit of each word can then be a wildcard. |
| The ML_Eval transistor sits at the foot of the stack, below the Mask_bar transistor. | Its source is at ground, and a matching line shares no charge with the stack nodes when EVAL rises. |
| One precharge PMOS serves a whole match line instead of one for each cell. | Sixteen cells share one line, and one device with a keeper is smaller and leaks less. |
| A weak keeper PMOS, gated by the sense output, holds the match line. | The static search lines leak more at 105 C, and a matching line must stay high through a 5 ns evaluate. |
| The match line is read by a high-skewed inverter and a clocked latch instead of directly. | The skewed inverter flags a falling line early, and the latch holds the result for the controller. |

## Verification

Every figure comes from ngspice on the IHP SG13G2 models at the corners below, through `signoff`, which supplies the models, the corner and the leaf-cell netlists.
The drawn slice and stage are simulated from their extracted layouts (Magic, capacitance only), in every bench of both configurations.
The other blocks are simulated from their xschem schematics, with junction areas from the device models and the estimated wire loads of the hand-written levels above the drawn blocks.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 27 C |
| ss_cold | ss, resistors, capacitors and HBTs wcs | 1.08 V | -40 C |
| ff_hot | ff, resistors, capacitors and HBTs bcs | 1.32 V | 105 C |
| sf_cold | sf | 1.08 V | -40 C |
| fs_hot | fs | 1.32 V | 105 C |

| Bench | Circuit | Prints |
|---|---|---|
| pattern | The whole macro (about 5,900 transistors) driven by tcam_ctrl in co-simulation. It writes the 16 words of `tests/cases/pattern.txt`, runs 16 searches, rewrites word 15, runs 16 more searches at 100 MHz and idles for 400 ns. | errors, state_errors, energy_pj, leakage_na_per_bit, eval_sl_gap_ps, lat_pre_gap_ps |
| pattern_fast | The same at 200 MHz | the same |
| ml_delay | One word with its real search-line and phase drivers and the other 15 rows as gate loads, bit 15 (the farthest) mismatching; two transients in one run, one for each polarity of the stored bit | delay_ns, the worse polarity, match_errors, stored_errors |
| ml_hold | One word, all 16 bits compared and matching, 5 ns evaluate, then a DC sweep of the word's own sense inverter for its trip | margin_mv |
| drivers | The phase driver on its array loads, one column of the write path and one search-line driver | phase gaps, write_ok, sl_delay_ps |
| column_write | One column of the write path with the other 15 rows' loads and one cell stored opposite | write_ok, write_ps |
| slice_word (`signoff/slice.toml`) | Four extracted slices on the extracted stage, driven through 500 ohm, bit 15 mismatching | delay_ns |
| controller | tcam_ctrl on a behavioural array model in Icarus Verilog | failures, operations, unknown_outputs |
| model (command) | Characterises the extracted slice and stage at the corner, runs the match-line model, and simulates two extracted words with bit 15 mismatching through either compare path | error_pct, delay_k1_ns to delay_k16_ns, and the characterised figures |
| model_margin (command) | In each mismatch sample, 40 extracted stages and 10 extracted slices (40 stacks) in one deck, and one extracted word for C_ML | false_miss_prob, margin_mean_mv, margin_sigma_mv |

When SO of ml_delay or slice_word does not rise within the evaluate window, the bench prints the window as the delay and counts the search as wrong, so a line that never trips fails its row instead of voiding the run.
ml_hold forces ML through a resistor that `alter` takes from 1 Tohm during the transient to 1 mohm for the DC sweep, so the trip comes from the very devices (and mismatch sample) that sensed the line.
`make crossings` runs ml_delay, ml_hold and drivers at the four outer corners with the supply and temperature at both ends of their ranges and writes `doc/crossings.md`.

The pattern benches drive the macro through tcam_ctrl in co-simulation.
The controller runs in Icarus Verilog inside ngspice's d_cosim (simulation `ivlng`, compiled by `make rtl` into `build/rtl/tcam_ctrl_cosim.vvp`).
The bench clock, reset, requests and user data come from PWL sources through 500 ohm with 100 ps edges and enter the controller through threshold bridges at half the corner's supply, with 20 ps delays.
Every controller output leaves through a bridge to the corner's supply (150 ps after its clock edge, about a kit flip-flop's clock-to-output delay, with 100 ps ramps) and a kit sg13g2_buf_2 at transistor level, so KEY, DIN, CIN, SEL, SEARCH and WRITE reach the array's drivers from standard cells, and each MATCH output is loaded with one kit inverter and read back by the controller.
ngspice's Icarus shim carries at most 32 bits a port, so `rtl/tcam_ctrl_cosim.sv` gives the co-simulation fixed input and output vectors split into 32-bit words (design notes).
The bench clock stops low two operations into the idle, so that the idle current is leakage, with the controller's standard-cell logic outside the transistor netlist.

The pattern file is any sequence of `write W BITS`, `search KEY` and `idle [N]` lines (bits MSB first, `x` a wildcard in a write).
The stimulus of `tests/cases/pattern.txt` (`benches/pattern_stim_100mhz.spice` and `pattern_stim_200mhz.spice`) is generated by `make stimulus` and committed; for a rule set of your own, run `benches/make_stimulus.py` on your file and point the bench and its checker's `--pattern` at it.
Every data and mask cell starts at the complement of the first value written to it (by `.ic`), so every write must flip its cell.
The project's pattern writes all 16 words, runs 16 searches with word 15 holding all wildcards, rewrites word 15 and runs 16 more, so it holds multiple matches, a catch-all hit, searches that match nothing, single-bit mismatches and a full match followed by the all-bits-inverted key.

`benches/pattern_check.py` reads the waveforms that the deck writes and applies the ternary match rule over the sequence.
It counts as an error every operation whose result from the controller is wrong: after a search, addr, hit and valid one operation later (valid low while some word has not been written since reset), and after a write or idle operation, valid high.
A search also counts as an error when one of its MATCH bits differs from the rule or lies between 20 % and 80 % of the supply, for every word already written.
It also counts the words whose stored data or mask differ from the sequence after every write (state_errors), and reports the search energy (controller output buffers included), the idle leakage (the supply current over the last 5 ns of the 400 ns idle, over 256 bits) and the two phase gaps at the far word.
Its unit tests are in `tests/test_pattern.py`.

The full operating point of the macro does not converge, so the pattern decks start the transient with `uic` from the `.ic` states.
Reset is held low across the first clock edges at 1 ns, which puts SEARCH high so that every latch starts transparent, and the first operation starts one period after the clock.

### Controller bench

The search controller `rtl/tcam_ctrl.sv` is checked in Icarus Verilog by `rtl/tcam_ctrl_tb.sv`, which drives it on the behavioural array model `rtl/tcam_array_model.sv`.
You can run it with `make controller` (into `build/controller/`) or through signoff with `signoff sim signoff/tcam.toml controller --corner tt`.
Both call `rtl/run_bench.sh`, which compiles with `iverilog -g2012`, runs `vvp` and exits non-zero when either fails or a figure line is missing.

The model stores DIN and CIN into the word selected by SEL while WRITE is high and answers MATCH by the ternary rule.
It holds MATCH while SEARCH is low.
While SEARCH is high, every MATCH bit is high for the first 1.4 ns of evaluate before the mismatching words fall, so a controller that reads MATCH during evaluate gets wrong results.
A KEY edge while SEARCH is high discharges every word that compares the changed bit, as it would in the array.
Words that have not been written power up with random contents from a fixed seed.

The bench clock runs at 200 MHz, two clocks an operation.
The bench runs directed cases first and then 2,400 random slots (seed 20240611).
The random slots hold writes with wildcards, searches that hit no word, one word or several, idles and simultaneous requests.
Requests are raised in the ready clock, before it or after its falling edge, or raised and dropped again within the first half, and two resets fall at random points.
A scoreboard applies the ternary rule to what was written and checks every operation as follows.

| Signals | Rule checked |
|---|---|
| req_write, req_search, ready | Requests are taken only at the closing edge of the clock in which ready is high. A write wins over a simultaneous search, which stays requested and must be taken in a later slot. |
| SEARCH, WRITE | Both change only on rising edges and are low in the first half. The one requested is high in the second half. |
| KEY, DIN, CIN, SEL | They change only on the falling edge in the first half. SEL is one-hot (waddr) for a write and zero otherwise. KEY changes only for a search, and DIN and CIN only for a write. |
| addr, hit, valid | They change only on the rising edge that ends the first half of the next operation, while LAT is still low. valid is high for one operation after each search that was accepted once all 16 words had been written since reset, and low otherwise. hit and addr (lowest index first) follow the ternary rule. |
| Every output in reset | SEARCH is high, and WRITE, ready, valid and SEL are low. |

failures counts every check that missed, and the bench prints each one with its time and the values that differed.
operations counts the operations checked.
The reset test starts with every input unknown and counts every output that is X or Z at any clock edge after reset was first applied (unknown_outputs).
The planted fault `tests/faults/encoder_highest_first.patch` makes the encoder report the highest matching word, and the bench fails it on the searches with several matches (182 failures in signoff's faults check, run on that fault alone).

### Controller flow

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
| Worst slack, slow | 0.1082 ns (setup) |
| Worst slack, fast | 0.0931 ns (hold) |
| Core area | 32,064 um2 |
| Cells | 752, fillers not counted |

The flow took 88 s of wall time and 128 CPU-seconds on 2 cores.
The half-period paths from the rising-edge registers to the falling-edge ones carry only a launch flag and a multiplexer, and the result registers sit on the rising edge, so no clock skew is needed.
The CI run gave the same figures (flow bench in `signoff run`).

### Match-line model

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
| dc.sp | Three slices with the word line high, so that the bit lines hold the stored states (one matching, one with bit 0 mismatching through SLB-D, one through SL-DB), a stage with SO held low and a stage with SO free, all on one swept ML | I_leak (a quarter of the matching slice), I_stack for each path (a mismatching slice less three leaks), I_keeper (with the precharge device off), the trip (SO at mid-supply) |
| cml.sp | A matching extracted word with EVAL high, ML floating through the PRE_B and EVAL edges and then held by a switch on a source that falls to the trip and back, then to 200 mV below it and back; a stage alone on the same ramps; a slice with one mismatching bit and a matching one, ML held at VDD | the precharged level after the edges, C_ML from the falling and rising charge (the DC currents cancel), the slices' capacitance below the trip, the charge that a stack leaves on ML while its own nodes discharge (its turn-on time is that charge over its current) |
| sense.sp | Seven stages, each on the slices' capacitance below the trip and a constant sink of 0.7 to 16 stack currents | the delay from ML at the trip to SO at mid-supply against the cells' current, with the keeper turning off and SO coupling back onto ML |
| word.sp | Two extracted words as in slice_word, bit 15 mismatching through SLB-D and through SL-DB, PRE_B 200 ps before EVAL | the simulated delays that error_pct compares, the larger error of the two paths |

The model's delay is the turn-on time, the integration to the trip and the sense delay at the cells' current there, on the slower path.
C_ML must come out above 1.3 times the extracted wiring on ML, because the wiring alone (23.5 fF of the 37.5 to 41.9 fF) leaves out the junctions and gates, which sit in the device models.
The PRE_B and EVAL edges lift a precharged line by 134 to 175 mV (to 1.35 V at tt), and the stacks turn on 45 to 105 ps after EVAL crosses mid-supply.
Without these two terms the model was 28 % fast at tt, and with them it lies within 2 % at every corner (design notes).

| Corner | Model delay, k = 1, 2, 4, 8, 16 (ns) | Extracted word (ns) | error_pct | C_ML (fF) | Trip (V) |
|---|---|---|---|---|---|
| tt | 0.949, 0.552, 0.340, 0.223, 0.158 | 0.965 | 1.63 | 37.97 | 0.700 |
| ss_cold | 1.766, 0.978, 0.575, 0.363, 0.249 | 1.779 | 0.71 | 37.51 | 0.588 |
| ff_hot | 0.680, 0.393, 0.241, 0.158, 0.112 | 0.687 | 0.94 | 40.97 | 0.828 |
| sf_cold | 1.389, 0.780, 0.466, 0.300, 0.209 | 1.371 | 1.34 | 37.76 | 0.640 |
| fs_hot | 0.810, 0.464, 0.281, 0.182, 0.127 | 0.819 | 1.19 | 41.91 | 0.765 |

The false-miss probability needs mismatch, which reaches only a row with samples, so model_margin runs in each sample of false_miss at ff_hot.
Each sample takes 40 stage instances (keeper with SO held low, and trip) and 40 stacks in 10 matching slices, every one its own instance line, and forms 40 words of one stage and four slices in a row.
The model's margin of each word gives a mean and a spread, and the probability is that of a normal margin below 0.
In the three samples the mean was 556 to 558 mV and the spread 8.1 to 9.9 mV, against 7.1 mV of match_margin_sigma from 20 samples of ml_hold, so the two agree within what 20 samples can tell (most of both is the sense trip's own mismatch, 8 to 10 mV across the 40 stages).
The model's mean lies about 32 mV above ml_hold's 525 mV, because the real phase driver overlaps the PRE_B and EVAL edges more than the 100 ps PWL edges of the model bench, so the precharge device takes more of EVAL's kick (ml_hold's line rises 137 mV, the model's 175 mV).
The probability is below the smallest double in every sample (56 to 69 sigma), so the bench also prints its log10 from the asymptotic tail (-685 to -1045).
`tests/test_model.py` holds the unit tests of the model and of the bench's measures.

## Simulation cost

A bench's cost is its Newton iterations, each of which evaluates every PSP device of the circuit.
TSTEP and TMAX of every bench were chosen by running it at the old and the new setting at tt and ss_cold, one ngspice thread a run.
A setting was taken only where errors and state errors stayed the same and every printed figure stayed within 2 % or 3 ps, whichever is larger.
CPU seconds are ngspice's own analysis time and moved by up to 40 % with the load of the machine, so the iteration counts are the steadier figure.

The short benches were compared on the schematic, before the slice and stage were drawn:

| Bench, corner | Setting | Figures | CPU s | Points | Iterations |
|---|---|---|---|---|---|
| ml_delay, tt, -40 C | `tran 5p 21n` | delay 0.75606 ns, recharge 0.40399 ns, 0 errors | 110.8 | 4,244 | 9,889 |
| | `tran 100p 21n 0 100p` | delay 0.75578 ns, recharge 0.40782 ns, 0 errors | 16.9 | 394 | 1,577 |
| ml_delay, tt, 105 C | old | delay 0.76633 ns, recharge 0.46117 ns | 107.7 | 4,244 | 9,845 |
| | new | delay 0.76791 ns, recharge 0.46367 ns | 20.6 | 386 | 1,530 |
| ml_delay, ss_cold, -40 C | old | delay 1.41815 ns, recharge 0.58619 ns | 139.4 | 4,244 | 10,200 |
| | new | delay 1.41456 ns, recharge 0.58659 ns | 17.6 | 375 | 1,580 |
| ml_delay, ss_cold, 105 C | old | delay 1.27708 ns, recharge 0.65771 ns | 108.9 | 4,244 | 10,243 |
| | new | delay 1.27976 ns, recharge 0.65083 ns | 31.3 | 363 | 1,503 |
| ml_hold, tt | `tran 5p 13n`, probe sweep of 1,001 points | margin 498.954 mV, trip 0.701473 V | about 75 | 2,626 | 5,796 |
| | `tran 100p 13n 0 100p`, own sweep of 10 mV then 0.5 mV steps | margin 499.028 mV, trip 0.701472 V | 13.9 | 227 | 820 |
| ml_hold, ss_cold | old | margin 491.151 mV, trip 0.589422 V | about 75 | 2,626 | 5,929 |
| | new | margin 491.139 mV, trip 0.589421 V | 14.7 | 217 | 812 |
| drivers, tt | `tran 2p 26n` | smallest gap 159.443 ps, SL 151.516 ps, write flip 105.738 ps | 142.1 | 13,050 | 28,979 |
| | `tran 20p 26n 0 50p` | smallest gap 159.723 ps, SL 151.515 ps, write flip 104.936 ps | 18.9 | 980 | 3,714 |
| drivers, ss_cold | old | smallest gap 194.750 ps, SL 230.185 ps, write flip 178.167 ps | 241.0 | 13,050 | 29,805 |
| | new | smallest gap 194.594 ps, SL 229.459 ps, write flip 179.439 ps | 19.1 | 952 | 3,743 |

Every printed figure stayed within 2 % or 3 ps and every error count stayed the same, except ML's residue at the end of evaluate (ml_low_v, a few millivolts next to 0 V) and MATCH samples at ground (microvolts).
column_write runs `tran 20p` with a 20 ps TMAX in 3 to 6 CPU seconds, and gave 145.41 ps at sf_cold against 147.0 ps with 2 ps steps.
slice_word runs `tran 20p 8n 0 20p` and gave 0.9634 ns at tt against 0.9656 ns at 2 ps steps.

ml_delay then went from two words to one, as the other short benches, with the drawn slice and stage extracted.
Its two transients each run a matching search and then the measured one, so that the measured search follows a search as in use (design notes).
A TMAX of 200 ps moved the delay by 8 ps and split the two polarities by 15 ps, so it keeps 100 ps.

| ml_delay, extracted | Two words, `tran 100p 21n 0 100p`: delay, recharge, CPU s, points, iterations | One word, two transients of `tran 100p 24n 0 100p`: the same, both transients together |
|---|---|---|
| tt, -40 C | 0.95063 ns, 0.44206 ns, 14.4, 394, 1,582 | 0.95045 ns, 0.44151 ns, 17.7, 921, 3,632 |
| tt, 105 C | 0.96592 ns, 0.49684 ns, 13.9, 388, 1,577 | 0.96737 ns, 0.49519 ns, 16.2, 915, 3,658 |
| ss_cold, -40 C | 1.77572 ns, 0.64826 ns, 14.0, 371, 1,593 | 1.77440 ns, 0.64992 ns, 16.0, 888, 3,744 |
| ss_cold, 105 C | 1.62836 ns, 0.71400 ns, 17.0, 362, 1,514 | 1.62754 ns, 0.71508 ns, 15.1, 856, 3,541 |

Both kept 0 match and stored-state errors; one word costs about what two did, because each transient has its own operating point and matching search.

The pattern benches were compared on the extracted core with the 400 ns idle.
The new setting is `tran 100p T 0 1n`, trapezoidal integration with the truncation-error tolerance trtol below through the operations, then gear with trtol 0.1 from the start of the idle (`stop`, `option`, `resume` in `benches/pattern_macro.spice`).
The old is `tran 50p T 0 50p` on gear throughout.

| Bench, corner | Setting | Energy pJ | Leakage nA a bit | EVAL to SL ps | LAT to PRE_B ps | CPU s | Points | Iterations |
|---|---|---|---|---|---|---|---|---|
| pattern, tt | old | 4.0937 | 0.2088 | 2131.4 | 351.30 | 2,585 | 20,450 | 58,493 |
| | trtol 14 | 4.1516 | 0.2093 | 2112.1 | 347.30 | 927 | 3,830 | 19,027 |
| | trtol 10, taken | 4.1336 | 0.2094 | 2121.1 | 347.28 | 787 | 4,210 | 20,969 |
| | trtol 7 | 4.1277 | 0.2093 | 2137.2 | 346.36 | 1,001 | 4,812 | 23,219 |
| pattern, ss_cold | old | 3.2143 | 0.06240 | 1984.5 | 442.59 | 2,561 | 19,905 | 58,339 |
| | trtol 14 | 3.2461 | 0.06226 | 1956.4 | 440.65 | 902 | 3,634 | 18,504 |
| | trtol 10, taken | 3.2232 | 0.06214 | 1962.2 | 440.65 | 762 | 3,983 | 20,019 |
| | trtol 7 | 3.2104 | 0.06232 | 1997.2 | 439.89 | 990 | 4,591 | 22,833 |
| pattern_fast, tt | old | 4.0704 | 0.2089 | 881.86 | 351.30 | 2,189 | 15,547 | 47,979 |
| | trtol 14 | 4.1247 | 0.2094 | 854.67 (-3.1 %) | 347.27 | 831 | 3,460 | 17,655 |
| | trtol 14, vntol 0.1 mV, abstol 0.1 nA | 4.1245 | 0.2094 | 862.36 (-2.2 %) | 347.20 | 794 | 3,461 | 17,036 |
| | trtol 10 | 4.1084 | 0.2095 | 871.36 | 347.30 | 855 | 3,837 | 18,898 |
| | trtol 7, taken | 4.1030 | 0.2094 | 887.38 | 346.36 | 949 | 4,427 | 21,880 |
| pattern_fast, ss_cold | old | 3.1883 | 0.06244 | 738.86 | 443.75 | 2,172 | 15,005 | 47,268 |
| | trtol 14 | 3.2213 | 0.06234 | 710.40 (-3.9 %) | 440.63 | 788 | 3,181 | 16,329 |
| | trtol 10 | 3.1975 | 0.06240 | 716.25 (-3.1 %) | 440.61 | 674 | 3,531 | 17,558 |
| | trtol 10, vntol 0.1 mV, abstol 0.1 nA | 3.1976 | 0.06240 | 716.25 (-3.1 %) | 436.82 | 630 | 3,531 | 17,026 |
| | trtol 7, taken | 3.1862 | 0.06235 | 751.49 | 439.88 | 793 | 4,157 | 20,860 |
| | trtol 7, vntol 0.1 mV, abstol 0.1 nA | 3.1862 | 0.06235 | 751.49 | 439.91 | 763 | 4,157 | 19,995 |

Every run kept 0 errors and 0 state errors.
pattern takes trtol 10 and pattern_fast trtol 7 (`ops_trtol` in each deck), the cheapest settings that kept every figure within 2 %; the figures in brackets are those that missed.
The two pattern benches cost about a third of their old settings.
The 400 ns idle exists because the leakage 20 ns into the idle was a settling tail that the step setting moved by 3.5 % (1.9708 against 1.9021 nA a bit at tt, 1.4665 against 1.4176 at ss_cold, old against trtol 14); from 100 ns into the idle on, the settings agree within 0.5 % (design notes).

With tcam_ctrl in co-simulation the pattern benches were measured again at tt and ss_cold, `tran 100p T 0 1n` as before, since that comparison was made without the controller.

| Bench, corner | Setting | Energy pJ | Leakage nA a bit | EVAL to SL ps | LAT to PRE_B ps | CPU s | Points | Iterations |
|---|---|---|---|---|---|---|---|---|
| pattern, tt | trtol 14 | 4.3437 | 0.25503 | 2066.6 | 347.31 | 927 | 5,212 | 24,636 |
| | trtol 10 | 4.3118 | 0.25502 | 2093.9 | 347.30 | 942 | 5,661 | 24,888 |
| | trtol 7, taken | 4.3125 | 0.25497 | 2119.1 | 335.88 | 1,123 | 6,248 | 28,115 |
| | trtol 10, reltol 2e-3 through the operations | time step collapsed at 67.0 ns | | | | | | |
| pattern, ss_cold | trtol 14 | time step collapsed at 57.3 ns | | | | | | |
| | trtol 10 | time step collapsed at 87.1 ns | | | | | | |
| | trtol 7, taken | 3.3607 | 0.06445 | 1952.8 | 433.27 | 1,197 | 6,061 | 29,002 |
| | trtol 10, reltol 2e-3 through the operations | time step collapsed at 17.2 ns | | | | | | |
| pattern_fast, tt | trtol 7, kept | 4.2859 | 0.2552 | 859.87 | 335.88 | 1,011 | 5,608 | |

Every run that finished kept 0 errors and 0 state errors.
At trtol 10 and 14 the run at ss_cold stopped with "Timestep too small" (a step of 1.25e-21 s) about 1 ns into a write, so the pattern bench takes trtol 7, the setting of pattern_fast, which ran at both corners.
ngspice lowers trtol to 1 for a circuit with XSPICE devices unless the control variable xtrtol is set; a 20-operation run at tt cost 21,671 iterations there against 12,312 at trtol 10, so the decks set xtrtol to their ops_trtol.
Co-simulation costs about 20 % more iterations than the PWL bench at the same trtol (24,888 against 20,969 at 10, 28,115 against 23,219 at 7, tt), because every clock edge is a breakpoint where ngspice restarts with small steps: in the operations of the tt run, each of the four clock edges of an operation took about ten time points in the 0.5 ns after it, the falling edge of the second half too, where only the clock and the requests move.
A clock made smooth by a tanh of a sine, with no breakpoints, cost more (20,060 iterations on the 20-operation run at trtol 1), because the truncation error then held the steps short through every edge.
The same encoder slip as the planted logic fault (highest matching word first), compiled into the co-simulated controller, gave errors = 17 in the pattern bench at tt, one for every search with several matches.

The model bench runs three transients, each compared at a finer setting, the one taken and a coarser one, every setting halving or doubling TSTEP and TMAX of all three (cml, sense and word) together.
The comparison ran `model/model_bench.py delay --steps CML,SENSE,WORD` (ps) in copies of the signoff run folders at tt and ss_cold.
A setting was taken where every figure stayed within 1 % of the finer one.

| Corner | cml, sense, word (ps) | C_ML fF | Start V | Turn-on ps | Sense ps | Word ns | Model k = 1 ns | Model k = 16 ns | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5, 2.5, 10 | 37.973 | 1.35050 | 66.63 | 246.94 | 0.96656 | 0.94940 | 0.15857 | 19.6 |
| | 7, 5, 20, taken | 37.968 | 1.35054 | 66.48 | 246.93 | 0.96480 | 0.94921 | 0.15832 | 13.9 |
| | 14, 10, 40 | 37.954 | 1.35062 | 64.64 (-3.0 %) | 246.90 | 0.95948 | 0.94717 | 0.15616 (-1.5 %) | 14.0 |
| ss_cold | 5, 2.5, 10 | 37.519 | 1.21728 | 103.77 | 503.76 | 1.77945 | 1.76674 | 0.24904 | 22.4 |
| | 7, 5, 20, taken | 37.514 | 1.21720 | 103.58 | 503.83 | 1.77809 | 1.76634 | 0.24881 | 14.4 |
| | 14, 10, 40 | 37.498 | 1.21665 | 102.48 (-1.2 %) | 504.07 | 1.77374 | 1.76410 | 0.24733 | 12.0 |

A run at 2.5, 1.25 and 5 ps at tt moved the word delay to 0.96694 ns and the model's to 0.94948 ns, so the finer setting had settled.
The C_ML ramps take 1 ns; 0.5 and 2 ns ramps gave 37.65 and 38.37 fF at tt (37.97 at 1 ns), and model delays of 0.939 and 0.955 ns.
The trip sweep of model_margin takes 2 mV steps; 0.5 mV steps gave the same mean (556.22 mV), spread (9.919 mV) and smallest margin in sample 1.

| Bench | Runs | ngspice CPU s a run |
|---|---|---|
| model | tt, ss_cold, ff_hot, sf_cold, fs_hot | 17.0, 19.4, 14.7, 14.5, 17.8 |
| model_margin | ff_hot, samples 1 to 3 | 10.4, 10.1, 13.2 |
| model under precharge_gate_on_so | tt | 18.3 |

These are the CPU times of the ngspice runs that the command started, from `getrusage`, printed as cpu_s; signoff's own share (extraction of the two blocks and the netlists) brought the five model corners to 88 CPU-seconds and the three samples to 53.
In the CI run below the model benches took 94 CPU-seconds (model), 40 (model_margin) and 163 (the precharge slip's five reruns), by their cpu_s.

### CI run

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit 1c77af6 took 26 minutes 21 seconds of wall time on an 8-core machine and 155 CPU-minutes (9,310 s of user time, from `/usr/bin/time -v bash .ci/run`), tools, netlisting, layout, DRC, LVS, the OpenROAD flow (131 CPU-seconds) and unit tests included.
Its simulations took 8,934 CPU-seconds (149 CPU-minutes) of ngspice analysis time, as the run logs give it, and so miss the project's budget of 100 CPU-minutes by half:

| Bench | Runs | CPU s in all | Slowest run, CPU s |
|---|---|---|---|
| pattern | 5 corners | 6,214 | 1,319 (sf_cold) |
| pattern_fast | 1 | 1,084 | 1,084 |
| ml_delay | 50 (10 corner and temperature runs, 40 samples) | 850 | 12.7 |
| ml_hold | 21 (1 run and 20 samples) | 256 | 12.9 |
| model under the planted precharge slip | 5 | 163 | 65.8 |
| ml_delay under the planted short keeper | 10 | 146 | 11.1 |
| model | 5 | 94 | 20.7 |
| drivers | 5 | 56 | 13.0 |
| model_margin | 3 samples | 40 | 14.5 |
| column_write | 20 samples | 31 | 1.8 |

The model benches' figures are their own sum of ngspice CPU time (cpu_s); slice_word and the controller bench print no analysis time.
The pattern benches grew from 4,620 to 7,298 CPU-seconds when tcam_ctrl took over in co-simulation: every clock edge is a breakpoint (about 20 % more iterations at the same trtol), and trtol had to go from 10 to 7 at 100 MHz to run through the writes at ss_cold (Simulation cost above).
Neither a larger trtol, a looser reltol nor a clock without breakpoints ran cheaper at every corner, and the rows fix the five pattern corners, the 40 delay samples and the 20 margin samples, so the budget stays missed.
A second clean-clone run, of commit 866a810 (documentation, the pending list and a test's variable name changed), took 21 minutes 48 seconds and 125 CPU-minutes of user time on a machine with nothing else running, ended SIGNOFF PASS on both configurations and gave the same spec/values.csv.
A third clean-clone run, of commit 1a94eed (the plot script reads waveforms through the pattern checker's reader, and its row picking has tests), took 25 minutes 10 seconds and 149 CPU-minutes of user time, with 8,599 CPU-seconds (143 CPU-minutes) of simulation, ended SIGNOFF PASS on both configurations and gave the same spec/values.csv.
A first run of the previous commit b5a773a gave the same spec/values.csv and failed only the faults check, because the model bench stopped at fs_hot under the precharge slip (design notes).
On a 2-core machine the 155 CPU-minutes take about 80 minutes plus the serial set-up, so CI still fits its 120 minutes there, with the five pattern corners and pattern_fast (about 20 CPU-minutes each) as the long pole.
The pattern benches have limits of 40 and 34 minutes (`minutes` in `signoff/tcam.toml`), about twice their slowest runs in the comparison.
Against the run budgets of the architecture, every pattern corner stays within 25 CPU-minutes (22 at most), but pattern_fast took 18.1 against its 18, and the whole run 155 against about 180 CPU-minutes.
The missed budget stands on `signoff/pending` as ci_cpu_budget.
