# nascent-match datasheet

nascent-match is a ternary content-addressable memory of 16 words by 16 bits for the IHP SG13G2 1.2 V MOS devices.
Each bit stores 0, 1 or a wildcard, and a search compares a 16-bit key with every word at once and returns the lowest matching word's address with a hit flag.
The macro is the address and frame-type filter of a low-power radio receiver, and it runs untrimmed from 1.08 to 1.32 V and from -40 to 105 C.
It contains the array with its precharge, sense and latch stages, the search-line, write and word-line drivers, the phase driver, and the synthesised controller in two blocks: tcam_seq, always powered, and tcam_core, which a drawn header (logic_switch) switches off in standby.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | Clock at twice the operation rate: 200 MHz for 100 MHz operation, 400 MHz for 200 MHz operation |
| rst_n | in | Asynchronous reset, active low; hold it low across at least one rising and one falling clock edge |
| req_search | in | Search request, sampled with key at the closing edge of a ready clock |
| req_write | in | Write request, sampled with din, cin and waddr at the closing edge of a ready clock; it wins over a simultaneous search |
| key[15:0] | in | Search key |
| din[15:0] | in | Data to store; a wildcard bit stores 0 |
| cin[15:0] | in | Compare enable of each bit: 1 compares, 0 stores a wildcard |
| waddr[3:0] | in | Word to write |
| sleep | in | Standby request, a level sampled at the closing edge of every second half |
| ready | out | High in the clock whose closing edge samples the requests and data; low while the macro sleeps or wakes |
| addr[3:0] | out | Lowest matching word of the last search |
| hit | out | At least one word matched the last search |
| valid | out | addr and hit hold the result of a search; high for exactly one operation for each search |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

Every operation takes two clocks, a first half and a second half.
ready is high in the second half, and its closing edge starts the next operation: it takes a request and closes the operation before it.
In the middle of the first half the controller launches the key, or the write data and word select, after every phase of the array has closed.
In the second half the array evaluates the search or writes the word.
A request that is not present at a closing edge of a ready clock is not taken, so hold a request until you see it accepted at such an edge.
A search requested together with a write waits, and you must keep it requested until a later ready clock takes it.

The result of a search appears one operation later.
addr, hit and valid change at the rising edge that ends the first half of the next operation and hold for one operation, so sample them at the closing edge of that operation's ready clock, the edge that also takes your next request.
valid is high for exactly one operation after each search and low after writes and idle operations.
It stays low after reset until all 16 words have been written.

The controller is timed by the OpenROAD flow at a 5 ns clock (100 MHz operation) at the kit's slow and fast corners, tcam_seq with a 5 % derate and tcam_core with a late derate of 1.45, which covers the droop of its switched supply (below), with these budgets at its pins.
The routed tcam_core misses a 2.5 ns clock (200 MHz operation) by 2.18 ns at the slow corner (flow, CI run of c36b207), so the macro is specified at 100 MHz operation.

| Pin | Budget |
|---|---|
| clk | 5 ns at 100 MHz operation |
| req_search, req_write, sleep, key, din, cin, waddr | arrive at most 2.0 ns after a rising edge, hold at least 0.1 ns after it |
| rst_n | released at most 0.3 ns after a rising edge, as from a synchroniser register |
| ready, addr, hit, valid | settle at least 0.3 ns before the next rising edge |
| Every pin | driven as by sg13g2_buf_4, loaded with 10 fF |

![One write and one search](write_search.png)

The figure shows the rewrite of word 15 and the search that follows it in the co-simulated pattern test at tt and 100 MHz (pattern bench): SEL15 rises in the first half of the write, WRITE for its second half, and SEARCH for the second half of the search.
ML0 falls in that evaluate, because word 0 does not match, while MATCH15 stays high for the full match of word 15.
valid is low for the operation after the write, and it rises with hit high (addr 15) at the end of the first half of the operation after the search.

### Using the macro

- Write every word after reset before you rely on a result. Words that have not been written keep their power-up contents and can match any key, which is why valid stays low until all 16 are written. Fill spare words with a copy of a rule in use.
- A word with every bit a wildcard matches every key, so place a catch-all rule in the highest word, where the lowest-index priority gives it the last say.
- Stop the clock low in the second half of an idle operation to save power. The leakage figures below assume a stopped clock.
- For idle periods longer than a few microseconds, put the macro in standby (below). It keeps every word and needs three operations to wake.
- The array's own MATCH outputs are valid only while LAT is low, in the first half of the operation after a search. A mismatching word shows MATCH high for the first 0.75 ns of evaluate at tt and about 1.4 ns at ss_cold. The controller registers MATCH at the end of that first half, so you never see this.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Operation rate | 100 MHz (200 MHz tested at tt) |
| Process corners signed off | tt, ss at 1.08 V and -40 C, ff at 1.32 V and 105 C, sf at 1.08 V and -40 C, fs at 1.32 V and 105 C |

## Results

Every figure is at the corners of the operating conditions and comes from the CI run named in the README's Results section, from the bench given in the last column.
"Extracted" is every analog block from its layout, with the array's wire loads from the drawn array, "model" the Python match-line model from the extracted blocks, characterised at the supply that VDDP gives the stage and the phases in the drawn array during evaluate, and "RTL" or "routed" the controller in Icarus or after the OpenROAD flow.

| Parameter | Limit | Result | Source | Bench |
|---|---|---|---|---|
| Pattern test, every hit, address and multiple match | 0 errors at every corner | 0 errors at every corner | extracted | pattern |
| Pattern test at 200 MHz | 0 errors at tt | 0 errors | extracted | pattern_fast |
| Single-bit-mismatch delay, EVAL to SO | at most 3.0 ns | 2.11 ns worst (ss_cold, -40 C), 1.20 ns at tt and 105 C, with the periphery switches in place | extracted | ml_delay |
| Same, worst of 40 mismatch samples at ss_cold | at most 4.0 ns | 2.29 ns | extracted | ml_delay |
| Matching word above the sense trip after 5 ns, ff_hot | at least 150 mV | 512 mV, 493 mV worst of 20 mismatch samples (sigma 10.1 mV) | extracted | ml_hold |
| False-miss probability of a matching word, ff_hot | at most 1e-9 a search | below 1e-300 | model | model_margin |
| Model delay against the drawn array's single-bit words | within 15 % | 7.0 % worst (ff_hot) | model | model, CI run of d193cd3 |
| Model delay against the drawn array's words with 2, 4, 8 and 16 mismatching bits | within 15 % | 12.3 % worst (8 bits, ss_cold) | model | model, CI run of d193cd3 |
| Controller bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 over 2,744 operations | RTL | controller |
| Wake-up from standby | at most 3 operations | 3 | RTL | controller |
| Controller timing at 5 ns (100 MHz operation), tcam_seq 5 % and tcam_core 45 % late derate | no violation, no negative slack | 0 violations, 0.091 ns slow, 0.023 ns fast | routed | flow |
| KEY to SL and SLB at the far row | at most 1000 ps | 225 ps (ss_cold) | extracted | drivers |
| Smallest phase gap at the far ends | at least 100 ps | 169 ps (ff_hot) | extracted | drivers |
| Column write of a cell stored opposite, sf_cold, 20 mismatch samples | written | written in every sample | extracted | column_write |
| Single-bit mismatch of word 15 on the drawn array, every word discharging | at most 3.0 ns | 2.23 ns worst (ss_cold) | extracted array | array_search, CI run of 6e6c40f |

## Area

Every analog block is drawn, and the array places them by abutment with straight straps.
Areas are signoff's area_um2 of each block's own configuration (the bounding box of its layout) in the CI run named in the README.

| Block | Tile | Area | Count in the array |
|---|---|---|---|
| tcam_slice4, four ternary cells | 30.4 x 5.75 um | 175.15 um2 | 64 |
| Ternary cell (a quarter of the slice) | 7.6 x 5.75 um | 43.8 um2, against the 25 um2 budget | 256 |
| ml_stage, precharge, keeper, sense and latch | 14.8 x 5.75 um | 88.80 um2 | 16 |
| sl_driver | 7.6 x 6.4 um | 49.25 um2 | 16 |
| write_driver | 7.6 x 6.35 um | 48.87 um2 | 16 |
| wl_driver | 5.6 x 5.75 um | 32.20 um2 | 16 |
| array_footer | 16.8 x 5.75 um | 96.20 um2 | 16 |
| periph_switch, with its 196 um2 MIM | 55.3 x 5.75 um | 317.57 um2 | 16 |
| phase_driver | 45.6 x 27.0 um | 1,231.2 um2 | 1 |
| Word, a stage and four slices at the word pitch | 136.6 x 5.75 um | 785.5 um2 | 16 |
| tcam_array, everything but tcam_ctrl | about 224 x 134 um | 30,047 um2 | 1 |
| logic_switch, header and VDDL decoupling | 59.7 x 50.0 um | 2,986.5 um2, against the 3,000 um2 budget | 1 |
| tcam_seq standard cells (routed, flow bench), 7 flip-flops | | 715 um2 of cells | 1 |
| tcam_core standard cells (routed, flow bench), 160 flip-flops | | 15,114 um2 of cells | 1 |

The 16 words take 12,568 um2 of the array's 30,047 um2.
The periphery switches take 5,082 um2 of it, because each carries its own MIM capacitor in its row, and the phase driver, the straps and the supply bands most of the rest.
The cell misses its 25 um2 budget by 75 %, because both 6T cells and the four-high compare stack are drawn with rule-width wiring on Metal1 and Metal2 in a four-cell slice.

![tcam_array](tcam_array.png)

## Energy and leakage

The macro's rows come from the pattern bench of the CI run named in the README, with every analog block extracted and the array's wire loads from the drawn array.
The controller's output buffers and MATCH load inverters, which are logic, run apart from the macro's supply in that bench, the core's on VDDL behind the extracted logic_switch.

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Search energy at 100 MHz, pJ a search | 4.38 | 3.40 | 5.68 | 3.48 | 5.48 |
| Leakage of the analog macro asleep, nA a ternary bit | 0.041 | -0.001 | 2.89 | 0.005 | 0.59 |
| Leakage of the analog macro awake, nA a ternary bit, clock stopped | 0.305 | 0.124 | 17.1 | 0.153 | 3.82 |

The search energy is the energy of each search operation from both supplies, averaged over the pattern test's 36 searches, with the array, drivers, sense stages, the controller's output buffers and the MATCH loads.
The limit is 7 pJ at tt, and at 200 MHz the figure is 4.12 pJ (pattern_fast, tt).
The leakage asleep is the current of the macro's own supply over the last 5 ns of the pattern's 6 us sleep, with the clock stopped and VSSA settled, over 256 bits, and it meets the stretch goal of 4 nA a bit at ff_hot.
The leakage awake is the same over the last 5 ns of the 200 ns idle before the sleep, still settling slowly (1.7 % above its value 400 ns in at ff_hot), against an own limit of 18 nA a bit.
At ss_cold the current asleep is a few picoamperes of the wrong sign, because VDDP is lifted about 20 mV above VDD at entry and returns that charge through the header.

The controller's standard cells are simulated apart, by the leakage bench of `signoff/logic.toml`: the routed tcam_seq on VDD and the routed tcam_core on VDDL behind the extracted logic_switch, every kit cell from its extracted layout, with every current taken from a transient window.

| Parameter (logic_leakage) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| tcam_seq asleep, clock stopped, uA | 0.011 | 0.002 | 0.810 | 0.004 | 0.121 |
| logic_switch off, uA | 0.001 | 0.001 | 0.074 | 0.001 | 0.049 |
| Controller asleep in all, uA (limit 0.85 at ff_hot) | 0.012 | 0.003 | 0.884 | 0.005 | 0.170 |
| Controller awake and idle, clock stopped, uA | 0.37 | 0.06 | 19.2 | 0.17 | 3.27 |
| VDDL from empty to within 5 % after STBY_L falls, ns (limit 10) | 4.25 | 11.40 | 3.28 | 5.83 | 3.92 |

The whole macro asleep at ff_hot with the clock stopped draws 0.740 uA in the analog macro (2.89 nA a bit, pattern bench) and 0.884 uA in the controller (leakage bench), 1.62 uA in all, against the plan's budget of 1.6 uA.
At tt it draws 0.011 uA and 0.012 uA, 0.023 uA in all.
The controller's 0.884 uA at ff_hot misses its own budget of 0.85 uA, and VDDL's ramp at ss_cold misses one operation at 100 MHz, so the core leaves reset at the wake's second edge with VDDL about 1.4 ns short of 95 %; its first operation starts one operation later.
## Standby

The macro has a standby mode with retention.
Raise sleep and the controller takes the macro down one step at each sampling edge (the closing edge of a second half), whether ready is high or not.
While asleep, the drivers and the sense inverters lose their supply VDDP, every word line and phase enable is clamped to VSS, and the cells hold their data on a raised source VSSA of each word.

| Sampling edge | Entry, sleep high | Exit, sleep low |
|---|---|---|
| First | A request present is taken and completes. ready stays low from here on. | STBY_A falls, and VSSA returns to VSS. STBY_L falls, and the controller core's supply VDDL returns with the core held in reset. |
| Second | STBY_P rises and the periphery's supply falls. | STBY_P falls and VDDP returns. The core leaves reset. |
| Third | STBY_A rises and VSSA is lifted. STBY_L rises, and the core's supply is cut. | The macro is awake, and ready rises in the second half. |

- The wake-up time is three operations, from the sampling edge that sees sleep low to the edge that takes your next request.
- No request is taken while the macro sleeps or wakes. Keep it requested, and it is taken at the first ready edge after the wake.
- If sleep falls during the entry, the controller turns back from the step it has reached, so a wake never takes more than three operations.
- You may stop the clock once STBY_A is high, one operation after the third entry edge. Run it again for at least one operation before sleep falls.
- A reset drops STBY_P and STBY_A together, and valid stays low until all 16 words are written again, as after any reset.
- ready, addr, hit and valid read low from the third entry edge until the wake, because the core that registers them has no supply. Read the result of a search taken at the first entry edge in the operation after it.
- The stored words survive, and so does the flag that all 16 words have been written, so valid returns after the wake if all 16 were written before the sleep. Otherwise the words written before it are still stored, but valid stays low until all 16 have been written again.
- The wake takes three operations: 30 ns at 100 MHz operation. The controller's core is timed at 100 MHz only, and VDDL needs up to 11.4 ns after STBY_L falls (ss_cold) where one operation at 200 MHz gives it 5 ns, so if you run the macro faster, clock it at 100 MHz operation from the fall of sleep until ready returns.

The pattern bench sleeps the whole macro for 6 us at 100 MHz at every corner, and every word holds what was written, with the first search after the wake correct.
The figures below come from that bench and from the standby bench (one word and the whole periphery, 6 us asleep, a stored pattern and its complement) in the CI run named in the README, with every analog block extracted.
The standby bench loads its word's VSSA with 100 fF more than the array has, so its VSSA sits lower at the cold corners than in the array.

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot | ff, 1.08 V, 105 C |
|---|---|---|---|---|---|---|
| VSSA asleep, lowest of the array's 16 words, V (pattern) | 0.378 | 0.369 | 0.305 | 0.361 | 0.271 | |
| Supply across the array's sleeping cells, V (pattern) | 0.815 | 0.703 | 1.011 | 0.712 | 1.046 | |
| VSSA asleep, V (standby) | 0.223 | 0.246 | 0.302 | 0.228 | 0.238 | 0.292 |
| Supply across the sleeping cells, V (standby) | 0.977 | 0.834 | 1.018 | 0.852 | 1.082 | 0.788 |
| Standby current of one word and the periphery, nA a ternary bit (standby) | 0.026 | 0.001 | 2.17 | 0.006 | 0.52 | 2.35 |
| of it from VDD directly (latches, MATCH drivers, cells' bit-line share, footers) | 0.019 | 0.001 | 0.99 | 0.005 | 0.24 | 1.28 |
| of it through the periphery switches | 0.003 | 0.0002 | 0.42 | 0.0006 | 0.07 | 0.37 |
| of it through the cells to VSSA | 0.004 | 0.0002 | 0.77 | 0.0007 | 0.20 | 0.70 |
| Largest excursion of WL, WLEN, WE or EVAL, mV (standby) | 3.2 | 3.4 | 8.7 | 4.0 | 4.6 | 9.6 |

The analog macro asleep draws 2.89 nA a bit at ff_hot in the pattern test (Energy and leakage above), 2.71 nA before the controller core's buffers moved onto VDDL and more than the one-word bench's 2.17 nA; neither difference has been traced.
Every cell kept both stored states through standby at every corner and in every one of 20 mismatch samples at ss_cold and at fs_hot (standby bench).
VDDP is not driven in standby and falls only by leakage, to about 0.13 V at the end of the 6 us sleep at ff_hot, while the current through the off header no longer depends on it.

![Entry into standby and the wake](standby.png)

The entry and the wake of the pattern test at tt (pattern bench): STBY_P rises one operation after sleep is sampled high and STBY_A one operation later, when the footers lift VSSA; on the wake STBY_A falls at the first sampling edge that sees sleep low, STBY_P one operation later, and ready returns in the third operation.

## Curves

![Model delay against mismatching bits](delay_vs_bits.png)

The model's delay from EVAL to SO at mid-supply falls as about 1/k with k mismatching bits. The open squares are the drawn array's words of the model bench with 1, 2, 4, 8 and 16 mismatching bits, the slower of the two compare paths, and the crosses the extracted word's single-bit delay of ml_delay at the worse temperature of each corner.

![Match line at ss_cold](match_line.png)

The single-bit mismatch at ss_cold and -40 C, the slowest case, on the extracted word (ml_delay bench): ML falls from the precharged level until SO rises, and MATCH falls.

![Drawn slice of four cells](tcam_slice4.png)

![Drawn precharge, sense and latch stage](ml_stage.png)

The curves were drawn by `doc/plots.py` (`make curves`) from signoff's `spec/values.csv` and the waveform files of the CI run of commit d193cd3, and the layout pictures by `layout/plot.py` (`make pictures`).
