# Simulation cost

This page records how the step settings of every bench were chosen, what each bench costs, and the CI runs.
Every figure names the run that made it.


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

### Robust steps for any pattern

A shuffled pattern stopped the bench at sf_cold with a collapsed time step at trtol 7, and gear at trtol 14 failed there too (design notes, "Time step collapsed at the cell flip of a write").
The integration was therefore chosen again, now against a reference with 50 ps steps and reltol 1e-4 (gear, trtol 7, `tran 50p T 0 50p` through the operations and the idle), on the extracted core with the controller's buffers on their own supply.
The runs of the table ran eight at a time on the 8-core machine, so their CPU seconds are high by up to a third; the iterations are the steadier figure.

| Bench, corner | Setting | Energy pJ | Leakage nA a bit | EVAL to SL ps | LAT to PRE_B ps | CPU s | Points | Iterations |
|---|---|---|---|---|---|---|---|---|
| pattern, tt | reference | 4.2861 | 0.20724 | 2121.1 | 347.61 | 5,314 | 29,061 | 108,222 |
| | gear, trtol 40, reltol 1e-4 | 4.2565 | 0.20752 | 2116.4 | 347.10 | 2,155 | 9,953 | 48,298 |
| | gear, trtol 4, taken below 1.14 V | 4.2565 | 0.20745 | 2137.0 | 347.29 | 2,240 | 9,576 | 44,165 |
| | gear, trtol 10, taken from 1.14 V up | 4.2216 | 0.20728 | 2122.1 | 347.27 | 1,647 | 7,394 | 33,757 |
| pattern_fast, tt | gear, trtol 10, 20 ns idle, taken | 4.2317 | | 872.26 | 347.27 | 1,478 | 6,374 | 31,059 |
| pattern, ss_cold | reference | 3.3497 | 0.06242 | 2005.2 | 441.00 | 5,293 | 28,385 | 108,774 |
| | gear, trtol 4, taken | 3.3369 | 0.06242 | 1985.4 | 440.59 | 2,325 | 9,480 | 46,062 |

Every run of the table kept 0 errors and 0 state errors, and every figure of the settings taken lies within 1 % of the reference.
The robustness was tried on the shuffled patterns at the corners where the collapse was met (design notes):

| Pattern, corner | Setting | Result | Iterations |
|---|---|---|---|
| shuffled_1, sf_cold | trapezoidal, trtol 7 | collapsed at 87.47 ns, in the write of word 8 | |
| | gear, trtol 14 | collapsed at 37.47 ns, in the write of word 0 | |
| | gear, trtol 14, Sparse solver | collapsed at 27.46 ns | |
| | gear, trtol 1000 | collapsed at 16.64 ns | |
| | gear, trtol 100, reltol 1e-4 | collapsed at 67.49 ns | |
| | gear, trtol 40, reltol 1e-4 | 0 errors | 46,258 |
| | gear, trtol 4 | 0 errors | 42,420 |
| shuffled_2, ss_cold | gear, trtol 4 | 0 errors | 41,715 |

A run collapsed wherever trtol × reltol was 1e-2 or more, and ran through at 4e-3 (gear), at about 1.6 times the iterations of trapezoidal steps at trtol 7 (28,115 at tt and 29,002 at ss_cold in the co-simulated comparison above).
The collapses were met only at 1.08 V, where the written cells flip late and sharply, so the decks keep trtol 4 for supplies below 1.14 V and take trtol 10 above.
Trapezoidal steps were dropped, because they also ring on the controller's buffer outputs.
Two other ways to save iterations were tried.
Driving the controller's clock, requests and data from a digital source removed the analog breakpoints of the clock edges and saved about 10 % of the iterations, but the Icarus shim stopped two of three runs with "time reversal" (design notes), so the bench keeps its PWL sources.
pattern_fast now idles for 20 ns instead of 400 ns, because no row reads its leakage, which saves about a fifth of its time points.

The model bench's cml and sense transients were chosen together with the isolated extracted words that were its reference then, each compared at a finer setting, the one taken and a coarser one, every setting halving or doubling TSTEP and TMAX of all three (cml, sense and word) together.
The comparison ran `model/model_bench.py delay --steps CML,SENSE,WORD` (ps) in copies of the signoff run folders at tt and ss_cold, with the stage characterised on VDD.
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

The model bench's reference is the drawn array, searched three times from its `.ic` start (`array.sp`, 30.2 ns, the hand-written array with the drawn wire loads on every extracted block), in place of the isolated words above, and the model is characterised at VDDP's mean over the single-bit evaluate of that search.
Its TSTEP and TMAX were compared at 25, 50 and 100 ps at tt and ss_cold, the cml and sense decks at 7 and 5 ps, by `model/model_bench.py delay --steps 7,5,ARRAY` in copies of the signoff run folders; the 25 and 100 ps runs ran four at a time beside a fifth ngspice run, the 50 ps runs two at a time.

| Corner | array (ps) | VDDP over the evaluate, V | Array words, k = 1, 2, 4, 8, 16 (ns) | Model k = 1 ns | array.sp CPU s |
|---|---|---|---|---|---|
| tt | 25 | 1.09016 | 1.23032, 0.69706, 0.42602, 0.27995, 0.19093 | 1.19942 | 210.5 |
| | 50, taken | 1.08946 | 1.22975, 0.69397, 0.42572, 0.28164, 0.19153 | 1.20100 | 137.9 |
| | 100 | 1.08875 | 1.22704, 0.69233, 0.42562, 0.28433 (+1.6 %), 0.19269 | 1.20264 | 130.0 |
| ss_cold | 25 | 1.00948 | 2.23079, 1.25646, 0.77136, 0.50260, 0.33645 | 2.19436 | 230.9 |
| | 50, taken | 1.00968 | 2.22782, 1.25439, 0.76797, 0.50161, 0.33713 | 2.19323 | 145.7 |
| | 100 | 1.00930 | 2.22550, 1.24268 (-1.1 %), 0.76216, 0.50465, 0.34127 (+1.4 %) | 2.19539 | 136.1 |

At 50 ps every figure lies within 0.6 % of the 25 ps run, and at 100 ps three words moved by 1.1 to 1.6 % for about 5 % less time, because the start from `.ic` and the edges of the searches, not TMAX, set most of the 680 to 730 time points; about 120 of them fall in the 5 ns before the first search, while VDDP and the drivers settle.
The array deck costs about 140 CPU-seconds a corner, nine tenths of the bench.

| Bench | Runs | ngspice CPU s a run |
|---|---|---|
| model | tt, ss_cold, ff_hot, sf_cold, fs_hot, the five at once | 169.8, 174.9, 172.2, 182.6, 168.2 |
| model_margin | ff_hot, samples 1 to 3 | 10.4, 10.1, 13.2 |
| model under precharge_gate_on_so | fs_hot, beside four other runs | 170.6 |

These are the CPU times of the ngspice runs that the command started, from `getrusage`, printed as cpu_s.
In the CI run below the model benches took 94 CPU-seconds (model), 40 (model_margin) and 163 (the precharge slip's five reruns), by their cpu_s.

### Standby bench

The standby bench (`benches/standby.sp`) runs one word and the array's periphery through 20 ns awake, 6 us asleep and 30 ns of exit, twice (the stored pattern and its complement).
Its steps are `tran 100p` with TMAX 20 ns, chosen against TMAX 10 ns at ff_hot with the same cells (`signoff sim signoff/tcam.toml standby --corner ff_hot --samples 0`, one ngspice thread a run):

| Setting | Figures | CPU s (two transients) | Points a transient |
|---|---|---|---|
| TMAX 10 ns | VSSA 0.300808 V, C dV/dt 0.0345 nA, standby 2.18189 nA a bit, excursion 9.61171 mV, 0 state errors | 35.7 | 746 |
| TMAX 20 ns | VSSA 0.300824 V, C dV/dt 0.0349 nA, standby 2.18206 nA a bit, excursion 9.61143 mV, 0 state errors | 24.3 | 448 |

Every figure agrees to four digits, so the bench takes TMAX 20 ns, well inside its budget of one CPU-minute a run.

A run at ss_cold and at tt with `option trtol=0.1` in the control block, against the default and with a VSSA load of 10 fF, gave the same VSSA (0.2958 and 0.2961 V), the same standby current within 8 % of a figure of 0.0017 and 0.025 nA a bit, and a larger largest excursion (6.0 against 3.9 mV at ss_cold, 8.6 against 5.0 mV at tt), far from the 100 mV limit; the bench keeps the default, which costs about a third fewer time points.
The bench keeps its 100 fF on VSSA (doc/design_notes.md).

### Pattern benches with a sleep

The pattern now idles 200 ns awake, sleeps for 600 operations (6 us at 100 MHz, 3 us at 200 MHz) with the clock stopped for 5.95 us, and runs five operations after the wake.
The 400 ns idle at the end is gone, because no figure reads it, and the end idle is three operations.
The settings were compared on the whole pattern at 100 MHz, one ngspice thread a run, with eight runs sharing the 8-core machine, so the CPU seconds are high by up to a third and the points are the steadier figure.
A is the old TMAX of 1 ns with trtol 0.1 through the quiet span (from the idle before the sleep to the clock's restart in it), C and D the same with TMAX 20 and 10 ns, and B TMAX 20 ns with the operations' trtol throughout.

| Corner | Setting | Energy pJ | Awake nA a bit | Standby nA a bit | VSSA lowest V | Headroom V | LAT to PRE_B ps | CPU s | Points |
|---|---|---|---|---|---|---|---|---|---|
| tt | A, TMAX 1 ns, quiet span trtol 0.1 | 4.25935 | 0.31218 | 0.024977 | 0.34103 | 0.85214 | 359.27 | 2,881 | 14,737 |
| | C, TMAX 20 ns, quiet span trtol 0.1 | 4.25932 | 0.30490 (-2.3 %) | 0.024987 | 0.34101 | 0.85216 | 359.24 | 1,985 | 8,929 |
| | D, TMAX 10 ns, quiet span trtol 0.1, taken | 4.25932 | 0.30991 | 0.024979 | 0.34103 | 0.85215 | 359.24 | 2,336 | 9,232 |
| | B, TMAX 20 ns, no quiet span | 4.25936 | 0.30250 (-3.1 %) | 0.025668 (+2.8 %) | 0.36218 (+6.2 %) | 0.83065 (-2.5 %) | 365.72 | 2,029 | 8,354 |
| ff_hot | A | 5.53856 | 17.0179 | 2.73646 | 0.30250 | 1.01397 | 319.69 | 2,858 | 14,856 |
| | C | 5.53851 | 17.0084 | 2.73645 | 0.30250 | 1.01397 | 319.69 | 2,154 | 9,051 |
| | B | 5.53851 | 17.0060 | 2.73620 | 0.30242 | 1.01403 | 325.61 | 2,039 | 8,493 |
| ss_cold | C | 3.30241 | 0.12043 | -0.0013 | 0.32050 | 0.75262 | 461.57 | 2,954 | 11,134 |
| | B | 3.30232 | 0.12003 | -0.0011 | 0.29477 (-8.0 %) | 0.77891 | 461.57 | 2,810 | 10,604 |

Every run gave 0 errors, 0 state errors and 0 retention errors, and the EVAL-to-SL gaps agree to 0.01 ps.
Without the quiet span the footer's 2 ns lift pulse is integrated with the operations' trtol, and VSSA lands up to 8 % lower, so the bench keeps the quiet span.
C costs about 40 % fewer points than A: in the tt run the 5.95 us asleep took 305 points and the 160 ns with the clock stopped in the idle took 10, while each operation with the clock running in the quiet span took about 110.
At tt the awake leakage, a tail of 0.3 nA a bit 200 ns into the idle, is 2.3 % below A's with C, just outside the 2 % the settings are held to, and 0.7 % below it with D, so both pattern benches take D, `tran 100p T 0 10n`, at 3 % more points than C.
The standby current at ss_cold is a few picoamperes a bit of the wrong sign, because VDDP is lifted about 20 mV above VDD at entry (1.095 V against 1.08 V at the end of the sleep at ss_cold) and returns that charge through the header; it is printed as measured.

### Drawn blocks and the array

Each drawn block's own bench was compared on its extracted netlist against a run with fine steps, one ngspice thread a run (`signoff sim signoff/BLOCK.toml BENCH`), and every one keeps a setting within about 1 % of it.

| Bench, corner | Fine setting | Figure | Taken setting | Figure | CPU s a run, taken |
|---|---|---|---|---|---|
| sl_driver, tt / sf_cold | `tran 1p`, TMAX 2 ps | 149.13 / 192.02 ps | 10p, TMAX 20 ps | 150.52 / 192.05 ps | 0.7 to 0.9 |
| write_driver, tt / sf_cold | 1p, TMAX 2 ps | write 135.5 / 175.05 ps | 10p, TMAX 20 ps | 136.95 / 176.03 ps | 1.7 to 3.5 |
| wl_driver, ss_cold | 1p, TMAX 1 ps | 326.33 ps | 5p, TMAX 10 ps | 325.44 ps | 0.3 |
| phase_driver, every corner | 1p, TMAX 2 ps, reltol 1e-4 | 168.37 ps at ff_hot, 249.30 at ss_cold | 10p, TMAX 20 ps | 168.81 and 250.48 ps | 1.2 |
| periph_switch, ss_cold | 1p, TMAX 1 ps | droop 10.352 % | 5p, TMAX 10 ps | 10.350 % | 1.8 to 2.0 |
| array_footer, sf_cold / ss_cold | STBY_A vertices every 20 ps | 0.6361 / 0.6272 V | vertices every 50 ps, `tran 1n 20u 0 100n` | 0.6363 / 0.6283 V | 4.7 to 6.8 |
| array_search, tt / ss_cold | 10p, TMAX 10 ps | 1.2182 / 1.6786 ns | 50p, TMAX 50 ps | 1.2165 / 1.6637 ns (-0.9 %) | 34 to 36 |

The footer's bench moved by up to 0.06 V with the time step until its STBY_A source got vertices every 50 ps through the lift pulse, which force short steps there, and with them TMAX 100, 10 and 3 ns gave the same figures.
array_search at 100 ps steps read 1.2147 and 1.6471 ns (-1.9 % at ss_cold) in 25 to 27 CPU-seconds, so it takes 50 ps.
That comparison was made on the deck that searched 3 ns after its start, before the match lines were precharged at the cold corners (`doc/design_notes.md`).
The deck that searches at 10 ns was compared again on the extractions of the CI run of 0c875a4, one ngspice thread a run: 25 ps steps (TMAX 25 ps) read 1.2223 ns at tt and 2.2284 ns at ss_cold in 110 and 121 s of analysis, and 50 ps steps 1.2243 and 2.2298 ns (+0.2 % and +0.1 %) in 78 and 70 s, so it keeps 50 ps; the 7 ns of settle cost about 25 s a corner.
The whole array's flat extraction holds 5,976 devices and 33,662 capacitors; started from an operating point with the stored states held, it was still in gmin stepping after 13 CPU-minutes, so the bench starts from its `.ic` states with `uic` and KLU.

The pattern bench with every block extracted and the drawn array's wire loads, at its unchanged setting `tran 100p T 0 10n`, ran on the working tree of a88367b at tt and ss_cold (`signoff sim signoff/tcam.toml pattern --corner C --samples 0`, the two runs together with up to six short runs beside them):

| Corner | Netlist | Points | Iterations | CPU s | Figures |
|---|---|---|---|---|---|
| tt | schematic drivers, estimated array wiring (setting D above) | 9,232 | | 2,336 | energy 4.259 pJ, awake 0.310 nA a bit |
| | every block extracted, drawn wiring | 8,565 | 38,214 | 1,532 | energy 4.344 pJ, awake 0.305 nA a bit, 0 errors |
| ss_cold | schematic drivers, estimated array wiring (setting C above) | 11,134 | | 2,954 | energy 3.302 pJ |
| | every block extracted, drawn wiring | 10,245 | 46,313 | 1,842 | energy 3.379 pJ, 0 errors |

The extracted drivers cost no more points than their schematics, because the array lost the 64 resistors and 48 nodes of its estimated phase spines, and the runs cost less time than those of the comparison above, which shared the machine with eight runs.

### The controller on its switched supply

logic_switch's own bench (`benches/logic_switch.sp`, the extracted switch under the core's current bursts) was compared at ss_cold and ff_hot, TSTEP equal to TMAX:

| Setting | Points | CPU s, ss_cold / ff_hot | Drop at 0.9 mA, ss_cold / ff_hot | Drop at 1.8 mA, ss_cold | Ramp, ss_cold |
|---|---|---|---|---|---|
| 5 ps | 20,254 | 17.1 / 17.3 | 146.52 / 127.38 mV | 168.22 mV | 6.538 ns |
| 20 ps | 5,093 | 4.2 / 4.5 | 146.45 / 127.18 mV | 167.51 mV | 6.525 ns |
| 50 ps, taken | 2,318 | 2.0 / 2.35 | 146.76 / 126.91 mV | 168.53 mV | 6.524 ns |
| 100 ps | 1,336 | 1.3 / 1.6 | 146.52 / 124.45 mV | 168.35 mV | 6.520 ns |

The droop chain (`benches/droop_chain.sp`, eight kit cells on VDDL behind the extracted header against the same chain on VDD, both temperatures in one run) was compared at ss at the worse temperature, -40 C:

| Setting | CPU s | Slowdown | Drop |
|---|---|---|---|
| 1 ps | 95.1 | 1.38117 | 153.35 mV |
| 2 ps | 38.6 | stopped, "Timestep too small" at 20 ns, where a current burst starts | |
| 5 ps, taken | 21.6 | 1.38073 | 153.36 mV |
| 10 ps | 10.1 | 1.37911 | 153.33 mV |

The chain's late derate at 5 ps is within 0.03 % of that at 1 ps, and `make logic` runs it before the two flows (about 90 s of wall time and 160 CPU-seconds for the chain and both flows).

The leakage bench (`benches/logic_leakage.sp`, about 15,000 transistors of kit cells with their extracted capacitances) costs 60 or so time points at each of its 29 rising clock edges, so TMAX barely changes its cost.
At tt, `tran 100p T 0 1n` (taken) gave 0.01206 uA asleep, 0.3661 uA awake and a 4.248 ns ramp in 853 s of analysis with 2,129 points, and `tran 200p T 0 2n` gave 0.01234 uA, 0.3671 uA and 4.256 ns in 795 s with 2,048 points; the second run had three more buffers in tcam_seq's netlist (the third attempt below), so the 2.4 % in the standby figure is not the step's alone.
A gear truncation tolerance of 20 stopped the bench at tt with "Timestep too small" at the clock, and KLU was taken for every run.
Without `.option rshunt=1e12` the bench stopped at sf_cold at 22 ns, and without a node held at 0 V on VDDL through the sleep the undriven VDDL took microseconds to drain at tt and hid the header's current.
A corner takes 14 to 16 CPU-minutes, far more than the other short benches, and the five corners run side by side.

## CI runs

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit 6e6c40f, whose array_search deck searches once VDDP and every match line have settled, exited 0 after 81 minutes 42 seconds of wall time on the 8-core machine, with 26,425 s (440 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`; the machine ran nothing else.
Every configuration ended as in the run of d193cd3 below, `signoff/tcam.toml` with 51 of 52 items (spec check 2,712 s) and 6 of 6 faults (703 s).
The pattern bench's analysis took 2,127 s at tt, 2,499 s at ss_cold, 2,162 s at ff_hot, 2,618 s at sf_cold and 2,090 s at fs_hot, pattern_fast 1,892 s, the model bench 151 to 178 CPU-seconds a corner (682 s under the precharge slip), the leakage bench of `signoff/logic.toml` 926 to 999 s a corner, and array_search 54 to 64 s a corner (44 to 56 s in the run of 0c875a4, with its search at 3 ns).
The run of 0c875a4, with the same benches as d193cd3, took 86 minutes 2 seconds and 458 CPU-minutes, every bench 5 to 40 % slower than in the run of d193cd3, by a cause not traced.

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit d193cd3, with the model bench on the drawn array, exited 0 after 75 minutes 18 seconds of wall time on the 8-core machine, with 24,535 s (409 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`; the machine ran nothing else but a few short scripts.
This is over the project's limit of 60 minutes (ci_wall_aim on the pending list).
`signoff/tcam.toml` ended SIGNOFF OPEN on vddp_droop alone, with 51 of 52 items and 6 of 6 faults, its spec check taking 2,514 s and its faults 726 s; `signoff/periph_switch.toml` and `signoff/logic.toml` ended SIGNOFF OPEN on their pending rows, and every other configuration SIGNOFF PASS.
ngspice's analysis time of the pattern bench came to 1,972 s at tt, 2,439 s at ss_cold, 2,022 s at ff_hot, 2,465 s at sf_cold and 1,950 s at fs_hot, 10,848 s in all against 9,703 s in the run of c36b207, and pattern_fast took 1,695 s.
The model bench took 141 to 162 CPU-seconds a corner by its cpu_s (743 s for the five corners, 130 to 148 s of each in the array search), and its five reruns under the precharge slip 703 s, where the bench on isolated words had taken about 47 s a corner; both run beside the pattern corners and the other planted faults.
The leakage bench of `signoff/logic.toml` took 800 to 866 s of analysis a corner.

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit c36b207, with the controller split into tcam_seq and tcam_core behind logic_switch, exited 0 after 63 minutes 48 seconds of wall time on the 8-core machine, with 21,282 s (355 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`; the machine ran nothing else but one `make curves` and one `duplicates --change` run.
This is over the project's limit of 60 minutes (ci_wall_aim on the pending list).
`signoff/tcam.toml` ended SIGNOFF OPEN on vddp_droop alone, with 48 of 49 items and 6 of 6 faults; `signoff/periph_switch.toml` and `signoff/logic.toml` ended SIGNOFF OPEN on their pending rows, and every other configuration SIGNOFF PASS.
ngspice's analysis time of the pattern bench came to 1,793 s at tt, 2,130 s at ss_cold, 1,804 s at ff_hot, 2,201 s at sf_cold and 1,775 s at fs_hot, 9,703 s in all.
The leakage bench of `signoff/logic.toml` took 824 to 889 s of analysis a corner (4,269 s in all), with its five corners together, after every other configuration, which added about 15 minutes of wall time; `make logic` (the droop chain and both flows) took about 90 s.

A clean-clone run of commit 727b2d0 (the LAT and PRE_B spines widened to 1 um, the rest of the layout identical to a88367b) exited 0 after 55 minutes 42 seconds of wall time, with 14,559 s (243 CPU-minutes) of user time, while it was held to six of the eight cores (`taskset -c 2-7`) and a second clean-clone run, held to the other two, shared the machine.
Every configuration ended as in the run of a88367b below, and the README's figures come from this run.
ngspice's analysis time came to 11,648 s: pattern 8,275 s (1,904 s at sf_cold, the slowest), pattern_fast 1,385 s, standby 858 s, ml_delay 548 s, array_search 175 s.

The run held to two cores (`taskset -c 0,1`, started 11 minutes later on the same commit) had not finished when this page was written: 95 minutes in, it had run the five pattern corners, ml_delay, ml_hold, drivers, column_write, the model benches and the flow, and was running pattern_fast (15 of about 23 CPU-minutes) beside the standby bench's mismatch samples. By the CPU times of the 6-core run, the standby bench, the planted faults and the drawn blocks' configurations need about 20 to 25 minutes more, so a 2-core machine is estimated at 115 to 120 minutes, at CI's limit of 120 (ci_wall_aim on the pending list).

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit a88367b, with every analog block drawn and extracted, exited 0 after 39 minutes 56 seconds of wall time on the otherwise idle 8-core machine, with 14,810 s (247 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`.
`signoff/tcam.toml` ended SIGNOFF PASS with 47 of 47 items and 5 of 5 faults; `signoff/slice.toml`, the configurations of sl_driver (with its layout fault), write_driver, wl_driver, phase_driver and array_footer, and `signoff/tcam_array.toml` ended SIGNOFF PASS; `signoff/periph_switch.toml` ended SIGNOFF OPEN on its pending vddp_droop row.
ngspice's analysis time, as the run logs give it, came to 11,853 s (198 CPU-minutes), without the model benches, which print their own cpu_s:

| Bench | Runs | CPU s in all | Slowest run, CPU s |
|---|---|---|---|
| pattern | 5 corners | 8,414 | 1,922 (sf_cold) |
| pattern_fast | 1 | 1,441 | 1,441 |
| standby | 46 | 860 | 34.0 |
| ml_delay | 50 | 557 | 13.7 |
| faults with an ngspice log (short keeper, word-line clamp) | 15 | 177 | 17.9 |
| array_search (`signoff/tcam_array.toml`) | 5 | 160 | 33.0 |
| ml_hold | 21 | 124 | 7.4 |
| drivers | 5 | 40 | 8.8 |
| column_write | 20 | 26 | 1.5 |
| the six leaf blocks' own benches | 30 | 54 | 6.7 |

The wall time is set by the five pattern corners, which run together for about 32 minutes, and it meets the project's limit of 60 minutes while missing its aim of 30 (ci_wall_aim on the pending list).
Against the run of 18e11b5 below, which shared its machine, the pattern corners took 1,532 to 1,922 s here against up to 3,266 s there.
A 2-core machine was not tried; at 247 CPU-minutes it would need about 125 minutes plus the serial set-up.

### Runs before every block was drawn

A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit 18e11b5, with the standby mode driven by tcam_ctrl and the pattern test's sleep, exited 0 after 61 minutes 10 seconds of wall time on the 8-core machine, with 17,249 s (287 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`.
Both configurations ended SIGNOFF PASS: `signoff/tcam.toml` met 47 of 47 items and caught 5 of 5 faults, and `signoff/slice.toml` passed DRC, LVS, extraction, word_delay and its layout fault.
For its first 50 minutes the four runs of `make shuffled` shared the machine, so twelve ngspice runs shared eight cores, and ngspice's own analysis times, which came to 22,118 s over the benches' run logs and 510 s of the model benches' cpu_s, exceed the user time of the whole run and are not a CPU figure.
The slowest runs were the pattern bench at ss_cold (3,266 s of analysis time) and sf_cold (3,235 s), against its limit of 100 minutes.
By user time the run is as costly as that of e8ed7fe, and it misses the project's budget of 100 CPU-minutes of simulation by a factor of about 2.8.
A 2-core machine was not tried; at 287 CPU-minutes it would need about 144 minutes plus the serial set-up, past CI's 120 minutes.

A clean-clone run of 54632f2, the commit before, exited 2 after 56 minutes 39 seconds: three of the 20 mismatch samples of the standby bench at ss_cold stopped with a collapsed time step once the bench's VSSA load had been cut to 10 fF, so retention_mc gave no value there and signoff ended SIGNOFF FAIL (doc/design_notes.md); every other item of `signoff/tcam.toml` passed, with the same pattern figures as the run of 18e11b5, and `signoff/slice.toml` did not run.


A clean-clone run of `.ci/run` (CI=true, an empty HOME, the specification folder beside the clone) of commit e8ed7fe, with the standby circuits and the standby bench, exited 0 after 44 minutes 13 seconds of wall time on the 8-core machine, with 17,216 s (287 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`.
Both configurations ended SIGNOFF PASS: `signoff/tcam.toml` met 42 of 42 items and caught 4 of 4 faults, and `signoff/slice.toml` passed DRC, LVS, extraction, word_delay and its layout fault.
Nothing else ran on the machine.
ngspice's analysis time, as the run logs give it (the model benches by their cpu_s), came to 16,476 s (275 CPU-minutes):

| Bench | Runs | CPU s in all | Slowest run, CPU s |
|---|---|---|---|
| pattern | 5 corners | 10,018 | 2,364 (sf_cold) |
| standby | 46 (5 corners, ff_hot at 1.08 V, 40 samples) | 1,813 | 61.6 (ss_cold, sample 12) |
| pattern_fast | 1 | 1,669 | 1,669 |
| ml_delay | 50 (10 corner and temperature runs, 40 samples) | 1,364 | 33.1 |
| faults (short keeper, precharge slip, word-line clamp) | 22 | 910 | 49.6 |
| ml_hold | 21 | 383 | 21.1 |
| model | 5 | 184 | 38.7 |
| drivers | 5 | 52 | 12.2 |
| column_write | 20 | 43 | 3.0 |
| model_margin | 3 | 42 | 15.1 |

The project's budget of 100 CPU-minutes of simulation is missed by a factor of 2.75.
The standby bench adds about 2,000 CPU-seconds with its planted fault, and its slowest run took 61.6 CPU-seconds against its budget of one CPU-minute, on a machine with eight runs at once (24.3 s at ff_hot on a lightly loaded one, the TMAX 20 ns run of the comparison above).
A 2-core machine was not tried.
At 287 CPU-minutes of user time it would need about 144 minutes plus the serial set-up, past CI's 120 minutes, unless the CPU seconds of this fully loaded run are inflated by a quarter or more, as the earlier pair of runs suggests (224 CPU-minutes shared, 203 idle).

A clean-clone run of 93c9d68, the commit before, was stopped by hand 21 minutes in, once its standby runs showed transients that had stopped early read as passes (doc/design_notes.md); it gave no verdict.

### Runs before the standby circuits

A clean-clone run of `.ci/run` of commit 3f9901c exited 0 after 46 minutes 37 seconds of wall time on the 8-core machine, with 13,462 s (224 CPU-minutes) of user time from `/usr/bin/time -v bash .ci/run`.
Both configurations ended SIGNOFF PASS.
For its first 25 minutes the four runs of `make shuffled` shared the machine, so twelve ngspice runs shared eight cores and the CPU seconds below are high by an unknown share.
ngspice's analysis time, as the run logs give it (the model benches by their cpu_s), came to 15,075 s:

| Bench | Runs | CPU s in all | Slowest run, CPU s |
|---|---|---|---|
| pattern | 5 corners | 10,598 | 2,389 (ss_cold and sf_cold) |
| pattern_fast | 1 | 1,512 | 1,512 |
| ml_delay | 50 (10 corner and temperature runs, 40 samples) | 1,495 | 41.2 |
| model under the planted precharge slip | 5 | 559 | 269.6 |
| ml_hold | 21 | 413 | 27.1 |
| model | 5 | 193 | 42.8 |
| ml_delay under the planted short keeper | 10 | 148 | 16.0 |
| drivers | 5 | 60 | 15.1 |
| column_write | 20 | 54 | 4.5 |
| model_margin | 3 | 43 | 15.1 |

The project's budget of 100 CPU-minutes of simulation is missed by a factor of 2.5.
The pattern benches grew from 7,298 to 12,110 CPU-seconds with the steps that run every pattern at 1.08 V, and the model bench with its three more extracted words.
A 2-core machine was not tried; at 224 CPU-minutes it would need at most about 112 minutes plus a few minutes of serial set-up, and less in so far as the CPU seconds of this shared run were inflated, so CI is expected to fit its 120 minutes there, with little margin.
The pattern benches have limits of 80 and 60 minutes, about twice their slowest runs.

A second clean-clone run, of commit baa3dd5 (documentation only after 3f9901c), on an otherwise idle machine exited 0 after 39 minutes 56 seconds, with 12,166 s (203 CPU-minutes) of user time and 11,809 s (197 CPU-minutes) of ngspice analysis, 9,832 s of it in the pattern benches; both configurations ended SIGNOFF PASS.
On a 2-core machine that is about 101 minutes plus the serial set-up, an estimate that was not run.

### Earlier runs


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
