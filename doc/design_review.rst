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
     - Not built yet: the planted faults are on the pending list.
   * - R4
     - A slice drawn with a spacing error or swapped stack gates passes a configuration of kind models, which runs no DRC or LVS.
     - serious
     - A second configuration of kind analog lists the drawn slice and stage and carries the layout fault.
     - Not built yet: the layout and ``signoff/slice.toml`` are on the pending list.
   * - R5
     - A highest-index-first controller passes every transistor row if the checker keeps encoding MATCH itself.
     - moderate
     - Once the controller drives the bench, errors compares its own ADDR, HIT and VALID.
     - Not built yet: the controller is on the pending list.
       Until then the checker encodes MATCH, and the pattern holds several multiple matches.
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
     - Not built yet: the rule stands in the controller's entry on the pending list, with its bench case.
   * - S3
     - VALID can be read as a level or as a strobe, and a level repeats one result over later writes and idle operations.
     - moderate
     - VALID is high for exactly one operation for each completed search, and low after writes and idle operations.
     - Not built yet: controller bench case search, write, idle, search.
   * - S4
     - No port shows which clock edge accepts a request, so a request held for one clock can be missed, and a write and a search together are undefined.
     - moderate
     - The controller gets a READY output, high in the clock whose closing edge samples requests and data.
       A write wins over a simultaneous search, which must be held until it is accepted.
     - Not built yet: controller bench case.
