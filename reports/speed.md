# Speed aim of every cell

Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`), the same run and code as the <cell>_compare.md reports.
Commit: 2c5c97e.

Point: table entry 1,1 of the 7x7 axes (the kit's table point).  Aim: our worst data->output rise <= 0.5 x the counterpart's worst arc (largest cell_rise or cell_fall of its kit Liberty at the same point) and our largest data-pin Liberty capacitance <= the counterpart's least input-pin capacitance (the strict choice).

| cell | corner | counterpart | data->out worst (pin) | clock rise / fall | kit worst arc | ratio | our largest data-pin cap (pin) | kit least input-pin cap (pin) | area ours / kit (um2) | leakage ours / kit (pW) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `idom_ao32_1` | typ_1p20V_25C | sg13g2_a221oi_1 | 0.1816 ns (A3) | 0.1904 ns / 0.3223 ns | 0.3498 ns (A2 rise, when (A1 * B1 * !B2 * !C1)) | 0.519 | 1.682 fF (A1) | 2.856 fF (C1) | 21.7728 / 14.5152 | 176.9 / 157.9 | not met (data->Y 0.519 x the kit's worst arc > 0.5) |
| `idom_ao32_1` | slow_1p08V_125C | sg13g2_a221oi_1 | 0.2786 ns (A3) | 0.2924 ns / 0.5057 ns | 0.5294 ns (A2 rise, when (A1 * B1 * !B2 * !C1)) | 0.526 | 1.634 fF (A1) | 2.699 fF (C1) | 21.7728 / 14.5152 | 874.0 / 594.0 | not met (data->Y 0.526 x the kit's worst arc > 0.5) |
| `idom_mux4_1` | typ_1p20V_25C | sg13g2_mux4_1 | 0.1691 ns (D0) | 0.1829 ns / 0.3461 ns | 0.3152 ns (S0 fall, when (A2 * !A3 * S1)) | 0.537 | 1.684 fF (S1) | 2.760 fF (A1) | 29.0304 / 38.1024 | 197.8 / 465.0 | not met (data->Y 0.537 x the kit's worst arc > 0.5) |
| `idom_mux4_1` | slow_1p08V_125C | sg13g2_mux4_1 | 0.2571 ns (D0) | 0.2794 ns / 0.5460 ns | 0.4819 ns (S0 fall, when (A2 * !A3 * S1)) | 0.533 | 1.636 fF (S1) | 2.540 fF (A1) | 29.0304 / 38.1024 | 938.9 / 2353.5 | not met (data->Y 0.533 x the kit's worst arc > 0.5) |
