# idom_xor2_1: function, charge sharing, keeper contention

Made by `make char-reports` from char/summary.json of the build folder (build/ unless BUILD is given to make), which `make` writes (char/characterize.py, char/summary.py).
Commit: ef8810b.
Netlist under test: extracted `build/extract/idom_xor2_1.spice` (sha256 4a57331d014c662b...), kit devices with `pre_layout=0` (the extracted netlist carries its own overlap capacitance).
Simulator: ngspice 45 with the kit's PSP models (cornerMOSlv.lib), one thread per run.

idom_xor2_1 has 2 outputs (Y and Y_N), each with its own dynamic node (DYN and DYN_N), keeper and output inverter; charge sharing and keeper contention are given for each output's rail.

## Function (4 input patterns, both corners)

Expected values: cells/idom_xor2_1/idom_xor2_1.v run in Icarus Verilog on the same 4 vectors (CLK low and CLK high).  Simulation: 4 clocked cycles of 4 ns (2 ns precharge, 2 ns evaluation, 10 fF on each of Y and Y_N), V(Y) and V(Y_N) sampled 50 ps before the end of each phase; a level counts above 0.8 VDD or below 0.2 VDD.  Two runs per corner: inputs set during the precharge, and inputs low in precharge rising 0.2 ns into the evaluation.

| corner | inputs set in precharge | inputs rising in evaluation |
|---|---|---|
| typ_1p20V_25C | 4/4 match | 4/4 match |
| slow_1p08V_125C | 4/4 match | 4/4 match |

## Charge sharing of Y (dynamic node DYN)

Run for every one of the 7 patterns that must not discharge DYN: cycle 1 precharges with all inputs low, then all 4 inputs rise 0.1 ns into the evaluation (DYN, the other dynamic node DYN_N, the inner nodes NA NAN and the foot node discharge) and fall 0.3 ns before CLK falls; cycle 2 precharges DYN with the inputs low (the inner nodes stay discharged), CLK rises and the pattern's inputs rise 0.1 ns later with an 18.6 ps slew.  Min V(DYN) is taken over the 2 ns evaluation of cycle 2 (1 fF on Y).  VM: DC sweep of DYN (made a port of a copy of the netlist), V(DYN) where V(Y) = VDD/2.  Cycle 1 raises both inputs of every dual-rail pair at once, outside the input rules: it only sets the starting state (every node of the tree discharged), which legal cycles reach one after another; every pattern of cycle 2 is legal.

| corner | VM | worst pattern (AA_NBB_N) | min V(DYN) | droop | margin min V(DYN) - VM | max V(Y) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.6990 V | 1010 | 0.9800 V | 220.0 mV | 281.0 mV | 12.9 mV |
| slow_1p08V_125C | 0.6315 V | 1010 | 0.8838 V | 196.2 mV | 252.3 mV | 16.7 mV |

## Keeper contention of Y (dynamic node DYN)

Static: CLK high, A=B_N=1, A_N=B=0 (the keeper state of the description: the weakest pull-down), Y forced to 0 V so the keeper is fully on; settled V(DYN) from a DC operating point.  Transient: same inputs set during precharge, CLK rises with an 18.6 ps slew, 1 fF on Y; time from CLK at 50 % to DYN falling through VM.

| corner | settled V(DYN), keeper on | VM - V(DYN) | CLK 50 % to DYN = VM |
|---|---|---|---|
| typ_1p20V_25C | 0.0289 V | 670.1 mV | 43.1 ps |
| slow_1p08V_125C | 0.0247 V | 606.8 mV | 65.3 ps |

## Charge sharing of Y_N (dynamic node DYN_N)

Run for every one of the 7 patterns that must not discharge DYN_N: cycle 1 precharges with all inputs low, then all 4 inputs rise 0.1 ns into the evaluation (DYN_N, the other dynamic node DYN, the inner nodes NA NAN and the foot node discharge) and fall 0.3 ns before CLK falls; cycle 2 precharges DYN_N with the inputs low (the inner nodes stay discharged), CLK rises and the pattern's inputs rise 0.1 ns later with an 18.6 ps slew.  Min V(DYN_N) is taken over the 2 ns evaluation of cycle 2 (1 fF on Y_N).  VM: DC sweep of DYN_N (made a port of a copy of the netlist), V(DYN_N) where V(Y_N) = VDD/2.  Cycle 1 raises both inputs of every dual-rail pair at once, outside the input rules: it only sets the starting state (every node of the tree discharged), which legal cycles reach one after another; every pattern of cycle 2 is legal.

| corner | VM | worst pattern (AA_NBB_N) | min V(DYN_N) | droop | margin min V(DYN_N) - VM | max V(Y_N) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.6990 V | 1001 | 0.9687 V | 231.3 mV | 269.7 mV | 8.2 mV |
| slow_1p08V_125C | 0.6315 V | 1001 | 0.8721 V | 207.9 mV | 240.6 mV | 10.3 mV |

## Keeper contention of Y_N (dynamic node DYN_N)

Static: CLK high, A=B=1, A_N=B_N=0 (the keeper state of the description: the weakest pull-down), Y_N forced to 0 V so the keeper is fully on; settled V(DYN_N) from a DC operating point.  Transient: same inputs set during precharge, CLK rises with an 18.6 ps slew, 1 fF on Y_N; time from CLK at 50 % to DYN_N falling through VM.

| corner | settled V(DYN_N), keeper on | VM - V(DYN_N) | CLK 50 % to DYN_N = VM |
|---|---|---|---|
| typ_1p20V_25C | 0.0289 V | 670.1 mV | 42.9 ps |
| slow_1p08V_125C | 0.0247 V | 606.8 mV | 64.9 ps |
