"""Physical sign-off gates: DRC, LVS, abutment array, LEF, XOR, template check."""
