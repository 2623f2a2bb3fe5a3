# idom_ao32_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: 18e76a4.
Netlist: extracted `build/extract/idom_ao32_1.spice` (sha256 5e019339256a49a6...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN high, Y low); in a domino chain every input is then low (00000).  CLK parked high is the evaluate state: DYN is held high by the keeper for the 21 false patterns and discharged for the 11 true ones.  Values in pW; inputs as A1A2A3B1B2.

| corner | CLK | inputs 00000 | inputs 11111 | least (state) | largest (state) | mean of 32 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 101.8 | 112.3 | 101.8 (00000) | 113.1 (01011) | 107.1 |
| typ_1p20V_25C | high | 108.1 | 201.7 | 108.1 (00000) | 201.7 (11111) | 150.6 |
| slow_1p08V_125C | low | 452.6 | 528.0 | 452.6 (00000) | 528.0 (11111) | 483.7 |
| slow_1p08V_125C | high | 472.8 | 615.7 | 472.8 (00000) | 648.9 (01101) | 580.0 |
| tt_1p20V_125C | low | 3397.3 | 4186.4 | 3397.3 (00000) | 4186.4 (11111) | 3718.9 |
| tt_1p20V_125C | high | 3625.3 | 4648.4 | 3625.3 (00000) | 5506.4 (01101) | 4597.0 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
