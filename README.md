# nascent-match

nascent-match is a 16-word by 16-bit ternary CAM hard macro on the IHP SG13G2 1.2 V MOS devices.
It is the address and frame-type filter in the receive path of a low-power radio, where wildcard rules let the baseband wake only for the frames it wants.
A search compares a 16-bit key with every stored word in one operation at 100 MHz and flags a one-bit mismatch within 3 ns at any corner.
It runs from 1.08 to 1.32 V and from -40 to 105 C, untrimmed.

```
 clk rst_n  req_search req_write  sleep  key din cin waddr      ready addr[3:0] hit valid
   |           |                    |       |                     ^
   v           v                    v       v                     |
 +----------------------------------+   +--------------------------------------------+
 | tcam_seq (VDD, always on):       |<->| tcam_core (VDDL): request and data          |
 | operation half, standby steps,   |   | registers, launch, word select, encoder     |
 | written flag, core reset,        |   +--------------------------------------------+
 | isolation of ready addr hit      |      | KEY DIN CIN SEL[15:0]       ^ MATCH[15:0] ^ VDDL
 | valid SEARCH WRITE               |      |                             |             |
 +----------------------------------+      |                             |   +----------------+
   | SEARCH WRITE  | STBY_P STBY_A | STBY_L -----------------------------|-->| logic_switch   |
   v               v               v       v                             |   | header, decap  |
 phase_driver   periph_switch x16, array_footer x16                      |   +----------------+
   |              | VDDP, clamps     | VSSA                              |
   v              v                  v                                   |
 sl_driver x16, write_driver x16, wl_driver x16                          |
   | SL SLB, BL BLB MBL MBLB, WL                                         |
   v                                                                     |
 +------------------------------------------------------------------------+
 | tcam_cell 16 x 16 on VSSA --ML[i]--> ml_precharge --> ml_sense ------> MATCH
 |                                      (PMOS, keeper)   (skewed inverter, latch)
 +------------------------------------------------------------------------+
```

tcam_ctrl is the controller's RTL top, which holds tcam_seq and tcam_core.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit c36b207 (`signoff run` on `signoff/tcam.toml`, `signoff/slice.toml`, the seven leaf blocks' configurations, `signoff/tcam_array.toml` and `signoff/logic.toml`, ngspice 45), unless its Run column names another run.
The Netlist column says what was simulated: "extracted" means every analog block from its Magic layout (slice, stage, drivers, footer and switch), with the array's wire loads taken from the drawn array's extraction in the pattern benches and estimated loads for the rows that a one-word bench leaves out, and "model" means the Python match-line model with its parameters from the extracted blocks, characterised at the supply that VDDP gives the stage and the phases in the drawn array during evaluate.
The pattern benches run the whole macro driven by tcam_ctrl in co-simulation, through a sleep of 6 us at 100 MHz with the controller core's buffers on its switched supply, and a wake.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Pattern test at typical (pattern_typical) | 0 errors | 0 errors, 0 state errors, including the four searches after the wake | extracted | pattern, tt |
| Pattern test at every corner (pattern_corners) | 0 errors | 0 errors and 0 state errors at tt, ss_cold, ff_hot, sf_cold and fs_hot | extracted | pattern, each corner |
| Single-bit-mismatch delay, EVAL to SO (mismatch_delay) | at most 3.0 ns | 2.11 ns at ss_cold and -40 C (worst), 1.20 ns at tt and 105 C, with the periphery switches in place | extracted | ml_delay, each corner at -40 C and 105 C |
| Matching word above the sense trip after 5 ns (match_margin) | at least 150 mV at ff_hot | 512 mV | extracted | ml_hold, ff_hot |
| Worst of 40 mismatch samples of that delay (mismatch_delay_mc) | at most 4.0 ns at ss_cold | 2.29 ns | extracted | ml_delay, ss_cold, 40 samples |
| Search energy (search_energy) | at most 7 pJ at tt | 4.38 pJ over 36 searches, the controller's output buffers and MATCH loads included | extracted | pattern, tt |
| Model delay against the extracted match line (model_agreement) | within 15 % | 7.01 % at ff_hot, the largest, 2.34 % at tt, against the drawn array's single-bit words | model against extracted array | model, each corner, CI run of d193cd3 |
| Controller bench (controller_bench) | 0 failures | 0 failures in 2,744 operations, with 109 sleeps, 99 losses of the core's supply and 91 clock stops among them | RTL | controller |
| Controller reset test (controller_reset) | 0 unknown outputs | 0 | RTL | controller |
| Controller flow violations (flow_violations) | 0 | 0 (routing DRC, antenna, setup and hold at both corners) | routed tcam_seq and tcam_core | flow |
| Worst slack at the slow corner (flow_slack_slow) | at least 0 | 0.091 ns (tcam_core hold), at 100 MHz operation with tcam_core's late derate of 1.45 | routed tcam_seq and tcam_core | flow |
| Worst slack at the fast corner (flow_slack_fast) | at least 0 | 0.023 ns (tcam_core hold) | routed tcam_seq and tcam_core | flow |
| Leakage per ternary bit (leakage, stretch) | at most 4 nA at ff_hot | 2.89 nA of the analog macro asleep, at the end of the 6 us sleep with VSSA settled | extracted | pattern, ff_hot |
| Pattern test at 200 MHz (pattern_200mhz, stretch) | 0 errors at tt | 0 errors | extracted | pattern_fast, tt |

The project adds rows of its own.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Stored states after every write (stored_states) | 0 words wrong | 0 at every corner | extracted | pattern, each corner |
| Stored words after the sleep and wake (standby_retention) | 0 words wrong | 0 at every corner | extracted | pattern, each corner |
| Awake idle leakage (awake_leakage) | at most 18 nA a bit at ff_hot | 17.1 nA, 200 ns into the idle | extracted | pattern, ff_hot |
| Wake-up, sleep seen low to the next request taken (wake_ops) | at most 3 operations | 3 in each of 85 full wakes | RTL | controller |
| Lowest VSSA of the sleeping array (array_vssa_floor) | at least 0.2 V at ff_hot and fs_hot | 0.305 V at ff_hot, 0.271 V at fs_hot | extracted | pattern, ff_hot and fs_hot |
| Supply across the array's sleeping cells (array_vssa_ceiling) | at least 0.6 V | 0.703 V at ss_cold, the smallest | extracted | pattern, each corner |
| VDDP's largest drop while awake in the pattern test (vddp_droop) | at most 10 % of VDD | missed: 14.4 % at ff_hot (190 mV), 12.5 % at sf_cold, the smallest, on `signoff/pending`; ml_delay's own drop is 79 to 127 mV | extracted | pattern, each corner |
| EVAL, LAT and word lines through the sleep and wake with the core switched off (sleep_glitch) | at most 100 mV | 16.8 mV at ff_hot, the largest | extracted | pattern, each corner |
| First SL edge after EVAL falls (key_after_eval) | at least 100 ps | 1942 ps at ss_cold, the smallest | extracted | pattern, each corner |
| Smallest phase gap (phase_gaps) | at least 100 ps | 169 ps at ff_hot | extracted | drivers, each corner |
| Column write of a cell stored opposite (column_write) | written | written at every corner | extracted | drivers, each corner |
| KEY to SL and SLB at the far row (key_to_far_row) | at most 1000 ps | 225 ps at ss_cold | extracted | drivers, each corner |
| Every search of ml_delay latches the right MATCH (mismatch_results) | 0 | 0 at every corner and temperature | extracted | ml_delay |
| Stored states through both transients of ml_delay (mismatch_stored_states) | 0 | 0 at every corner and temperature | extracted | ml_delay |
| Match margin, every one of 20 mismatch samples (match_margin_mc) | at least 150 mV at ff_hot | 493 mV, the smallest | extracted | ml_hold, ff_hot, 20 samples |
| Mean match margin (match_margin_mean) | at least 300 mV at ff_hot | 510 mV | extracted | ml_hold, ff_hot, 20 samples |
| Spread of the match margin (match_margin_sigma) | at most 50 mV at ff_hot | 10.1 mV | extracted | ml_hold, ff_hot, 20 samples |
| Column write under mismatch (column_write_mc) | written in every sample | written in all 20 | extracted | column_write, sf_cold, 20 samples |
| Word of four drawn slices on the drawn stage, bit 15 mismatching (word_delay, `signoff/slice.toml`) | at most 3.0 ns | 1.89 ns at ss_cold, 1.03 ns at tt | extracted | slice_word, each corner |
| Word 15 of the drawn array, bit 15 mismatching, every word discharging (array_delay, `signoff/tcam_array.toml`) | at most 3.0 ns | 2.23 ns at ss_cold, 1.76 ns at sf_cold, 1.22 ns at tt | extracted array | array_search, each corner, CI run of 6e6c40f |
| Single-bit-mismatch delay of the model (model_delay_k1) | at most 3.0 ns | 2.19 ns at ss_cold, 1.20 ns at tt | model | model, each corner, CI run of d193cd3 |
| Model delay with 2, 4, 8 and 16 mismatching bits (model_delay_k2 to model_delay_k16) | at most 3.0 ns | 1.20, 0.70, 0.44 and 0.30 ns at ss_cold, the slowest | model | model, each corner, CI run of d193cd3 |
| Model against the drawn array's words with 1, 2, 4, 8 and 16 mismatching bits (model_agreement_k1 to _k16) | within 15 % | 7.01 %, 4.03 %, 8.51 %, 12.3 % and 10.7 %, the largest (ff_hot, sf_cold, ss_cold, ss_cold, ss_cold) | model against extracted array | model, each corner, CI run of d193cd3 |
| The drawn array's words of the model bench with 1, 2, 4, 8 and 16 mismatching bits (extracted_delay_k1 to _k16) | at most 3.0 ns | 2.23, 1.25, 0.77, 0.50 and 0.34 ns at ss_cold, the slowest | extracted array | model, each corner, CI run of d193cd3 |
| Sleeping word's VSSA at the hot corners (vssa_floor) | at least 0.2 V at ff_hot and fs_hot | 0.302 V at ff_hot, 0.238 V at fs_hot | extracted | standby, ff_hot and fs_hot |
| Supply across the sleeping cells (vssa_ceiling, vssa_ceiling_low_supply) | at least 0.6 V | 0.834 V at ss_cold, the smallest at nominal supply; 0.788 V at ff, 1.08 V, 105 C | extracted | standby, each corner |
| Excursion of WL, WLEN, WE and EVAL through entry and exit (standby_glitch) | at most 100 mV | 8.7 mV at ff_hot, the largest | extracted | standby, each corner |
| Stored states through standby (standby_states, retention_mc) | 0 cells lost | 0 at every corner and in every one of 20 samples at ss_cold and at fs_hot | extracted | standby |
| False-miss probability of a matching word after 5 ns (false_miss) | at most 1e-9 a search at ff_hot | below 1e-300 in every sample | model | model_margin, ff_hot, 3 samples |

Each drawn leaf block has one row of its own, judged on its extracted netlist alone at the five corners.

| Row (configuration) | Limit | Result |
|---|---|---|
| KEY to SL and SLB at the far end of a column (key_to_far_row, `signoff/sl_driver.toml`) | at most 1000 ps | 229 ps at ss_cold |
| A cell stored opposite at the far end of a column written (column_write, `signoff/write_driver.toml`) | written | written at every corner |
| WLEN to WL at the far end of a 140 um row (wl_delay, `signoff/wl_driver.toml`) | at most 400 ps | 325 ps at ss_cold |
| Smallest phase gap at the far ends (phase_gaps, `signoff/phase_driver.toml`) | at least 100 ps | 169 ps at ff_hot |
| Supply across a sleeping word's cells (standby_cell_supply, `signoff/array_footer.toml`) | at least 0.6 V | 0.628 V at ss_cold |
| VDDP's drop at a sixteenth of the drivers' peak current (vddp_droop, `signoff/periph_switch.toml`) | at most 10 % of VDD | missed: 13.4 % at ff_hot, 10.35 % at ss_cold, on `signoff/pending` |
| VDDL's drop under the core's current bursts (vddl_drop, `signoff/logic_switch.toml`) | at most 160 mV, the drop the core's derate is taken at | 146.8 mV at ss_cold |
| Header off, current from VDD at ff_hot (header_off_leakage, `signoff/logic_switch.toml`) | at most 100 nA | 73.5 nA |

The mean and sigma rows hold the margin at 6 sigma or more, which a false-miss probability of 1e-9 a search needs.
The model bench searches the drawn array as the macro runs it, each measured search after a search with another key, from VDDP and every match line settled, and its words take the bits farthest from the sense stage (15, 14 and 15, 12 to 15, 8 to 15, all 16) on each compare path; a row takes the larger error or the slower word of the two paths.
The crossings of supply and temperature at every outer corner are in `doc/crossings.md`, where every row is met.
The two shuffled patterns, each with two sleeps, ran at ss_cold and ff_hot with 0 errors, 0 state errors and 0 retention errors (`make shuffled` on commit 18e11b5, `doc/pattern_runs.md`), before the drivers, footers and switches were drawn; they have not been run on the drawn blocks.

| Drawn block | Area (signoff's area_um2) | Wiring capacitance |
|---|---|---|
| tcam_slice4 (four ternary cells) | 175.15 um2, 43.8 um2 a cell against the 25 um2 budget | 64.6 fF |
| ml_stage | 88.80 um2 | 15.1 fF |
| sl_driver | 49.25 um2 | 8.8 fF |
| write_driver | 48.87 um2 | 16.3 fF |
| wl_driver | 32.20 um2 | 5.6 fF |
| phase_driver | 1,231.2 um2 | 113.5 fF |
| array_footer | 96.20 um2 | 16.1 fF |
| periph_switch | 317.57 um2 | 28.5 fF |
| tcam_array, everything but tcam_ctrl | 30,047 um2 (16 words of 785.5 um2 at their pitch) | 5,834 fF over every net |

The leakage rows count the analog macro alone, and the controller's routed cells are simulated apart behind the drawn header (`signoff/logic.toml`):

| Row (`signoff/logic.toml`) | Limit | Result |
|---|---|---|
| The controller's standby current, tcam_seq with its isolation and STBY_L driver plus logic_switch off (logic_standby) | at most 0.85 uA at ff_hot | missed: 0.884 uA (0.810 and 0.074 uA), on `signoff/pending`; 0.012 uA at tt |
| VDDL within 5 % of VDD after STBY_L falls, from an empty VDDL (vddl_ramp) | at most 10 ns | missed at ss_cold: 11.40 ns, on `signoff/pending`; 5.83 ns at sf_cold, 4.25 ns at tt, 3.92 ns at fs_hot, 3.28 ns at ff_hot |
| The controller awake and idle with the clock stopped (logic_awake_leakage, printed) | | 19.2 uA at ff_hot, 0.37 uA at tt |

The whole macro asleep at ff_hot with the clock stopped draws 0.740 uA in the analog macro (2.89 nA a bit, pattern, ff_hot) and 0.884 uA in the controller (logic_leakage, ff_hot), 1.62 uA in all against the plan's budget of 1.6 uA.
The wake takes three operations, 30 ns at 100 MHz operation; the controller's core is timed at 100 MHz only, so a macro run faster must be clocked at 100 MHz operation from the fall of sleep until ready returns.
The standby VSSA of the array (pattern bench) sits higher than that of the standby bench at the cold corners (0.32 against 0.18 V at ss_cold), because the standby bench loads VSSA with 100 fF that the array does not have (doc/design_notes.md).
In that run `signoff/tcam.toml` meets 48 of the 49 items of its rows, missing only vddp_droop, which stands on `signoff/pending`, so it ends SIGNOFF OPEN, and it catches its six planted faults (the short keeper on mismatch_delay, the precharge gate on SO on model_delay_k1, the word-line clamp on VDDP on standby_glitch, and the highest-index-first encoder, STBY_P released with STBY_A, and the SEARCH gate closed on STBY_A on controller_bench).
In the CI run of d193cd3, whose model bench searches the drawn array, `signoff/tcam.toml` meets 51 of the 52 items of its rows, again missing only vddp_droop, and catches the same six faults, and every other configuration ends as below.
`signoff/slice.toml`, the configurations of sl_driver, write_driver, wl_driver, phase_driver, array_footer and logic_switch, and `signoff/tcam_array.toml` end SIGNOFF PASS with zero DRC errors, an LVS match and their rows met, and sl_driver's planted layout fault is caught by LVS.
`signoff/periph_switch.toml` ends SIGNOFF OPEN, because its vddp_droop row is missed and stands on `signoff/pending`, and `signoff/logic.toml` ends SIGNOFF OPEN on its two rows, which stand there too.
The figures missed are the two VDDP droop rows, the controller's standby current and VDDL's ramp at the cold corners, and the plan's budgets for the cell area, the delay with the switches in place, the standby and awake leakage and CI's 60-minute limit and 30-minute aim, all on `signoff/pending`, with the standby bench's failure on the array's own VSSA load.
The datasheet for an integrator is `doc/datasheet.md`.

## Setting up and running

You need the tools of a `chip` machine (ngspice 45 with its Icarus shim `ivlng`, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`) and the project's sign-off command `signoff`.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

Run the pattern test at typical (the main job):

```
python3 -m pip install -r requirements.txt && make pattern
```

Run every test and the whole sign-off, as CI does:

```
python3 -m pip install -r requirements.txt && make test
```

`make test` netlists the xschem cells, runs the unit tests, prints `signoff/pending`, draws the layouts and the array, takes tcam_seq and tcam_core through the flow, runs `signoff run signoff/tcam.toml`, and then runs the configurations of the slice, of every drawn leaf block, of the drawn array and of the controller's standby current.
It takes about 80 minutes on 8 cores (`doc/simulation_cost.md`).

| Target | What it does |
|---|---|
| `make pattern`, `make pattern_fast` | the pattern test at tt, at 100 and 200 MHz |
| `make pattern_file RULES=my_rules.txt CORNERS=tt,ss_cold` | your own pattern file through the pattern bench |
| `make shuffled` | the two shuffled patterns at ss_cold and ff_hot, recorded in `doc/pattern_runs.md` (outside CI) |
| `make model`, `make controller`, `make logic` | the match-line model bench at tt, the controller testbench, tcam_seq and tcam_core through OpenROAD into `build/flow/` with their netlists for the leakage bench in `build/logic/` |
| `make layout`, `make array` | the Magic layouts of the leaf blocks into `build/layout/`, and the drawn array with the wire loads of the benches' array into `build/array/` |
| `make slice`, `make blocks`, `make array_signoff`, `make logic_signoff` | the sign-off of the slice and stage, of every drawn leaf block, of the drawn array, and of the controller's standby current |
| `make pictures` | the layout pictures in `doc/` |
| `make crossings` | the short benches at the crossings of supply and temperature, into `doc/crossings.md` (outside CI) |
| `make curves` | the datasheet's curves from a finished `signoff run signoff/tcam.toml` |
| `make stimulus` | the committed stimuli and shuffled patterns again from their generators |

### Running your own pattern

A pattern file holds `write W BITS`, `search KEY`, `idle [N]` and `sleep N` lines in any order, with bits MSB first and `x` a wildcard in a write.
`sleep N` holds sleep high for N operations (at least 3, a full entry), after which the bench spends the three operations of the wake before the next line.
Comments start with `#`.

```
write 3 1010xxxx00001111
search 1010110000001111
idle 2
sleep 10
search 1010110000001111
```

`make pattern_file RULES=my_rules.txt CORNERS=tt` writes the file's stimulus into `build/patterns/`, runs the pattern bench on it through `signoff sim` at each corner and prints a table of the figures with the first failure message of any run that stopped.
The expected results come from the ternary rule applied to your file, so no expectation is written by hand.
A word that has not been written since reset is not predicted, and `valid` must stay low until all 16 words have been written.
Every data and mask cell starts at the complement of the first value written to it, so every first write flips its cells.
The bench clock stops in an idle of 8 operations or more and in a sleep of 6 or more, two operations after the idle starts or once STBY_A has been high for an operation, and runs again two operations before the idle or sleep ends.
The standby figures come from the longest sleep that stops the clock for at least 2 us.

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
| tcam_cell | xschem, drawn in tcam_slice4 | BL BLB MBL MBLB SL SLB WL ML EVAL VDD VSSA VSS | data and mask 6T cells on the raised source VSSA, with the compare stack on VSS |
| ml_precharge | xschem, drawn in ml_stage | ML PRE_B SO VDDP VDD VSS | precharge PMOS (1 um) and a 2 um long keeper PMOS gated by SO, both on VDDP |
| ml_sense | xschem, drawn in ml_stage | ML LAT SO MATCH VDDP VDD VSS | high-skewed inverter on VDDP into a latch on VDD that is transparent while LAT is high |
| sl_driver | xschem and Magic layout | KEY SL SLB VDD VSS | static buffers, SL = KEY and SLB = not KEY |
| write_driver | xschem and Magic layout | DIN CIN WE BLPRE_B BL BLB MBL MBLB VDD VSS | bit-line precharge and equaliser, and pull-downs that write D = DIN and C = CIN |
| wl_driver | xschem and Magic layout | SEL WLEN WL VDD VSS | WL = SEL and WLEN for the 64 access gates of a row |
| phase_driver | xschem and Magic layout | SEARCH WRITE PRE_B EVAL LAT BLPRE_B WE WLEN VDD VSS | delay chains and gates that order the phases, with their buffers |
| array_footer | xschem and Magic layout | VSSA STBY_A VDD VSS | one word's footer, the clamp that holds its VSSA while asleep and the pulse that lifts it at entry |
| periph_switch | xschem and Magic layout | VDDP STBY_P WL WLEN WE EVAL LAT VDD VSS | one word's share of the VDDP header and its MIM decoupling, and the clamps that hold WL, WLEN, WE, EVAL and LAT low |
| tcam_slice4 | SPICE and Magic layout | 4 x (BL BLB MBL MBLB SL SLB), WL ML EVAL VDD VSSA VSS | four cells on one match line |
| ml_stage | SPICE and Magic layout | ML PRE_B LAT SO MATCH VDDP VDD VSS | precharge, keeper and sense of one match line |
| tcam_word | SPICE and Magic layout | WL EVAL PRE_B LAT ML SO MATCH VDD VDDP VSSA VSS, 16 x (BL BLB MBL MBLB SL SLB) | four slices on one stage, the sense stage at the bit 0 end |
| tcam_array | SPICE and Magic layout | KEY, DIN, CIN, SEL (16 each), SEARCH WRITE STBY_P STBY_A, MATCH (16), VDD VSS | 16 words with 16 search-line drivers, 16 write drivers, 16 word-line drivers, the phase driver, and a footer and a periphery switch for each word |
| logic_switch | xschem and Magic layout | VDDL STBY_L VDD VSS | the controller core's header, a 630/0.4 um thick-oxide PMOS that STBY_L turns off, with MOS and MIM decoupling on VDDL |
| tcam_seq | SystemVerilog, routed by OpenROAD | clk rst_n sleep, the user outputs, SEARCH WRITE STBY_P STBY_A STBY_L, and the core's ports | the always-on part of the controller, seven flip-flops |
| tcam_core | SystemVerilog, routed by OpenROAD | clk, the core's reset, the user requests and data, KEY DIN CIN SEL MATCH, and tcam_seq's ports | request, data and launch registers, word select, written flags and the priority encoder, on VDDL |

The leaf cells are in `cells/` and are netlisted by `make cells`.
tcam_word and tcam_array are hand-written SPICE levels above the drawn blocks, and every bench simulates them with each block's extracted netlist.
The wire loads of tcam_array come from the drawn array: `make array` extracts it and gives each of its nets a capacitor to VSS of the net's extracted capacitance less what the drawn blocks already hold on their ports (`layout/array_wires.py`, into `build/array/tcam_array.spice`).
The extraction is capacitance only, so the straps add no resistance, and the far end of a phase net is the net itself.

### Standby with retention

A frame filter is idle for most of its life, so the macro has a standby mode in which the drivers lose their supply and the cells keep their data on a raised source.
You ask for it with the `sleep` pin of tcam_ctrl, which drives the array's STBY_P and STBY_A in order.
The sources of both 6T cells of every bit sit on VSSA, a Metal3 rail of each word with no substrate tap, while the NMOS bodies, every tap and the compare stack stay on VSS.
The drivers (search-line, write, word-line and phase) and the sense inverter, precharge device and keeper of every stage run from VDDP, which a PMOS header cuts while STBY_P is high.
The latch and MATCH driver of each stage stay on VDD, so MATCH keeps its last value and no controller input floats.

| Signal | Direction | Meaning |
|---|---|---|
| sleep | in, tcam_ctrl | Level. Sampled at the closing edge of every second half, whether ready is high or not. |
| STBY_L | tcam_seq to logic_switch | High while the controller's core is off: the header opens, and VDDL falls. It is the STBY_A flip-flop itself. |
| STBY_P | tcam_ctrl to array | High while the periphery is off: the header is open, VDDP falls, and the clamps hold WL, WLEN, WE, EVAL and LAT at VSS. |
| STBY_A | tcam_ctrl to array | High while the array sits on its raised source: each word's footer is off, a pulse of about 2 ns lifts its VSSA, and two diode-connected NMOS in series hold it about 0.2 to 0.35 V above VSS. |

tcam_seq takes one step at each closing edge of a second half (a sampling edge), deeper while it samples sleep high and back while it samples sleep low.
Its steps are a thermometer code of three flip-flops, the awake hold, STBY_P and STBY_A, and STBY_L is STBY_A.

| Sampling edge | Entry, sleep high | Exit, sleep low |
|---|---|---|
| First | A request present is taken as usual and completes. ready stays low from here on. | STBY_A and STBY_L fall. VSSA returns to VSS through the footers, and VDDL ramps with the core held in reset. |
| Second | STBY_P rises, as the last operation's phases fall. SEARCH and WRITE are gated low from the next half on. | STBY_P falls, and the core's reset is released. VDDP returns, and the clamps release once it is up. |
| Third | STBY_A and STBY_L rise. The footers lift VSSA, and the core loses its supply. | The macro is awake. SEARCH and WRITE are let through again, and ready rises in this operation's second half. |

tcam_core holds the request and data registers, the launch registers, the word select, the encoder and the result registers, and sits on VDDL.
tcam_seq holds the operation half, the standby steps, a flag that all 16 words have been written, the core's reset and the isolation gates, and stays on VDD.
ready, addr, hit and valid leave through tcam_seq and read low while the core is off, and SEARCH and WRITE reach the phase driver through its gates.
Each of these gates is a kit AND (a NAND and an inverter) with the core's output on one input, so that a floating input finds no path from VDD to VSS, and the flow keeps every other cell off those nets.
The core's reset sets SEARCH, so that the latches are transparent at power-up, and the gates open only half an operation after the wake's third edge, once the core has cleared it.
KEY, DIN, CIN and SEL float while VDDL is off, which is harmless because VDDP is off too and returns only one operation after VDDL.
The stored words survive the sleep, and so does the written flag, so valid returns after the wake if all 16 words were written before it; otherwise valid stays low until all 16 have been written again.

The wake-up time is three operations, from the sampling edge that sees sleep low to the one that takes your next request, and the first search after waking starts with a match-line precharge as usual.
A request raised while the macro sleeps or wakes is not taken and must stay requested, and the controller takes it at the first ready edge after the wake.
If sleep falls before the entry has finished, the controller turns back from the step it has reached, so a wake never takes more than three operations.
You may stop the clock once STBY_A is high (one operation after the third entry edge), and you must run it again for at least one operation before sleep falls.
A reset drops STBY_P, STBY_A and STBY_L together and, as after any reset, valid stays low until all 16 words have been written again.
The clamps release only once VDDP has come back, because their enable is the NAND of the awake level and VDDP itself.

### Layout

Every analog block is drawn by a short Magic script in `layout/`, which places the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generator cells and draws the wires with the helpers of `layout/draw.tcl`.
`make layout` writes the .mag and GDS files and the LVS schematics of the leaf blocks into `build/layout/`, and `make array` draws the array and its wire loads.

![tcam_array](doc/tcam_array.png)

`layout/tcam_array.tcl` places the blocks by abutment and draws straight straps on the metals the slice leaves free.

| Region | Contents |
|---|---|
| Core, 136.6 x 92 um | 16 words, each a stage and four slices, odd words mirrored so that wells and ground taps of neighbouring words meet |
| Below the core | a write_driver and, under it, an sl_driver for every bit, 7.6 um wide like the slice's bit, so that BL, BLB, MBL, MBLB, SL and SLB run straight up on Metal4 |
| Left of the core | for every word a periph_switch, a wl_driver and an array_footer, 5.75 um high like the row; the word line and VSSA cross the footer and the stage on Metal5 into the first slice |
| Lower-left corner | the phase driver, whose outputs rise on Metal4 into spines over the stage column (PRE_B, LAT, EVAL) and the row-end columns (WLEN, WE, EVAL, LAT), and along the column drivers' Metal3 tracks (WE, BLPRE_B) |
| Above and below | Metal5 supply bands for VDD, VDDP and VSS, fed by the tiles' full-height Metal4 strips and the stage column's straps |

![tcam_slice4](doc/tcam_slice4.png)

The slice is four copies of one ternary cell in one orientation, each 7.6 um wide and 5.75 um high, so every compare stack sees the match line alike.
The data and mask 6T cells sit side by side with the compare stack below them.
Rails and row wires (EVAL, ML and WL on Metal3) run from edge to edge at the same heights in every cell, and the column wires (BL, BLB, MBL, MBLB, SL and SLB) run on Metal4.
The stored nodes of every cell are labelled in the slice's top cell (xc0_d, xc0_db, xc0_c, xc0_cb and so on), so `.ic` lines and probes reach them in the extracted netlist, and in the flat extraction of the array as xw15_xs3_xc3_d and so on.

![ml_stage](doc/ml_stage.png)

Each drawn block has its own configuration of kind analog with zero DRC errors, an LVS match and one row on that block alone at every corner, and the array has one of its own.

| Configuration | Block | Row |
|---|---|---|
| `signoff/slice.toml` | tcam_slice4, ml_stage | word_delay, a word of four extracted slices on the extracted stage |
| `signoff/sl_driver.toml` | sl_driver | key_to_far_row, KEY to SL and SLB at the far end of a column |
| `signoff/write_driver.toml` | write_driver | column_write, a cell stored opposite at the far end of the column written |
| `signoff/wl_driver.toml` | wl_driver | wl_delay, WLEN to WL at the far end of a row |
| `signoff/phase_driver.toml` | phase_driver | phase_gaps, the smallest gap between ordered phases at the far ends |
| `signoff/array_footer.toml` | array_footer | standby_cell_supply, VDD less VSSA of a sleeping word |
| `signoff/periph_switch.toml` | periph_switch | vddp_droop, VDDP's drop at a sixteenth of the drivers' peak current |
| `signoff/tcam_array.toml` | tcam_array | array_delay, the single-bit mismatch of word 15 with every word discharging |
| `signoff/logic_switch.toml` | logic_switch | vddl_drop, VDDL's drop under the core's current bursts, and header_off_leakage at ff_hot |
| `signoff/logic.toml` | logic_switch, with the routed tcam_seq and tcam_core | logic_standby, the controller's standby current at ff_hot, and vddl_ramp, VDDL's ramp at the wake |

`signoff/tcam.toml` lists the leaf blocks only, each with its layout, because a listed parent would hide its children's layouts.
Faults are planted in the layout scripts, one in the switch's schematic and layout together and three in the controller for signoff's fault check: crossed compare gates and crossed SL and SLB at the search-line driver (caught by LVS), a keeper drawn at minimum length (caught by mismatch_delay), the precharge gate landed on SO (caught by model_delay_k1), the word-line clamp's source on VDDP (caught by standby_glitch), a highest-index-first encoder in tcam_core, STBY_P released with STBY_A and STBY_L in tcam_seq, and tcam_seq's SEARCH and WRITE gate closed on STBY_A instead of STBY_P, half an operation after the core loses its supply (all three caught by the controller bench).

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
Every analog block is simulated from its extracted layout (Magic, capacitance only) in every bench, and the array's wiring from the drawn array's extraction.
The benches of a single word load it with the other 15 rows as gate loads and estimated wire capacitance, because those rows are not in the bench.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 27 C |
| ss_cold | ss, resistors, capacitors and HBTs wcs | 1.08 V | -40 C |
| ff_hot | ff, resistors, capacitors and HBTs bcs | 1.32 V | 105 C |
| sf_cold | sf | 1.08 V | -40 C |
| fs_hot | fs | 1.32 V | 105 C |

| Bench | Circuit | Prints |
|---|---|---|
| pattern | The whole macro (about 5,900 transistors) driven by tcam_ctrl in co-simulation, through `tests/cases/pattern.txt` at 100 MHz: writes and searches, a 200 ns idle awake, 6 us asleep with the core's supply switched off, and searches after the wake | errors, state_errors, retention_errors, energy_pj, awake_leakage_na_per_bit, leakage_na_per_bit, vssa_cdvdt_na, vssa_low_v, vssa_headroom_v, logic_leakage_na, vddl_asleep_v, vddp_droop_mv, vddp_droop_pct, sleep_glitch_mv, eval_sl_gap_ps, lat_pre_gap_ps |
| pattern_fast | The same at 200 MHz, so 100 ns awake and 3 us asleep | the same |
| ml_delay | One word with its real search-line and phase drivers fed through the sixteen periphery switches, its footer, and the other 15 rows as gate loads, bit 15 (the farthest) mismatching, both polarities of the stored bit | delay_ns, match_errors, stored_errors, vddp_low_v, vddp_droop_mv |
| standby | One word on its footer with the array's periphery (phase driver, 16 column drivers, 16 word-line drivers, 15 other stages) behind the sixteen periphery switches, through entry, 6 us asleep and exit, for a stored pattern and its complement | vssa_low_v, vssa_headroom_v, vssa_cdvdt_na, standby_na_per_bit with its vdd, vddp and vssa shares, glitch_mv, state_errors |
| ml_hold | One word, all 16 bits compared and matching, 5 ns evaluate, then a DC sweep of the word's own sense inverter | margin_mv |
| drivers | The phase driver on its array loads, one column of the write path and one search-line driver | min_gap_ps, write_ok, sl_delay_ps |
| column_write | One column of the write path with the other 15 rows' loads and one cell stored opposite | write_ok, write_ps |
| slice_word (`signoff/slice.toml`) | Four extracted slices on the extracted stage, bit 15 mismatching | delay_ns |
| array_search (`signoff/tcam_array.toml`) | The flat extraction of the whole drawn array through its own drivers, every word storing even bits 0 and odd bits 1 and searched with bit 15 flipped once VDDP and every match line are within 1 % of VDD (10 ns after its start from initial conditions, else no figure), word 15 measured | delay_ns, vddp_low_v |
| sl_driver, write_driver, wl_driver, phase_driver, array_footer, periph_switch (their own configurations) | Each drawn block alone on its loads | the row of its configuration |
| controller | tcam_ctrl (tcam_seq, tcam_core and the kit's AND model) on a behavioural array model in Icarus Verilog, with sleeps, clock stops and the core's registers unknown while STBY_L is high | failures, operations, unknown_outputs, wake_ops |
| flow | tcam_seq and tcam_core through the kit's OpenROAD flow (`make logic`), tcam_core derated by the droop chain | violations, slack at the slow and fast corners of each block and of both, cell area, cell and flip-flop counts, the core's slack at 200 MHz, the core's derate |
| droop_chain (run by `make logic`) | Eight kit cells on VDDL behind the extracted logic_switch under the core's current bursts, against the same chain on VDD, at ss, -40 and 125 C | slowdown, droop_v |
| logic_switch (`signoff/logic_switch.toml`) | The extracted switch with 3 pF and a 300 ps burst of 4.5 pC at every edge of a 200 MHz clock on VDDL | vddl_drop_mv, header_off_leakage_na, ramp_ns |
| logic_leakage (`signoff/logic.toml`) | The routed tcam_seq on VDD and tcam_core on VDDL behind the extracted logic_switch, every kit cell extracted: reset, a write and a search, the clock stopped awake, a full entry, the clock stopped asleep, the wake and a search | logic_standby_ua, seq_standby_ua, switch_off_ua, logic_awake_leakage_ua, vddl_ramp_ns, sequence and isolation checks |
| model | The drawn array (the hand-written array with the drawn wire loads on every extracted block) searched three times at 100 MHz, every input through a kit buffer, with ten measured words of 1 to 16 mismatching bits on both compare paths, and the match-line model from the extracted slice and stage characterised at the corner on VDDP's mean over that search's single-bit evaluate | error_pct, error_k1_pct to error_k16_pct, delay_k1_ns to delay_k16_ns, sim_delay_k1_ns to sim_delay_k16_ns, vddp_evaluate_v |
| model_margin | 40 extracted stages and 40 stacks in each mismatch sample | false_miss_prob, margin_mean_mv, margin_sigma_mv |

The short benches drivers and column_write feed the drivers' VDDP from VDD and tie the cells' VSSA to VSS directly, without the switch or the footer; ml_delay, ml_hold, standby, the model bench's array search and the pattern benches carry both.
The standby bench takes its figures over the last 50 ns of standby and quits when a transient stops early or when VSSA still moves by more than 0.1 nA a bit (C dV/dt with 250 fF a word, twice the planned share of an estimated 2 pF, which is more than the extracted rail of about 60 fF a word).
Its standby current a ternary bit is the word's own cell, stage and footer currents over 16 bits plus the sixteen switches' current over 256 bits.

A line whose SO never rises within the evaluate window reports the window as its delay and counts as a wrong search, so it fails its row instead of voiding the run.
ml_hold takes the trip from the very sense inverter (and mismatch sample) that sensed the line.

### The pattern bench

The controller runs in Icarus Verilog inside ngspice's d_cosim (simulation `ivlng`, compiled by `make rtl`).
The bench clock, reset, requests and user data come from PWL sources through 500 ohm with 100 ps edges and enter the controller through threshold bridges at half the corner's supply.
Every controller output leaves through a bridge 150 ps after its clock edge with 100 ps ramps and a kit sg13g2_buf_2 at transistor level, and each MATCH output is loaded with one kit inverter and read back by the controller.
These buffers and inverters are logic, so they sit apart from the analog macro's supply: the buffers of tcam_core's outputs (KEY, DIN, CIN, SEL) and the MATCH loads on VDDL behind the extracted logic_switch, and those of tcam_seq's outputs on a supply of their own (`vddc`), which also feeds the switch.
The leakage figures count the analog macro alone, the current of `vddc` is printed beside them as logic_leakage_na, and the search energy counts both supplies.
STBY_P, STBY_A and STBY_L leave the controller through the same buffers, so the array sleeps and wakes and the core's buffers lose their supply exactly as tcam_seq sequences it, and the co-simulated core's registers are unknown while STBY_L is high.
The controller's own cells are not in this bench; the leakage bench of `signoff/logic.toml` simulates them.
The bench clock stops two operations into a long idle and once STBY_A has been high for an operation, so that the current there is leakage.

`benches/pattern_check.py` applies the ternary rule over the pattern file and judges the waveforms.
errors counts every operation whose result from the controller is wrong (addr, hit and valid one operation later), and every search with a MATCH bit that differs from the rule or sits between 20 % and 80 % of the supply, for the words already written.
state_errors counts the words whose stored data or mask differ from the writes so far, after every write, and retention_errors the same at the start of the first operation after each wake.
The checker also reports the search energy and the smallest EVAL-to-SL and LAT-to-PRE_B gaps at the far word.
vddp_droop_pct is the largest drop of VDDP below VDD in the operations taken awake (writes, searches and idles, not the sleep and its wake), and sleep_glitch_mv the highest EVAL, LAT or word line from the middle of the first operation of each sleep to the first operation after its wake.
awake_leakage_na_per_bit is the macro's supply current over the last 5 ns of the idle before the first sleep, where that idle lasts at least 100 ns, over 256 bits.
leakage_na_per_bit is the same over the last 5 ns before the clock runs again in the longest sleep that stops it for at least 2 us.
It is read only once every word's VSSA takes less than 0.1 nA a bit (C dV/dt with 250 fF, over the 100 ns before the last 50 ns), and the checker fails otherwise; vssa_cdvdt_na, vssa_low_v and vssa_headroom_v (VDD less the highest VSSA) are printed beside it.
A run that stops early fails: the deck quits with an error at the first failed analysis instead of resuming, and the checker refuses data that end before the stop time.

The project's pattern writes all 16 words, runs 16 searches with word 15 holding all wildcards, rewrites word 15 and runs 16 more, so it holds multiple matches, a catch-all hit, searches that match nothing, single-bit mismatches and a full match followed by the all-bits-inverted key.
It then idles awake for 20 operations, sleeps for 600 and, from the first operation after the wake, runs three searches (a multiple match, a single-bit miss and a full match), restores the catch-all and finds it.
Two shuffled patterns from `benches/random_pattern.py` (seeds 1 and 2, in `tests/cases/`) write every word in a shuffled order, search before the last write, idle, sleep twice (once with the clock stopped), rewrite words between idles and hold multiple matches and keys that match nothing.
`make shuffled` runs them at ss_cold and ff_hot, and `doc/pattern_runs.md` records the results.

The controller bench, the flow and the match-line model are described in `doc/verification.md`.
The choice of every bench's step settings and the CPU time of the CI runs are in `doc/simulation_cost.md`.
The crossings of supply and temperature at every outer corner are in `doc/crossings.md`, and the design review with the run that covers each finding in `doc/design_review.rst`.
