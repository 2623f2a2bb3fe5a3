# idom_mux4_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: ef8810b.
Netlist: extracted `build/extract/idom_mux4_1.spice` (sha256 bfa1f4d467f47303...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN high, Y low); in a domino chain every input is then low (00000000).  CLK parked high is the evaluate state: DYN is held high by the keeper for the 48 false patterns and discharged for the 32 true ones.  Values in pW; inputs as D0D1D2D3S0S1S2S3.

| corner | CLK | inputs 00000000 | inputs 11111111 | least (state) | largest (state) | mean of 80 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 232.8 | - | 232.8 (00000000) | 251.4 (00010001) | 242.9 |
| typ_1p20V_25C | high | 274.5 | - | 198.4 (00010001) | 488.6 (11110000) | 324.3 |
| slow_1p08V_125C | low | 1721.3 | - | 1721.3 (00000000) | 1840.4 (11110001) | 1774.5 |
| slow_1p08V_125C | high | 1853.0 | - | 342.4 (00010001) | 2421.6 (11110000) | 1441.6 |
| tt_1p20V_125C | low | 12870.9 | - | 12870.9 (00000000) | 14056.6 (11110001) | 13400.4 |
| tt_1p20V_125C | high | 14159.9 | - | 2537.8 (00010001) | 19980.3 (11110000) | 11483.3 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
