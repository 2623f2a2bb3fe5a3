# UNMET

Every figure not yet met and every cell, row, view, corner, check and fault of the
specification not yet built, each with its reason. CI prints this file on every run. No
release is cut while it holds a row.

## Cells and rows not built

| item | reason |
|---|---|
| the other central cells of the first release (domino AND/OR variants, the sequential cells with their Liberty arcs) | the spine (issue 2) builds one cell, `idom_ao32_1`, through every sign-off step first; the rest follow on this spine |
| drives other than 1 | as above |
| the slices (bit-slice rows with Metal2 bit lines and the Metal3 clock spine) | not started: the template numbers exist in `pdk/template.py`, no slice is drawn |
| the 8:1 serialiser + PRBS macro | not started |
| the next release | not started |

## Views and corners not built

| item | reason |
|---|---|
| one-page datasheet per cell | not written yet |
| choice of the parked clock state for standby (high or low) | the leakage table gives both; the choice is not made |
| corners other than typ_1p20V_25C and slow_1p08V_125C in CI | by design only two corners run in CI; `make corners` builds the fast corner; the 1.50/1.35/1.65 V corners of the kit are not built |
