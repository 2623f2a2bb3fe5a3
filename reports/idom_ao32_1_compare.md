# idom_ao32_1 beside the kit's sg13g2_a221oi_1

Reported, not gated.  Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`).
Commit: 18e76a4.

The two cells differ in kind: sg13g2_a221oi_1 is a static cell (Y = !((A1*A2)+(B1*B2)+C1)); idom_ao32_1 is a footed domino cell (Y = CLK & ((A1 & A2 & A3) | (B1 & B2))) whose Y rises in evaluation (data or CLK) and falls only on the CLK fall (precharge).  The closest arcs are set side by side; they are not the same function.

## typ_1p20V_25C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_ao32_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_a221oi_1, kit Liberty | sg13g2_a221oi_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A1 rise, Y rise, A2=A3=1 B1=B2=0; kit: A1 rise, Y fall, A2=1 B1=B2=C1=0) | 0.4973 ns | 0.4881 ns | 0.4448 ns |
| kit: A1 fall -> Y rise (A2=1 B1=B2=C1=0) | - | 0.6614 ns | 0.6358 ns |
| CLK rise -> Y rise (evaluation) | 0.4999 ns | - | - |
| CLK fall -> Y fall (precharge) | 0.3428 ns | - | - |
| leakage, mean of states | 128.9 pW (64 states: 32 patterns x CLK low/high) | 157.9 pW (cell_leakage_power) | 151.4 pW (mean of 32 states) |
| area | 19.9584 um2 | 14.5152 um2 | - |

## slow_1p08V_125C: input slew 0.3294 ns, load 0.0648 pF

| figure | idom_ao32_1 (our characterisation of the extracted netlist, the numbers of our Liberty) | sg13g2_a221oi_1, kit Liberty | sg13g2_a221oi_1, our ngspice run of the kit spice netlist |
|---|---|---|---|
| data in rises -> output (ours: A1 rise, Y rise, A2=A3=1 B1=B2=0; kit: A1 rise, Y fall, A2=1 B1=B2=C1=0) | 0.7266 ns | 0.7007 ns | 0.6550 ns |
| kit: A1 fall -> Y rise (A2=1 B1=B2=C1=0) | - | 0.9886 ns | 0.9582 ns |
| CLK rise -> Y rise (evaluation) | 0.7600 ns | - | - |
| CLK fall -> Y fall (precharge) | 0.5170 ns | - | - |
| leakage, mean of states | 531.8 pW (64 states: 32 patterns x CLK low/high) | 594.0 pW (cell_leakage_power) | 548.6 pW (mean of 32 states) |
| area | 19.9584 um2 | 14.5152 um2 | - |

Our figures: build/char/<corner>/idom_ao32_1/results.json, the values that char/liberty.py writes into the idom_<corner>.lib tables (seconds, converted here).  Kit simulated figures: char/compare.py, ngspice 45, linear ramps of slew/0.6, 50 % thresholds, gmin 1e-15.
