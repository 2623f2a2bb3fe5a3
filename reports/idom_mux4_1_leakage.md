# idom_mux4_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: 2c5c97e.
Netlist: extracted `build/extract/idom_mux4_1.spice` (sha256 d0c2f1a12f6924b0...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN high, Y low); in a domino chain every input is then low (00000000).  CLK parked high is the evaluate state: DYN is held high by the keeper for the 48 false patterns and discharged for the 32 true ones.  Values in pW; inputs as D0D1D2D3S0S1S2S3.

| corner | CLK | inputs 00000000 | inputs 11111111 | least (state) | largest (state) | mean of 80 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 133.5 | - | 133.5 (00000000) | 152.1 (00010001) | 143.6 |
| typ_1p20V_25C | high | 175.2 | - | 166.5 (00010001) | 389.3 (11110000) | 252.0 |
| slow_1p08V_125C | low | 887.2 | - | 887.2 (00000000) | 1006.3 (11110001) | 940.5 |
| slow_1p08V_125C | high | 1018.9 | - | 333.2 (00010001) | 1587.3 (11110000) | 937.4 |
| tt_1p20V_125C | low | 6663.2 | - | 6663.2 (00000000) | 7848.5 (11110001) | 7192.6 |
| tt_1p20V_125C | high | 7948.6 | - | 2488.3 (00010001) | 13756.0 (11110000) | 7732.4 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
