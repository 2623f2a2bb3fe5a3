# idom_xor2_1: standby leakage

Made by `make char-reports` from char/summary.json of the build folder (`make`; char/benches.py `leakage`).
Commit: ef8810b.
Netlist: extracted `build/extract/idom_xor2_1.spice` (sha256 4a57331d014c662b...), `pre_layout=0`.
Leakage = VDD x (current from VDD + current from the source of the high inputs), DC operating point, one state per instance.  CLK parked low is the precharge state (DYN and DYN_N high, Y and Y_N low); in a domino chain every input is then low (0000).  CLK parked high is the evaluate state: DYN is held high by its keeper for the 7 patterns with Y 0 and discharged for the 2 with Y 1; DYN_N is held high by its keeper for the 7 patterns with Y_N 0 and discharged for the 2 with Y_N 1 (of the 9 patterns).  Values in pW; inputs as AA_NBB_N.

| corner | CLK | inputs 0000 | inputs 1111 | least (state) | largest (state) | mean of 9 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 360.8 | - | 360.8 (0000) | 400.1 (0101) | 381.6 |
| typ_1p20V_25C | high | 425.2 | - | 425.2 (0000) | 532.2 (0100) | 503.4 |
| slow_1p08V_125C | low | 2587.4 | - | 2587.4 (0000) | 2837.2 (0101) | 2711.1 |
| slow_1p08V_125C | high | 2697.2 | - | 2256.5 (1010) | 3161.2 (0001) | 2667.7 |
| tt_1p20V_125C | low | 19361.1 | - | 19361.1 (0000) | 21866.9 (0101) | 20591.1 |
| tt_1p20V_125C | high | 20448.4 | - | 18526.7 (0110) | 25196.5 (0001) | 21296.1 |

tt_1p20V_125C: mos_tt, 1.20 V, 125 C (leakage only, not a Liberty corner).  typ_1p20V_25C and slow_1p08V_125C values are also the leakage_power entries of their Liberty files.
