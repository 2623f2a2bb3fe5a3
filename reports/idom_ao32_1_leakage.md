# idom_ao32_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: 2c5c97e.
Netlist: extracted `build/extract/idom_ao32_1.spice` (sha256 044bdc11e171b089...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN high, Y low); in a domino chain every input is then low (00000).  CLK parked high is the evaluate state: DYN is held high by the keeper for the 21 false patterns and discharged for the 11 true ones.  Values in pW; inputs as A1A2A3B1B2.

| corner | CLK | inputs 00000 | inputs 11111 | least (state) | largest (state) | mean of 32 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 130.4 | 148.5 | 130.4 (00000) | 149.7 (01011) | 139.5 |
| typ_1p20V_25C | high | 160.6 | 265.0 | 160.6 (00000) | 302.9 (01101) | 214.2 |
| slow_1p08V_125C | low | 873.4 | 1004.6 | 873.4 (00000) | 1004.6 (11111) | 927.1 |
| slow_1p08V_125C | high | 913.1 | 349.8 | 333.2 (00011) | 1221.3 (01101) | 821.0 |
| tt_1p20V_125C | low | 6544.8 | 7856.2 | 6544.8 (00000) | 7856.2 (11111) | 7075.9 |
| tt_1p20V_125C | high | 6940.0 | 2648.6 | 2488.3 (00011) | 10076.9 (01101) | 6496.1 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
