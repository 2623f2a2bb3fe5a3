# idom_ao32_1 beside the kit's sg13g2_a221oi_1

Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`).
Commit: ef8810b.

## Speed aim: input slew 0.0966 ns, load 0.0234 pF (table entry 1,1 of both 7x7 axes, the kit's table point)

The aim of issue 6 with its verdict (written here; `make compare` does not stop on it, an aim not met is a row of UNMET.md).  Ours: build/char/<corner>/idom_ao32_1/results.json; the data->Y rise delay of every data pin (every input with a data arc in the description: A1, A2, A3, B1, B2; the worst named, the first in that order on an exact tie), the clock arcs, and each data pin's Liberty `capacitance`, which char/liberty.py writes as the mean of the measured rise and fall pin capacitances.  Kit: its Liberty of the same corner: the worst arc is the largest cell_rise or cell_fall value at this entry over every timing group of its output pin; its data-pin capacitance is the least `capacitance` over its input pins (the strict choice: ours must not exceed any of its pins).  Leakage: ours the mean over our leakage states, the kit's its cell_leakage_power.

idom_ao32_1 is a footed domino cell: Y is precharged low (CLK low) and only rises in evaluation (CLK high); it falls only on the CLK fall.  An input may rise during evaluation (the data arcs measure that), but any change that would lower Y (an input falling) must happen in precharge.  sg13g2_a221oi_1 is a static cell (Y = !((A1*A2)+(B1*B2)+C1)): its output follows its inputs both ways at any time.

### typ_1p20V_25C

| data pin | idom_ao32_1 data rise -> Y rise | Liberty capacitance |
|---|---|---|
| A1 | 0.1601 ns | 1.682 fF |
| A2 | 0.1695 ns | 1.665 fF |
| A3 | 0.1749 ns | 1.622 fF |
| B1 | 0.1400 ns | 1.677 fF |
| B2 | 0.1449 ns | 1.583 fF |

| figure | idom_ao32_1 | sg13g2_a221oi_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, A3: 0.1749 ns | A2 -> Y cell_rise (negative_unate, when (A1 * B1 * !B2 * !C1)): 0.3498 ns |
| CLK rise -> Y rise (evaluation) | 0.1837 ns | - |
| CLK fall -> Y fall (precharge) | 0.3434 ns | - |
| data-pin capacitance | largest, A1: 1.682 fF | least over the input pins, C1: 2.856 fF |
| area | 23.5872 um2 | 14.5152 um2 |
| leakage | 220.7 pW (mean of 64 states) | 157.9 pW (cell_leakage_power) |

Aim: data->Y worst <= 0.5 x the kit's worst arc (0.1749 ns vs limit 0.1749 ns; ratio 0.500: passes) and largest data-pin capacitance <= the kit's (1.682 fF vs 2.856 fF: passes).  Verdict: **met**.

### slow_1p08V_125C

| data pin | idom_ao32_1 data rise -> Y rise | Liberty capacitance |
|---|---|---|
| A1 | 0.2408 ns | 1.634 fF |
| A2 | 0.2576 ns | 1.607 fF |
| A3 | 0.2690 ns | 1.572 fF |
| B1 | 0.2055 ns | 1.629 fF |
| B2 | 0.2163 ns | 1.535 fF |

| figure | idom_ao32_1 | sg13g2_a221oi_1 (kit Liberty) |
|---|---|---|
| worst arc | data->Y rise, A3: 0.2690 ns | A2 -> Y cell_rise (negative_unate, when (A1 * B1 * !B2 * !C1)): 0.5294 ns |
| CLK rise -> Y rise (evaluation) | 0.2828 ns | - |
| CLK fall -> Y fall (precharge) | 0.5395 ns | - |
| data-pin capacitance | largest, A1: 1.634 fF | least over the input pins, C1: 2.699 fF |
| area | 23.5872 um2 | 14.5152 um2 |
| leakage | 1220.2 pW (mean of 64 states) | 594.0 pW (cell_leakage_power) |

Aim: data->Y worst <= 0.5 x the kit's worst arc (0.2690 ns vs limit 0.2647 ns; ratio 0.508: fails) and largest data-pin capacitance <= the kit's (1.634 fF vs 2.699 fF: passes).  Verdict: **not met (data->Y 0.508 x the kit's worst arc > 0.5)**.

## The closest arcs side by side (reported, not gated)

The two cells differ in kind: sg13g2_a221oi_1 is a static cell (Y = !((A1*A2)+(B1*B2)+C1)); idom_ao32_1 is a footed domino cell (Y = CLK & ((A1 & A2 & A3) | (B1 & B2))) whose Y rises in evaluation (data or CLK) and falls only on the CLK fall (precharge).  The closest arcs are set side by side; they are not the same function.

### typ_1p20V_25C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_ao32_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_a221oi_1, kit Liberty | sg13g2_a221oi_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A1 rise, Y rise, A2=A3=1 B1=B2=0; kit: A1 rise, Y fall, A2=1 B1=B2=C1=0) | 0.2914 ns | 0.4881 ns | 0.4448 ns |
| kit: A1 fall -> Y rise (A2=1 B1=B2=C1=0) | - | 0.6614 ns | 0.6358 ns |
| CLK rise -> Y rise (evaluation) | 0.2968 ns | - | - |
| CLK fall -> Y fall (precharge) | 0.6772 ns | - | - |
| leakage, mean of states | 220.7 pW (64 states: 32 patterns x CLK low/high) | 157.9 pW (cell_leakage_power) | 151.4 pW (mean of 32 states) |
| area | 23.5872 um2 | 14.5152 um2 | - |

### slow_1p08V_125C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_ao32_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_a221oi_1, kit Liberty | sg13g2_a221oi_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A1 rise, Y rise, A2=A3=1 B1=B2=0; kit: A1 rise, Y fall, A2=1 B1=B2=C1=0) | 0.4114 ns | 0.7007 ns | 0.6550 ns |
| kit: A1 fall -> Y rise (A2=1 B1=B2=C1=0) | - | 0.9886 ns | 0.9582 ns |
| CLK rise -> Y rise (evaluation) | 0.4393 ns | - | - |
| CLK fall -> Y fall (precharge) | 1.0431 ns | - | - |
| leakage, mean of states | 1220.2 pW (64 states: 32 patterns x CLK low/high) | 594.0 pW (cell_leakage_power) | 548.6 pW (mean of 32 states) |
| area | 23.5872 um2 | 14.5152 um2 | - |

Our figures: build/char/<corner>/idom_ao32_1/results.json, the values that char/liberty.py writes into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated figures: char/compare.py, ngspice 45, linear ramps of slew/0.6, 50 % thresholds, gmin 1e-15.
