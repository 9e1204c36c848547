# nascent-match

nascent-match is a 16-word by 16-bit ternary CAM hard macro on the IHP SG13G2 1.2 V MOS devices.
It is the address and frame-type filter in the receive path of a low-power radio, where wildcard rules let the baseband wake only for the frames it wants.
A search compares a 16-bit key with every stored word in one operation at 100 MHz and flags a one-bit mismatch within 3 ns at any corner.
It runs from 1.08 to 1.32 V and from -40 to 105 C, untrimmed.

```
 KEY[15:0]  DIN[15:0] CIN[15:0]  SEL[15:0]   SEARCH  WRITE            MATCH[15:0]
     |          |        |           |          |       |                  ^
     v          v        v           v          v       v                  |
 sl_driver x16  write_driver x16  wl_driver x16  phase_driver               |
     | SL SLB   | BL BLB MBL MBLB    | WL         | PRE_B EVAL LAT BLPRE_B WE WLEN
     v          v                    v            v                        |
 +------------------------------------------------------------------------+|
 | tcam_cell 16 x 16 --ML[i]--> ml_precharge --> ml_sense -----------------++
 |                              (PMOS, keeper)   (skewed inverter, latch)  |
 +------------------------------------------------------------------------+
```

## Results

Every figure below is from the schematic (xschem cells and hand-written levels with estimated wire loads), simulated in ngspice 45 by `signoff sim signoff/tcam.toml BENCH --corner CORNER` on the committed sources, before the wire loads of the slice and stage left the hand-written levels; no figure in this table is extracted yet.
The drawn slice and stage are judged by `signoff/slice.toml` (see Layout).
CI runs every row at every corner with `signoff run signoff/tcam.toml`.

| Row | Limit | Result | Run |
|---|---|---|---|
| Pattern test at typical (pattern_typical) | 0 errors | 0 errors, 0 state errors | pattern, tt |
| Pattern test at every corner (pattern_corners) | 0 errors | 0 errors and 0 state errors at tt, ss_cold, ff_hot, sf_cold and fs_hot | pattern, each corner |
| Single-bit-mismatch delay, EVAL to SO (mismatch_delay) | at most 3.0 ns, worst corner, extracted | 1.42 ns at ss_cold and -40 C, 1.28 ns at ss_cold and 105 C, 0.77 ns at tt (schematic) | ml_delay, tt and ss_cold at -40 C and 105 C |
| Matching word above the sense trip after 5 ns (match_margin) | at least 150 mV at ff_hot, extracted | 491 mV (schematic) | ml_hold, ff_hot |
| Worst of 40 mismatch samples of that delay (mismatch_delay_mc) | at most 4.0 ns at ss_cold | 1.53 ns at ss_cold (40 samples from 1.37 to 1.53 ns) | ml_delay, ss_cold, 40 samples |
| Search energy (search_energy) | at most 7 pJ at tt | 3.73 pJ | pattern, tt |
| Model delay against the extracted match line (model_agreement) | within 15 % | not built yet | |
| Controller bench, reset test and flow rows | 0 failures, 0 unknowns, 0 violations, no negative slack | not built yet | |
| Leakage per ternary bit (leakage, stretch) | at most 4 nA at ff_hot | 20.7 nA at ff_hot, missed; 1.9 nA at tt | pattern, ff_hot and tt |
| Pattern test at 200 MHz (pattern_200mhz, stretch) | 0 errors at tt | 0 errors | pattern_fast, tt |

The project adds rows of its own to the same configuration.

| Row | Limit | Result | Run |
|---|---|---|---|
| Stored states after both write groups (stored_states) | 0 words wrong | 0 at every corner | pattern, each corner |
| First SL edge after EVAL falls at the far word (key_after_eval) | at least 100 ps | 1976 ps at ss_cold, smallest of the five corners | pattern, each corner |
| Smallest phase gap at the far ends (phase_gaps) | at least 100 ps | 159 ps at tt | drivers, tt |
| Column write of a cell stored opposite (column_write) | written | written at tt | drivers, tt |
| KEY to SL and SLB at the far row (key_to_far_row) | at most 1000 ps | 152 ps at tt | drivers, tt |

One tt pattern run took 39 minutes on one core of an 8-core machine (six such runs in parallel), with 12,864 time points and 43,142 Newton iterations for 514 ns at a 50 ps TMAX.
The slowest corner took 40 minutes, so the pattern bench has an 80-minute limit and pattern_fast (31 minutes) a 62-minute one.

## Setting up and running

You need the tools of a `chip` machine (ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`) and the project's sign-off command `signoff`.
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
| word_delay (at most 3.0 ns) | 0.96 ns at tt, 1.78 ns at ss_cold, 0.69 ns at ff_hot, 1.37 ns at sf_cold, 0.82 ns at fs_hot |

Two faults are planted for the fault check.
`tests/faults/crossed_compare_gates.patch` takes the data cell's drops from the crossed Metal1 tracks and is caught by LVS.
`tests/faults/keeper_min_length.patch` draws the keeper 0.13 um long, which holds the match line at ss_cold and sf_cold, and is caught by word_delay.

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
The leaf cells are simulated from their xschem schematics, with junction areas from the device models and the estimated wire loads of the hand-written levels.
The rows of `signoff/tcam.toml` still run on the schematic, because the drawn blocks are not yet wired into that configuration (see `signoff/pending`).

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 27 C |
| ss_cold | ss, resistors, capacitors and HBTs wcs | 1.08 V | -40 C |
| ff_hot | ff, resistors, capacitors and HBTs bcs | 1.32 V | 105 C |
| sf_cold | sf | 1.08 V | -40 C |
| fs_hot | fs | 1.32 V | 105 C |

| Bench | Circuit | Prints |
|---|---|---|
| pattern | The whole macro (about 5,600 transistors). It writes the 16 words of `tests/cases/pattern.txt`, runs 16 searches, rewrites word 15, runs 16 more searches at 100 MHz and idles for 20 ns. | errors, state_errors, energy_pj, leakage_na_per_bit, eval_sl_gap_ps, lat_pre_gap_ps |
| pattern_fast | The same at 200 MHz | the same |
| ml_delay | Two words with their real search-line and phase drivers and 14 rows of gate loads, bit 15 (the farthest) mismatching in each polarity | delay_ns, the worse polarity |
| ml_hold | One word, all 16 bits compared and matching, 5 ns evaluate, and a DC sweep of the sense inverter for its trip | margin_mv |
| drivers | The phase driver on its array loads, one column of the write path and one search-line driver | phase gaps, write_ok, sl_delay_ps |

The pattern bench drives the macro's inputs from PWL sources through 500 ohm with 100 ps edges, in the order of the operation table above, and loads each MATCH output with one kit inverter.
Its stimulus (`benches/pattern_stim_100mhz.spice` and `pattern_stim_200mhz.spice`) is generated from the pattern file by `make stimulus` and committed.
Every data and mask cell starts at the complement of the value it will be written (by `.ic`), so every write must flip its cell.
The first 16 searches run with word 15 holding all wildcards, and the last 16 after word 15 was rewritten, so the pattern holds multiple matches, a catch-all hit, searches that match nothing, single-bit mismatches and a full match followed by the all-bits-inverted key.

`benches/pattern_check.py` reads the waveforms that the deck writes.
It counts as an error every search whose 16 MATCH bits, lowest-index address or hit flag differ from the ternary match rule applied to the pattern file, and every search whose MATCH sample lies between 20 % and 80 % of the supply.
It also counts the words whose stored data or mask differ from the pattern after each write group (state_errors), and reports the search energy, the idle leakage and the two phase gaps at the far word.
Its unit tests are in `tests/test_pattern.py`.

The full operating point of the macro does not converge, so the pattern decks start the transient with `uic` from the `.ic` states, with SEARCH high, and the first operation starts at 4 ns.
