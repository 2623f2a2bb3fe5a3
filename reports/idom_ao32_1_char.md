# idom_ao32_1: function, charge sharing, keeper contention

Made by `make char-reports` from char/summary.json of the build folder (build/ unless BUILD is given to make), which `make` writes (char/characterize.py, char/summary.py).
Commit: ef8810b.
Netlist under test: extracted `build/extract/idom_ao32_1.spice` (sha256 61ec7e325e7bacaf...), kit devices with `pre_layout=0` (the extracted netlist carries its own overlap capacitance).
Simulator: ngspice 45 with the kit's PSP models (cornerMOSlv.lib), one thread per run.

## Function (32 input patterns, both corners)

Expected values: cells/idom_ao32_1/idom_ao32_1.v run in Icarus Verilog on the same 32 vectors (CLK low and CLK high).  Simulation: 32 clocked cycles of 4 ns (2 ns precharge, 2 ns evaluation, 10 fF on Y), V(Y) sampled 50 ps before the end of each phase; a level counts above 0.8 VDD or below 0.2 VDD.  Two runs per corner: inputs set during the precharge, and inputs low in precharge rising 0.2 ns into the evaluation.

| corner | inputs set in precharge | inputs rising in evaluation |
|---|---|---|
| typ_1p20V_25C | 32/32 match | 32/32 match |
| slow_1p08V_125C | 32/32 match | 32/32 match |

## Charge sharing (dynamic node DYN)

Run for every one of the 21 patterns that must not discharge DYN: cycle 1 precharges with all inputs low, then all 5 inputs rise 0.1 ns into the evaluation (DYN, the inner nodes n1 n2 n3 and the foot node discharge) and fall 0.3 ns before CLK falls; cycle 2 precharges DYN with the inputs low (the inner nodes stay discharged), CLK rises and the pattern's inputs rise 0.1 ns later with an 18.6 ps slew.  Min V(DYN) is taken over the 2 ns evaluation of cycle 2 (1 fF on Y).  VM: DC sweep of DYN (made a port of a copy of the netlist), V(DYN) where V(Y) = VDD/2.

| corner | VM | worst pattern (A1A2A3B1B2) | min V(DYN) | droop | margin min V(DYN) - VM | max V(Y) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.6990 V | 11010 | 1.1840 V | 16.0 mV | 485.0 mV | 19.0 mV |
| slow_1p08V_125C | 0.6315 V | 11010 | 1.0633 V | 16.7 mV | 431.8 mV | 22.8 mV |

## Keeper contention

Static: CLK high, A1=A2=A3=1, B1=B2=0 (the keeper state of the description: the weakest pull-down), Y forced to 0 V so the keeper is fully on; settled V(DYN) from a DC operating point.  Transient: same inputs set during precharge, CLK rises with an 18.6 ps slew, 1 fF on Y; time from CLK at 50 % to DYN falling through VM.

| corner | settled V(DYN), keeper on | VM - V(DYN) | CLK 50 % to DYN = VM |
|---|---|---|---|
| typ_1p20V_25C | 0.0592 V | 639.8 mV | 70.8 ps |
| slow_1p08V_125C | 0.0507 V | 580.8 mV | 110.4 ps |
