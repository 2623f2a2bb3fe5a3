# idom_ao32_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: ef8810b.
Netlist: extracted `build/extract/idom_ao32_1.spice` (sha256 61ec7e325e7bacaf...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN high, Y low); in a domino chain every input is then low (00000).  CLK parked high is the evaluate state: DYN is held high by the keeper for the 21 false patterns and discharged for the 11 true ones.  Values in pW; inputs as A1A2A3B1B2.

| corner | CLK | inputs 00000 | inputs 11111 | least (state) | largest (state) | mean of 32 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 180.0 | 198.1 | 180.0 (00000) | 199.3 (01011) | 189.1 |
| typ_1p20V_25C | high | 210.3 | 281.0 | 182.5 (00011) | 352.5 (01101) | 252.3 |
| slow_1p08V_125C | low | 1290.4 | 1421.6 | 1290.4 (00000) | 1421.6 (11111) | 1344.1 |
| slow_1p08V_125C | high | 1330.2 | 354.4 | 337.8 (00011) | 1638.4 (01101) | 1096.2 |
| tt_1p20V_125C | low | 9648.7 | 10960.3 | 9648.7 (00000) | 10960.3 (11111) | 10179.8 |
| tt_1p20V_125C | high | 10044.5 | 2673.3 | 2513.1 (00011) | 13184.9 (01101) | 8543.1 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
