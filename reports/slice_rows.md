# Slice rows

Command: `make slices slice-report`. Commit: a85eebb.

A slice row is [idom_endcap, n slices, idom_endcap flipped]; the end-cap is 0.96 um wide with an ntap1 and a ptap1 of 0.96 x 0.30 um each. The longest row is the largest n that the kit's DRC passes (latch-up LU.a / LU.b included); row n + 1 must fail on the latch-up rules only.

| cell | slice width (um) | longest row n | row length (um) | row n + 1: DRC items | LVS | tap devices (LVS extraction, area um2) | function after extraction |
|---|---|---|---|---|---|---|---|
| idom_ao32_1 | 6.24 | 6 | 39.36 | LU.a 1, LU.b 1 | netlists match | ntap1 0.576; ptap1 0.576 | typ_1p20V_25C PASS, slow_1p08V_125C PASS; RESULT PASS |
| idom_mux4_1 | 8.64 | 4 | 36.48 | LU.a 1 | netlists match | ntap1 0.576; ptap1 0.576 | typ_1p20V_25C PASS, slow_1p08V_125C PASS; RESULT PASS |
| idom_xor2_1 | 12.00 | 3 | 37.92 | LU.a 2, LU.b 4 | netlists match | ntap1 0.576; ptap1 0.576 | typ_1p20V_25C PASS, slow_1p08V_125C PASS; RESULT PASS |
| idom_dff_1 | 7.68 | 5 | 40.32 | LU.a 4, LU.b 2 | netlists match | ntap1 0.576; ptap1 0.576 | ; not run on the slice form (UNMET.md) |

Verdict of each cell's slice-row gate: idom_ao32_1 PASS, idom_mux4_1 PASS, idom_xor2_1 PASS, idom_dff_1 PASS.
