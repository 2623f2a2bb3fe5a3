# idom_xor2_1 beside the kit's sg13g2_xor2_1

Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`).
Commit: ef8810b.

## Speed aim: input slew 0.0966 ns, load 0.0234 pF (table entry 1,1 of both 7x7 axes, the kit's table point)

The aim of issue 6 with its verdict (written here; `make compare` does not stop on it, an aim not met is a row of UNMET.md).  Ours: build/char/<corner>/idom_xor2_1/results.json; the data->output rise delay of every data pin to every output (Y, Y_N; each pin's worst over the outputs is the one judged) and so of every data pin (every input with a data arc in the description: A, A_N, B, B_N; the worst named, the first in that order on an exact tie), the clock arcs, and each data pin's Liberty `capacitance`, which char/liberty.py writes as the mean of the measured rise and fall pin capacitances.  Kit: its Liberty of the same corner: the worst arc is the largest cell_rise or cell_fall value at this entry over every timing group of its output pin; its data-pin capacitance is the least `capacitance` over its input pins (the strict choice: ours must not exceed any of its pins).  Leakage: ours the mean over our leakage states, the kit's its cell_leakage_power.

idom_xor2_1 is a footed dual-rail domino cell (Y = CLK & ((A & B_N) | (A_N & B)); Y_N = CLK & ((A & B) | (A_N & B_N))): Y and Y_N are precharged low (CLK low) and only rise in evaluation (CLK high), exactly one of them once every input pair (A/A_N, B/B_N) has arrived; they fall only on the CLK fall.  An input may rise during evaluation (the data arcs measure that), but any change that would lower an output (an input falling) must happen in precharge.  sg13g2_xor2_1 is a static cell (X = (A^B)): its output follows its inputs both ways at any time, and it takes single-rail inputs (one pin per signal) where idom_xor2_1 takes a pair per signal.

### typ_1p20V_25C

| data pin | idom_xor2_1 data rise -> Y rise | idom_xor2_1 data rise -> Y_N rise | Liberty capacitance |
|---|---|---|---|
| A | 0.1201 ns | 0.1198 ns | 2.958 fF |
| A_N | 0.1201 ns | 0.1195 ns | 2.884 fF |
| B | 0.1164 ns | 0.1162 ns | 2.507 fF |
| B_N | 0.1168 ns | 0.1157 ns | 2.917 fF |

| figure | idom_xor2_1 | sg13g2_xor2_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, A_N: 0.1201 ns | A -> X cell_rise (positive_unate, when !B): 0.2418 ns |
| CLK rise -> Y rise (evaluation) | 0.1313 ns | - |
| CLK fall -> Y fall (precharge) | 0.3688 ns | - |
| CLK rise -> Y_N rise (evaluation) | 0.1302 ns | - |
| CLK fall -> Y_N fall (precharge) | 0.3660 ns | - |
| data-pin capacitance | largest, A: 2.958 fF | least over the input pins, B: 5.136 fF |
| area | 45.3600 um2 | 14.5152 um2 |
| leakage | 442.5 pW (mean of 18 states) | 184.8 pW (cell_leakage_power) |

Aim: data->output worst <= 0.5 x the kit's worst arc (0.1201 ns vs limit 0.1209 ns; ratio 0.497: passes) and largest data-pin capacitance <= the kit's (2.958 fF vs 5.136 fF: passes).  Verdict: **met**.

### slow_1p08V_125C

| data pin | idom_xor2_1 data rise -> Y rise | idom_xor2_1 data rise -> Y_N rise | Liberty capacitance |
|---|---|---|---|
| A | 0.1780 ns | 0.1776 ns | 2.858 fF |
| A_N | 0.1781 ns | 0.1772 ns | 2.784 fF |
| B | 0.1647 ns | 0.1645 ns | 2.430 fF |
| B_N | 0.1653 ns | 0.1636 ns | 2.839 fF |

| figure | idom_xor2_1 | sg13g2_xor2_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, A_N: 0.1781 ns | A -> X cell_rise (positive_unate, when !B): 0.3621 ns |
| CLK rise -> Y rise (evaluation) | 0.1946 ns | - |
| CLK fall -> Y fall (precharge) | 0.5800 ns | - |
| CLK rise -> Y_N rise (evaluation) | 0.1930 ns | - |
| CLK fall -> Y_N fall (precharge) | 0.5757 ns | - |
| data-pin capacitance | largest, A: 2.858 fF | least over the input pins, B: 4.839 fF |
| area | 45.3600 um2 | 14.5152 um2 |
| leakage | 2689.4 pW (mean of 18 states) | 861.6 pW (cell_leakage_power) |

Aim: data->output worst <= 0.5 x the kit's worst arc (0.1781 ns vs limit 0.1810 ns; ratio 0.492: passes) and largest data-pin capacitance <= the kit's (2.858 fF vs 4.839 fF: passes).  Verdict: **met**.

## The closest arcs side by side (reported, not gated)

The two cells differ in kind: sg13g2_xor2_1 is a static cell (X = (A^B)); idom_xor2_1 is a footed dual-rail domino cell (Y = CLK & ((A & B_N) | (A_N & B)); Y_N = CLK & ((A & B) | (A_N & B_N))) whose outputs rise in evaluation (data or CLK) and fall only on the CLK fall (precharge); its arcs below are those to Y, the first output.  The closest arcs are set side by side; they are not the same function.

### typ_1p20V_25C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_xor2_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_xor2_1, kit Liberty | sg13g2_xor2_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A rise, Y rise, B_N=1 A_N=B=0; kit: A rise, X rise, B=0) | 0.2133 ns | 0.5414 ns | 0.5406 ns |
| kit: A fall -> X fall (B=0) | - | 0.3260 ns | 0.3231 ns |
| CLK rise -> Y rise (evaluation) | 0.2294 ns | - | - |
| CLK fall -> Y fall (precharge) | 0.7064 ns | - | - |
| leakage, mean of states | 442.5 pW (18 states: 9 patterns x CLK low/high) | 184.8 pW (cell_leakage_power) | 175.0 pW (mean of 4 states) |
| area | 45.3600 um2 | 14.5152 um2 | - |

### slow_1p08V_125C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_xor2_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_xor2_1, kit Liberty | sg13g2_xor2_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A rise, Y rise, B_N=1 A_N=B=0; kit: A rise, X rise, B=0) | 0.3159 ns | 0.8239 ns | 0.8162 ns |
| kit: A fall -> X fall (B=0) | - | 0.4998 ns | 0.4905 ns |
| CLK rise -> Y rise (evaluation) | 0.3385 ns | - | - |
| CLK fall -> Y fall (precharge) | 1.0864 ns | - | - |
| leakage, mean of states | 2689.4 pW (18 states: 9 patterns x CLK low/high) | 861.6 pW (cell_leakage_power) | 854.0 pW (mean of 4 states) |
| area | 45.3600 um2 | 14.5152 um2 | - |

Our figures: build/char/<corner>/idom_xor2_1/results.json, the values that char/liberty.py writes into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated figures: char/compare.py, ngspice 45, linear ramps of slew/0.6, 50 % thresholds, gmin 1e-15.
