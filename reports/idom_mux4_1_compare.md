# idom_mux4_1 beside the kit's sg13g2_mux4_1

Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`).
Commit: ef8810b.

## Speed aim: input slew 0.0966 ns, load 0.0234 pF (table entry 1,1 of both 7x7 axes, the kit's table point)

The aim of issue 6 with its verdict (written here; `make compare` does not stop on it, an aim not met is a row of UNMET.md).  Ours: build/char/<corner>/idom_mux4_1/results.json; the data->Y rise delay of every data pin (every input with a data arc in the description: D0, D1, D2, D3, S0, S1, S2, S3; the worst named, the first in that order on an exact tie), the clock arcs, and each data pin's Liberty `capacitance`, which char/liberty.py writes as the mean of the measured rise and fall pin capacitances.  Kit: its Liberty of the same corner: the worst arc is the largest cell_rise or cell_fall value at this entry over every timing group of its output pin; its data-pin capacitance is the least `capacitance` over its input pins (the strict choice: ours must not exceed any of its pins).  Leakage: ours the mean over our leakage states, the kit's its cell_leakage_power.

idom_mux4_1 is a footed domino cell: Y is precharged low (CLK low) and only rises in evaluation (CLK high); it falls only on the CLK fall.  An input may rise during evaluation (the data arcs measure that), but any change that would lower Y (an input falling, a select moving from one input to another) must happen in precharge.  sg13g2_mux4_1 is a static cell (X = (A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))): its output follows its inputs both ways at any time.

Select encoding: idom_mux4_1 takes 4 one-hot selects (S0, S1, S2, S3), at most one high (the description's input rule), each gating its own data stack; sg13g2_mux4_1 takes 2 binary selects (S0, S1) and decodes them inside the cell into 4 cases.  The kit cell's worst arc at this point is a select arc through the decode (S0 -> X cell_fall (negative_unate, when (A2 * !A3 * S1))).

### typ_1p20V_25C

| data pin | idom_mux4_1 data rise -> Y rise | Liberty capacitance |
|---|---|---|
| D0 | 0.1580 ns | 1.644 fF |
| D1 | 0.1580 ns | 1.644 fF |
| D2 | 0.1580 ns | 1.644 fF |
| D3 | 0.1580 ns | 1.603 fF |
| S0 | 0.1529 ns | 1.684 fF |
| S1 | 0.1529 ns | 1.684 fF |
| S2 | 0.1529 ns | 1.684 fF |
| S3 | 0.1529 ns | 1.684 fF |

| figure | idom_mux4_1 | sg13g2_mux4_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, D0: 0.1580 ns | S0 -> X cell_fall (negative_unate, when (A2 * !A3 * S1)): 0.3152 ns |
| CLK rise -> Y rise (evaluation) | 0.1718 ns | - |
| CLK fall -> Y fall (precharge) | 0.3846 ns | - |
| data-pin capacitance | largest, S1: 1.684 fF | least over the input pins, A1: 2.760 fF |
| area | 32.6592 um2 | 38.1024 um2 |
| leakage | 283.6 pW (mean of 160 states) | 465.0 pW (cell_leakage_power) |

Aim: data->Y worst <= 0.5 x the kit's worst arc (0.1580 ns vs limit 0.1576 ns; ratio 0.501: fails) and largest data-pin capacitance <= the kit's (1.684 fF vs 2.760 fF: passes).  Verdict: **not met (data->Y 0.501 x the kit's worst arc > 0.5)**.

### slow_1p08V_125C

| data pin | idom_mux4_1 data rise -> Y rise | Liberty capacitance |
|---|---|---|
| D0 | 0.2408 ns | 1.596 fF |
| D1 | 0.2408 ns | 1.596 fF |
| D2 | 0.2408 ns | 1.596 fF |
| D3 | 0.2407 ns | 1.555 fF |
| S0 | 0.2297 ns | 1.636 fF |
| S1 | 0.2297 ns | 1.636 fF |
| S2 | 0.2297 ns | 1.636 fF |
| S3 | 0.2297 ns | 1.636 fF |

| figure | idom_mux4_1 | sg13g2_mux4_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, D0: 0.2408 ns | S0 -> X cell_fall (negative_unate, when (A2 * !A3 * S1)): 0.4819 ns |
| CLK rise -> Y rise (evaluation) | 0.2630 ns | - |
| CLK fall -> Y fall (precharge) | 0.6071 ns | - |
| data-pin capacitance | largest, S1: 1.636 fF | least over the input pins, A1: 2.540 fF |
| area | 32.6592 um2 | 38.1024 um2 |
| leakage | 1608.1 pW (mean of 160 states) | 2353.5 pW (cell_leakage_power) |

Aim: data->Y worst <= 0.5 x the kit's worst arc (0.2408 ns vs limit 0.2410 ns; ratio 0.500: passes) and largest data-pin capacitance <= the kit's (1.636 fF vs 2.540 fF: passes).  Verdict: **met**.

## The closest arcs side by side (reported, not gated)

The two cells differ in kind: sg13g2_mux4_1 is a static cell (X = (A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))); idom_mux4_1 is a footed domino cell (Y = CLK & ((S0 & D0) | (S1 & D1) | (S2 & D2) | (S3 & D3))) whose Y rises in evaluation (data or CLK) and falls only on the CLK fall (precharge).  The closest arcs are set side by side; they are not the same function.

### typ_1p20V_25C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_mux4_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_mux4_1, kit Liberty | sg13g2_mux4_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: D0 rise, Y rise, S0=1 D1=D2=D3=S1=S2=S3=0; kit: A0 rise, X rise, A1=A2=A3=S0=S1=0) | 0.2753 ns | 0.4429 ns | 0.4405 ns |
| kit: A0 fall -> X fall (A1=A2=A3=S0=S1=0) | - | 0.4405 ns | 0.4402 ns |
| CLK rise -> Y rise (evaluation) | 0.2823 ns | - | - |
| CLK fall -> Y fall (precharge) | 0.7206 ns | - | - |
| leakage, mean of states | 283.6 pW (160 states: 80 patterns x CLK low/high) | 465.0 pW (cell_leakage_power) | 434.3 pW (mean of 64 states) |
| area | 32.6592 um2 | 38.1024 um2 | - |

### slow_1p08V_125C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_mux4_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_mux4_1, kit Liberty | sg13g2_mux4_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: D0 rise, Y rise, S0=1 D1=D2=D3=S1=S2=S3=0; kit: A0 rise, X rise, A1=A2=A3=S0=S1=0) | 0.3919 ns | 0.6624 ns | 0.6545 ns |
| kit: A0 fall -> X fall (A1=A2=A3=S0=S1=0) | - | 0.6645 ns | 0.6636 ns |
| CLK rise -> Y rise (evaluation) | 0.4103 ns | - | - |
| CLK fall -> Y fall (precharge) | 1.1123 ns | - | - |
| leakage, mean of states | 1608.1 pW (160 states: 80 patterns x CLK low/high) | 2353.5 pW (cell_leakage_power) | 2329.2 pW (mean of 64 states) |
| area | 32.6592 um2 | 38.1024 um2 | - |

Our figures: build/char/<corner>/idom_mux4_1/results.json, the values that char/liberty.py writes into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated figures: char/compare.py, ngspice 45, linear ramps of slew/0.6, 50 % thresholds, gmin 1e-15.
