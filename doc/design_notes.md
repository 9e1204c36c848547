# Design notes

Each entry records a failure met while designing the macro, its cause and the fix.

## Word supply lost on long instance lines

The first array netlist left every word without a supply.
ngspice replaces a node name that equals a `.param` name (here `vdd`) when the node stands at position 100 or later on an X line, and `tcam_word` had its supplies at positions 104 and 105.
The words now take their supplies and control nets ahead of the 96 column nets, so no supply stands past position 100 on any instance line.

## Operating point of the whole macro

The operating point of the full array did not converge in ten minutes of gmin stepping.
The pattern decks start the transient with `uic` instead, from the data and mask states that `.ic` sets, with SEARCH high so that every latch is transparent, and give the macro 4 ns to settle before the first operation.

## EVAL rose two delay units after PRE_B

The first phase logic made EVAL the AND of the request delayed by one and by two units, so EVAL rose two units after PRE_B.
The unit delay changes by about 1.3 times between ff_hot and ss_cold, so that gap could not stay within 100 to 300 ps at both.
EVAL now follows the request delayed by one unit, and LAT rises one unit after EVAL.

## Wide single-finger PMOS lost drive

A 24 um PMOS drawn as one finger gave 134 uA/um in the kit model instead of about 205 uA/um.
Every device wider than 4 um is now split into fingers of 4 um or less with `ng`, and the bench loads are fingered the same way.

## Sense delay at ss_cold

With a 1.2 um / 0.3 um sense inverter the single-bit mismatch took 1.59 ns at ss_cold, over its 1.5 ns budget.
Skewing the inverter further barely moved its trip (about 0.58 VDD), but a 2.4 um / 0.2 um inverter charges SO faster and brought the delay to 1.48 ns.
Most of what remains is the four-high compare stack of the cell, about 1.0 ns for the match line to reach the trip, so a wider stack is the next step if the delay grows.

## Well taps drawn as buried layer

The first slice layout extracted every pmos as a pnpMPA.
Magic's IHP types `ntap` and `ptap` are the taps of special wells: Magic writes nBuLay (32/0) over any NWell that holds an `ntap`, and SUBCUT (40/0) under a `ptap`, and reads a pdiff island in nBuLay back as a pnp.
The plain taps are `nsd` with `nsc` contacts in the NWell and `psd` with `psc` contacts in the substrate, and the layouts now use those.

## Layout runs that added to the last one

A Magic script that loads its top cell by name reads the .mag file of the last run if there is one and draws on top of it.
A fault that moved the keeper left the old keeper in place, and the stage extracted a wrong device.
Each layout script now deletes its own top-level .mag files before it loads them.

## Stored nodes unreachable through the word level

With the drawn slice in `signoff/tcam.toml`, ml_delay and ml_hold stopped with an `.ic` syntax error.
The extracted slice is flat and names the stored nodes of its cells `xc0_d`, `xc0_db` and so on, and signoff rewrites a schematic path such as `v(xs0.xc0.d)` to that name only for a block that the deck itself instantiates, not for one inside the included `tcam_word`.
The word-level decks and the pattern stimulus now name the extracted nodes directly (`v(xa.xs0.xc0_d)`), which the labels in the slice's top cell keep stable.
`benches/slice_word.sp` instantiates the slices itself for the same reason.

## Match line on the extracted slice

The extracted match line runs beside EVAL on Metal3, so EVAL's edges couple onto it.
A matching line ends its 5 ns evaluate about 30 mV above the supply, and a discharged line dips about 100 mV below ground when EVAL falls.
The single-bit-mismatch delay grew from 0.76 to 0.95 ns at tt and from 1.42 to 1.78 ns at ss_cold, against the 3.0 ns limit, with the wiring and this coupling.

## Idle current of the pattern test still settling

Runs with a cheaper step setting of the pattern bench kept every figure within 2 % except the leakage, which moved by 2.5 to 4.4 %.
The 5 ns leakage window, 15 ns into the idle operations, held a settling tail rather than steady leakage.
Cause: evaluate discharges the stack nodes of every compare path, and in the idle they charge again through off devices, so the supply current falls as about 1/t.
With the extracted core at tt, the current a bit was 1.97 nA 20 ns into the idle, 0.44 nA at 100 ns, 0.29 nA at 200 ns and 0.21 nA at 400 ns; a fit of I0 + A/t to the last two gives a steady 0.13 nA.
At 20 ns the tail depends on how finely the last operation is resolved (3.5 % between the two step settings at tt and ss_cold), and from 100 ns on the two agree within 0.5 %.
Fix: the pattern benches idle for 400 ns after the last operation and take the leakage from its last 5 ns, and the idle runs on gear with large steps, so the longer idle costs about 2 % more iterations.
The figure is still above the steady leakage at tt, where the tail is large beside a small steady current.

## Second search slower than the first

An ml_delay of one word with one search after the operating point gave 0.910 ns at tt, against 0.951 ns for the same search in the earlier two-word bench, where it came after a matching search.
Cause: a matching search leaves the stack nodes at other levels than the operating point does, and the next mismatching search is about 4 % slower (0.950 ns in a one-word run with a matching search first).
Fix: each of ml_delay's two transients runs a matching search first and measures the second search, which also checks that MATCH stays high through the matching one.

## Unknown write data reported by Icarus

The first run of the controller bench failed every write with "testbench requested a write with unknown data", although waddr, din and cin were all known.
Icarus 13 returns 1 from `$isunknown` on some concatenations wider than 32 bits, such as the 36-bit `{waddr, din, cin}`, while the 32-, 48- and 64-bit concatenations that were tried return 0.
The bench now tests each signal with its own `$isunknown`, and every other unknown check takes one signal of 16 bits or fewer.
## Reset recovery at the falling-edge registers

The first flow run of tcam_ctrl missed recovery by 0.54 ns at the slow corner.
Cause: rst_n had the 1.0 ns input delay of the other user inputs, but it is checked at the falling-edge registers half a period after the rising edge that releases it.
Fix: rst_n is given 0.3 ns, the delay of a synchroniser register next to the block.

## Half-period paths into the falling-edge registers

At the slow corner the paths from second_half and MATCH into the falling-edge registers (KEY, DIN, CIN, SEL, addr, hit, valid) missed setup by up to 0.35 ns, and repair_timing could not recover them.
Cause: the enable of 64 registers and the priority encoder of MATCH need about 1.3 ns after the clock, against 0.96 ns in half of the 2.5 ns period.
Delaying the clock of each falling-edge register with sg13g2_dlygate4sd1_1 cells after the tree moved slack from the output ports to these paths, but the block still missed by 17 ps on the addr outputs, because the path into such a register and the one out of it to a port share one period.
Fix: tcam_ctrl decodes the launch at the rising edge that accepts the request, into the flags launch, launch_key and launch_data and a one-hot sel_hold, so each falling-edge register sees one flip-flop and a multiplexer.
The result registers (addr, hit, valid) moved to the rising edge that ends the first half, where LAT is still low, which gives the encoder and the output ports a whole period each.
The flow then met both corners with no skew (0.108 ns at slow, 0.093 ns at fast), and the skew step was removed.

## insert_buffer crash on a clock pin

insert_buffer with -load_pins on a clock pin of the routed tree ended the CTS stage with signal 11 while it made up a name for the new cell.
Fix: the skew step passed -net with -buffer_name and -net_name; that step was removed later, when tcam_ctrl met timing without skew.

## Controller outputs that never moved in co-simulation

The first co-simulated pattern run wrote nothing and found no match: every output of tcam_ctrl stayed low, although the clock and requests reached it.
Cause: ngspice's Icarus shim keeps one 32-bit word a port, so in a 72-bit input vector and a 73-bit output vector every bit above bit 31 was lost, the clock and reset among them.
A test module showed it directly: a 32-bit port passed a register's output, a 33-bit port did not.
Fix: `rtl/tcam_ctrl_cosim.sv` splits each direction into fixed words of at most 32 bits (in_0, in_1, in_2 and out_0, out_1, out_2), in the same order as the deck's node lists.

## Step control dropped with the controller in the deck

With tcam_ctrl in d_cosim, ngspice printed "Reducing trtol to 1 for xspice 'A' devices" and ignored the pattern bench's trtol of 10 or 7, which set its cost.
Fix: the deck sets the control variable xtrtol to the same value, which ngspice takes in place of its reduction ("Override trtol to 10").
The reset of tcam_ctrl is held across its first clock edges in the bench, because an asynchronous reset input that starts low gives the co-simulation no falling edge to act on.

## Model 28 % faster than the extracted line

The first model started ML at VDD and took the sense delay from the stage driven by ideal ML ramps, and gave 0.69 ns at tt against 0.96 ns for the extracted word.
Cause: the PRE_B and EVAL edges lift the floating line to about 1.35 V before it falls, SO couples back onto ML through the sense and keeper gates once it rises, and below the trip the search-line devices of the matching bits join their inner nodes to ML, so the slices alone hold about 51 fF there, more than the whole line above the trip (38 fF).
An ideal ramp source hides the last two.
Fix: the model starts from the level that the floating word reaches after the edges, and the sense table comes from the stage on the slices' capacitance below the trip with constant current sinks.
That left the model 6 to 8 % fast at every corner, because a mismatching stack first discharges its own inner nodes and draws its settled current only 45 to 105 ps after EVAL crosses mid-supply.
The bench now measures the charge that one stack leaves on ML while it turns on, and the model starts the stack that charge over its current later, which brought every corner within 2 %.

## C_ML from a ramp past the trip

A C_ML ramp that ran on to 200 mV below the trip gave 41.9 fF at tt instead of 38.0 fF from VDD to the trip.
Cause: SO lags the ramp, so on the rising leg SO falls and the keeper turns back on where the falling leg still had them low and on, and the two legs no longer mirror.
Fix: C_ML comes from a ramp that turns at the trip, and the capacitance below the trip from a second ramp with the stage's own current taken out.

## Margin sweep that stopped above VDD

The first margin bench gave a mean margin of 615 mV at ff_hot against 557 mV from the model bench.
Cause: its keeper sweep ended 50 mV above VDD, and the interpolation held the keeper current there constant, while the kicked line starts 175 mV above VDD, where the keeper returns several times that current to VDD.
Fix: every keeper sweep runs to 250 mV above VDD, and the model refuses a sweep that ends below the precharged level.

## Time step collapsed in writes at ss_cold

The co-simulated pattern bench at ss_cold stopped with "Timestep too small" (a step of 1.25e-21 s) about 1 ns into the write of word 7 at trtol 10, and into the write of word 4 at trtol 14, while tt ran through at both.
The bench then took trtol 7, which ran the project's own pattern at every corner, but a shuffled pattern showed that this only moved the collapse (next entry).
A run that stops this way is void in signoff, and the deck's `resume` after it started a second transient without its controller ("This VVP simulation has already run"), so such a run never passed.

## Time step collapsed at the cell flip of a write

A shuffled pattern (`tests/cases/pattern_shuffled_1.txt`) stopped with "Timestep too small; cause unrecorded" at sf_cold on trapezoidal steps at trtol 7, 87.47 ns into the run, in the write of word 8.
Every failure met since lay 1.39 to 1.49 ns after WRITE rose in a write at ss_cold or sf_cold, where the word line has risen and the written cells flip: gear at trtol 14 (37.47 ns, the write of word 0), gear at trtol 14 with the Sparse solver (27.46 ns), gear at trtol 1000 (16.64 ns) and gear at trtol 100 with reltol 1e-4 (67.49 ns).
A run that saved every node showed that the last accepted step, 100 ps long, carried 14 mask cells of the written word through their flip at once (CB from 0.98 V to about 0.25 V), and that no controller bridge, MATCH output or driver input moved there.
Runs that changed only the stored-state probes to a continuous form or raised the Newton limit itl4 from 10 to 50 stopped at the same time after the same number of iterations, so neither the probes nor the Newton limit take part.
Cause: the truncation-error control, set by the product of trtol and reltol, lets one step take a whole row of cells through the regenerative flip of a write, and from the state it lands in no later time point is accepted.
The flip is sharpest where the NMOS access devices are slow against the pull-ups (1.08 V, -40 C), so the collapse met ss_cold and sf_cold only, and whether a given write fails depends on where the steps happen to fall, so it moved with the pattern, the corner and the setting.
Trapezoidal steps also ring point to point on the stiff outputs of the controller's buffers (120 sign changes on `ready` in the first 32 ns at tt, against 10 with gear), which overshoot to 1.263 V.
Fix: the decks run gear through the operations, at trtol 4 (with reltol 1e-3) below 1.14 V and at trtol 10 above, and quit at a failed analysis instead of resuming.
Runs with trtol × reltol of 1e-2 or more collapsed, and at 4e-3 shuffled_1 at sf_cold and shuffled_2 at ss_cold ran with 0 errors, at about 1.6 times the iterations of trapezoidal steps at trtol 7 (doc/simulation_cost.md).

## Planted precharge slip voided the model run at fs_hot

In the first CI run with the precharge fault, the model bench stopped at fs_hot with "precharged level 0.1875 V is outside VDD - 50 mV to VDD + 300 mV", so model_delay_k1 gave no value there and signoff's faults check failed although the four other corners reported the 5 ns window.
Cause: with the precharge gate on SO the line never charges at fs_hot, and the model took a low starting level for a garbled characterisation.
Fix: the model refuses only a starting level outside 0 to VDD + 300 mV, and a line that starts at or below the trip reports the window as its delay, so the slip fails the row at every corner (5 ns at fs_hot in one run with the patch).

## Leakage that counted logic

The pattern bench's leakage held the current of the controller's 73 output buffers and the 16 MATCH load inverters, which are logic, while the controller's own cells were not counted at all.
Fix: the buffers and inverters run from a supply of their own (`vddl`), leakage_na_per_bit reads the analog macro alone, logic_leakage_na prints their current beside it, and the flow reports the controller's leakage from its power analysis at both corners.

## Digital sources into the co-simulated controller

Driving the controller's clock, requests and data from a d_source instead of PWL sources and threshold bridges saved about 10 % of the iterations (no analog breakpoints at the clock edges), but two of three runs stopped with "time reversal in Icarus Shim VPI".
Cause: an event from the d_source reaches the co-simulation at its exact time, and when the analog step that reached it is then rejected, ngspice backs up to an earlier time, which the Icarus shim cannot follow.
The bench keeps the PWL sources and bridges.

## Gate leakage of the MOS decoupling and delay loads

The first periphery switch decoupled VDDP with a 10 x 2 um NMOS capacitor a word, and the footer's lift pulse was stretched by two 1 x 1 um NMOS gate loads.
At ff_hot the NMOS capacitor leaks about 100 nA through its gate while awake (1.6 uA over the array, 6 nA a bit), and the two delay loads made up 5.5 of the footer's 13 nA while asleep.
Fix: the decoupling is a kit MIM capacitor (14 x 14 um, about 0.3 pF a word), which has no gate to leak through, and the pulse is set by a 4 um long PMOS in the middle inverter of the delay chain.

## VSSA that never settled in the standby bench

With a 0.5 um long lift device, VSSA of a sleeping word at ff_hot was still rising at 0.21 V after 2 us (C dV/dt 0.44 nA a bit), and with a 0.13 um one and three clamp diodes it overshot to 0.51 V and was still falling.
Cause: near its settled level VSSA relaxes with the time constant of its capacitance against the slope of the clamp and cell currents, about 0.5 us at ff_hot and about 2 us at fs_hot, so only a lift that lands close to the settled level settles within a short bench.
Fix: two clamp diodes in series, a 0.15/0.25 um lift device, and 6 us of standby in the bench, which settles below 0.1 nA a bit at ff_hot and fs_hot at both 1.32 and 1.08 V.
The bench's standby steps were set from a comparison of TMAX 10 and 20 ns at ff_hot, which agree to four digits in every figure (doc/simulation_cost.md).

## Aborted standby transients read as passes

In the first clean-clone run with the standby bench, four of the 20 mismatch samples at ss_cold stopped 1.8 to 2.1 ns into the transient with "Timestep too small" on STBY_P, while the supplies, VDDP and the MIM capacitors rose together from the `uic` start.
The deck went on to measure the few points it had and printed 0 state errors, so a run that never slept would have passed retention_mc.
Fix: the bench starts from an operating point with the stored states held by `.ic`, as ml_delay does, and quits with an error when a transient ends before its stop time.
All 21 runs at ss_cold (nominal and 20 samples) then ran to the end with 0 state errors.

## VSSA load of the standby bench counted twice

The first pattern run that slept showed every word's VSSA at 0.34 V at tt and 0.32 V at ss_cold, where the one-word standby bench gave 0.235 and 0.178 V, so the bench's supply across the sleeping cells is about 0.13 V too generous at the cold corners.
Cause: the bench adds 100 fF to the word's VSSA as the rail wiring and the array's share of an estimated 2 pF, while the extracted slices already carry the Metal3 rail (about 15 fF a slice) and the array has no other VSSA wiring, so the footer's lift pulse charges a word of the array to a higher level than in the bench.
With the load cut to 10 fF, the bench's VSSA came within a few millivolts of the array's at ss_cold and every standby row stayed met at the five corners, but in the clean-clone run of 54632f2 three of the 20 mismatch samples at ss_cold (7, 11 and 12) stopped with "Timestep too small" about 2.9 ns after STBY_A rose, as the lift pulse ends, and the same samples stopped at trtol 1 and 0.1.
Not fixed: the bench keeps 100 fF, which runs every sample, and the rows array_vssa_floor and array_vssa_ceiling on the pattern bench hold the array's own VSSA at every corner (0.753 V of headroom at ss_cold against 0.902 V in the standby bench), without mismatch.
The collapse is on the pending list as standby_array_load.

## Pattern test stalled in the VDDP ramp

With every driver extracted, the pattern test stopped with "Timestep too small" 1.6 ns into the transient at tt and 2.1 ns at ss_cold, before the first operation.
Cause: the deck starts with `uic`, so VDDP and the sixteen MIM capacitors start at 0 V and charge through the headers while STBY_P settles from the controller's buffers, and the step grew to 0.26 ns across that ramp and then collapsed.
With the schematic phase driver, write driver or switch in place of its layout the same start ran, so the collapse depends on the extracted capacitances and not on a fault of one block.
Fix: the pattern decks start with VDDP at VDD by `.ic`, as it is after any wake, and both corners then ran past the first operations.

## Footer's lift pulse stretched by its own wiring

The first drawn array_footer left only 0.47 V across the sleeping cells at ss_cold against the 0.6 V row, where the schematic footer leaves 0.72 V.
Cause: 2.7 fF of wiring on the slow node of the delay chain (behind the 0.15/4 um PMOS) stretched the lift pulse from 3.4 to 4.6 ns, so the lift device overcharged VSSA.
Fix: the delay stages were placed again and the third stage's output rerouted, which gives 0.628 V at ss_cold, still the thinnest margin of the footer's row.

## Implant notch between abutted write drivers

Two write drivers side by side failed the kit's DRC where their precharge devices of different widths met, because the pSD outlines left a notch at the shared edge.
Fix: the right half of the tile is drawn as the mirror image of the left, so the same device faces the same device across every edge.

## Stage and slice never drawn side by side

The stage and the slices had been checked apart, and the word of the first array layout failed DRC where they met, because the stage's n-well reaches its right edge 0.155 um from the first slice's access device, and where words were stacked, because the stage's ground taps sat against the n-well of the word below.
Fix: the slices stand 0.2 um off the stage, with the match-line track, the rails and the upper n-well bridged across the gap, odd words are mirrored, and the stage's ground rail is centred on its bottom edge, so that two mirrored words share it contact for contact.
With this stage and every other block drawn, ml_delay at ss_cold reads 2.114 ns against 2.088 ns before, and the model's C_ML 40.448 fF against 40.451 fF.

## Drivers bench without an operating point at ss_cold

With the drawn drivers extracted, the drivers bench stopped at ss_cold before its transient: gmin stepping, true gmin stepping and source stepping all failed on its operating point, with the stored states held by `.ic`.
Fix: the bench shunts every node to ground with 1 Tohm (`.option rshunt=1e12`), which converged at every corner; 1 pA a volt moves none of its edges, and the bench reads no leakage.
The schematic drivers had converged without it, and no other bench needed it.

## Array model lost a word written as sleep rose

With the controller split, the controller bench lost word 3 in the case "sleep raised together with a write", and MATCH went unknown after "sleep raised together with a search".
Cause: WRITE and SEARCH now reach the array through the sequencer's isolation gates, so they fall one simulation step after STBY_P rises on the same edge, and the array model took the still-high WRITE with the periphery off as a write with no supply.
In silicon the same edge ends the operation and starts the header's turn-off; the pattern test runs its entry at transistor level, but after an idle, not with a request taken at the first entry edge.
Fix: the array model reads its write and supply events once the step has settled (`#0`), so that it sees both edges of one clock edge together, as it did before the split.

## Core timing with the header's droop

With the late derate taken from a chain of kit cells at a static 60 mV below 1.08 V, tcam_core closed at 100 MHz operation, but the drawn header drops VDDL by up to 153 mV at ss_cold in the 300 ps burst of a clock edge, so that derate did not cover it.
Fix: the droop chain now runs on VDDL behind the extracted header under the core's current bursts, launched 50 ps into a burst, against the same chain on VDD, which gives a slowdown of 1.38 at -40 C and a late derate of 1.45.
With it the core's output `full` missed its 1.4 ns budget toward tcam_seq by 0.16 ns, a budget set for tcam_seq timed at 200 MHz operation.
Both blocks are now timed at 100 MHz operation with about half of the period on each side of the boundary (core outputs settled by 2.4 ns), and both meet setup and hold at both corners.

## Controller standby above its budget

The first routed tcam_seq drew 1.06 uA asleep at ff_hot in the leakage bench, and with the switch's 0.07 uA the controller came to 1.13 uA against 0.85 uA.
Cause: beyond its seven flip-flops the flow had added a buffer on every output port, eight hold buffers on the isolated feed-throughs to addr, hit and valid, and a buf_16 on STBY_L, 62 cells in all, and each LV cell leaks tens of nanoamperes at ff_hot.
Fix, in part: tcam_seq's ports are no longer buffered, it is mapped for 100 MHz operation, and the hold budgets across the boundary were widened (tcam_core holds its outputs for 0.15 ns, tcam_seq for 0.05 ns), so it is 47 cells with a buf_8 on STBY_L and draws 0.81 uA, 0.88 uA with the switch.
Loading STBY_L with 2 pF for a stronger driver kept the buf_8, added three buffers and gave 0.92 uA, so the 1 pF load stays; the row stands on the pending list.
The weaker STBY_L driver slowed VDDL's ramp at ss_cold from 9.2 to 11.4 ns, past one operation at 100 MHz, which is on the pending list too.

## Model 17.8 % faster than the drawn array's match line

The model gave 1.01 ns for a single-bit mismatch at tt, while the same word in the drawn array, searched after a search with another key, took 1.23 ns (17.8 %), and at ss_cold the words with 2 to 16 mismatching bits were 16 to 21 % slower than the model.
Cause: the stage's precharge device, keeper and sense inverter, the search-line drivers and the phase driver run from VDDP behind the sixteen 3/0.5 um headers, and VDDP is 1.12 V at tt when EVAL crosses mid-supply and falls to 1.06 V before SO rises, so the sense trip, the keeper, EVAL's level on the stacks and the search lines' level are all lower than the model took them.
The model bench characterised the stage on VDD and compared the model with isolated extracted words whose stage and 500 ohm PWL phases sat on the same ideal supply, so the model and its reference shared the omission and agreed within 2 %.
The single-bit delay that array_search gave at the cold corners was no reference either (next note).
Fix: the model bench now simulates the drawn array as the macro runs it, every input through a kit buffer, from VDDP and every match line settled, and measures ten words (both compare paths at 1, 2, 4, 8 and 16 mismatching bits) in searches that each follow a search with the other key.
The model's dc, C_ML and sense decks then run the stage, the search lines and the phase edges at VDDP's mean from EVAL at mid-supply to the single-bit word's SO at mid-supply in that search (1.089 V at tt, 1.010 V at ss_cold), which brought the single-bit words within 7.0 % at every corner (ff_hot the largest) and every word within 12.3 % (8 bits at ss_cold).
The words with several bits stay the farthest apart at the cold corners, because VDDP reaches its lowest 0.3 to 0.6 ns after EVAL crosses mid-supply and a short discharge sees less than the mean over the single-bit one.
The first array deck started VDDP at VDD by `.ic`, but VDDP fell to 0.3 V within 50 ps and was still 10 % low 5 ns later at ss_cold, because the kit's MIM capacitor holds its plate behind a series resistor, whose inner node `uic` starts at 0 V; the deck now starts those plates charged too, and VDDP is within 0.4 % of VDD when the first search rises.

## Drawn array's delay measured before its line was precharged

array_search gave 1.67 ns at ss_cold and at sf_cold for word 15, while the model bench's array words with one bit took 2.23 ns at ss_cold.
Cause: the deck raised SEARCH 3 ns after its `uic` start, and the kit's MIM plates behind VDDP start at 0 V there, so at ss_cold VDDP stood at 0.77 V, EVAL already at 0.67 V and ML15 at 0.69 V when SEARCH rose; the line was never precharged, and the shorter discharge read as a faster search.
Fix: SEARCH rises at 10 ns, when VDDP and every match line are within 0.3 % of VDD at ss_cold (1.6 % at 8 ns), and the deck exits with no figure unless VDDP and all sixteen lines are within 1 % of VDD then; word 15 takes 2.23 ns at ss_cold and 1.76 ns at sf_cold in the CI run of 6e6c40f, within the 3.0 ns limit.
