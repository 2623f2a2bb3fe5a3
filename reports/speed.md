# Speed aim of every cell

Made by `make compare` (`python -m char.compare --char build/char --out-dir reports`), the same run and code as the <cell>_compare.md reports.
Commit: ef8810b.

Point: table entry 1,1 of the 7x7 axes (the kit's table point).  Aim: our worst data->output rise <= 0.5 x the counterpart's worst arc (largest cell_rise or cell_fall of its kit Liberty at the same point) and our largest data-pin Liberty capacitance <= the counterpart's least input-pin capacitance (the strict choice).

| cell | corner | counterpart | data->out worst (pin) | clock rise / fall | kit worst arc | ratio | our largest data-pin cap (pin) | kit least input-pin cap (pin) | area ours / kit (um2) | leakage ours / kit (pW) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `idom_ao32_1` | typ_1p20V_25C | sg13g2_a221oi_1 | 0.1749 ns (A3) | 0.1837 ns / 0.3434 ns | 0.3498 ns (A2 rise, when (A1 * B1 * !B2 * !C1)) | 0.500 | 1.682 fF (A1) | 2.856 fF (C1) | 23.5872 / 14.5152 | 220.7 / 157.9 | met |
| `idom_ao32_1` | slow_1p08V_125C | sg13g2_a221oi_1 | 0.2690 ns (A3) | 0.2828 ns / 0.5395 ns | 0.5294 ns (A2 rise, when (A1 * B1 * !B2 * !C1)) | 0.508 | 1.634 fF (A1) | 2.699 fF (C1) | 23.5872 / 14.5152 | 1220.2 / 594.0 | not met (data->Y 0.508 x the kit's worst arc > 0.5) |
| `idom_mux4_1` | typ_1p20V_25C | sg13g2_mux4_1 | 0.1580 ns (D0) | 0.1718 ns / 0.3846 ns | 0.3152 ns (S0 fall, when (A2 * !A3 * S1)) | 0.501 | 1.684 fF (S1) | 2.760 fF (A1) | 32.6592 / 38.1024 | 283.6 / 465.0 | not met (data->Y 0.501 x the kit's worst arc > 0.5) |
| `idom_mux4_1` | slow_1p08V_125C | sg13g2_mux4_1 | 0.2408 ns (D0) | 0.2630 ns / 0.6071 ns | 0.4819 ns (S0 fall, when (A2 * !A3 * S1)) | 0.500 | 1.636 fF (S1) | 2.540 fF (A1) | 32.6592 / 38.1024 | 1608.1 / 2353.5 | met |
| `idom_xor2_1` | typ_1p20V_25C | sg13g2_xor2_1 | 0.1201 ns (A_N -> Y) | 0.1313 ns / 0.3688 ns | 0.2418 ns (A rise, when !B) | 0.497 | 2.958 fF (A) | 5.136 fF (B) | 45.3600 / 14.5152 | 442.5 / 184.8 | met |
| `idom_xor2_1` | slow_1p08V_125C | sg13g2_xor2_1 | 0.1781 ns (A_N -> Y) | 0.1946 ns / 0.5800 ns | 0.3621 ns (A rise, when !B) | 0.492 | 2.858 fF (A) | 4.839 fF (B) | 45.3600 / 14.5152 | 2689.4 / 861.6 | met |
