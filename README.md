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

RESULTS_TABLE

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

`make test` netlists the xschem cells, runs the unit tests, prints `signoff/pending` and then runs `signoff run signoff/tcam.toml`.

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
| tcam_slice4 | SPICE | 4 x (BL BLB MBL MBLB SL SLB), WL ML EVAL VDD VSS | four cells on one match line, with their wire loads |
| ml_stage | SPICE | ML PRE_B LAT SO MATCH VDD VSS | precharge, keeper and sense of one match line |
| tcam_word | SPICE | WL EVAL PRE_B LAT ML SO MATCH VDD VSS, 16 x (BL BLB MBL MBLB SL SLB) | four slices on one stage, the sense stage at the bit 0 end |
| tcam_array | SPICE | KEY, DIN, CIN, SEL (16 each), SEARCH WRITE, MATCH (16), VDD VSS | 16 words with 16 search-line drivers, 16 write drivers, 16 word-line drivers and the phase driver |

The leaf cells are in `cells/` and are netlisted by `make cells`.
The hand-written levels in `spice/` carry the estimated wire loads at 0.2 fF per um, one capacitor per net segment, and the phase nets run through an estimated spine and row resistance to each word.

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
