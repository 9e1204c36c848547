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
