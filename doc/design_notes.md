# Design notes

Each entry records a failure met while designing the macro, its cause and the fix.

## Word supply lost on long instance lines

The first array netlist left every word without a supply.
ngspice replaces a node name that equals a `.param` name (here `vdd`) when the node stands at position 100 or later on an X line, and `tcam_word` had its supplies at positions 104 and 105.
The words now take their supplies and control nets ahead of the 96 column nets, so no supply stands past position 100 on any instance line.

## Operating point of the whole macro

The operating point of the full array did not converge in ten minutes of gmin stepping.
The pattern decks start the transient with `uic` instead, from the data and mask states that `.ic` sets, with SEARCH high so that every latch is transparent, and give the macro 4 ns to settle before the first operation.
