# Signs of the setup_falling / hold_falling tables (rise_constraint) of every cell, read by
# tests/test_char_independent.py (test_constraint_table_signs) on the committed Liberty files
# (views/idom_<corner>.lib) and on the regenerated ones (<build>/lib/idom_<corner>.lib).
# The rule: every setup_falling entry of every cell and pin is positive, and every hold_falling
# entry is negative, except the hold_falling entries listed below, which are positive (and
# must be). An entry is [i, j]: i indexes index_1 (the data pin's transition, 0.0186 ns first),
# j indexes index_2 (the clock's transition, 2.5074 ns last).
# The figures below are those of the committed Liberty files (views/, as committed in
# ef8810b). Every constraint entry there is at least 7.5 ps from zero (the nearest: B's
# hold_falling of idom_xor2_1 at slow, -7.5 ps at [0, 3]); a regenerated file must agree with
# the committed one within 1 % or 0.5 ps (char/libcompare.py), so its signs are the same.
positive_holds:
  typ_1p20V_25C:            # views/idom_typ_1p20V_25C.lib
    idom_xor2_1:
      B: [[0, 2], [0, 3]]       # 22.9 ps, 89.5 ps
      B_N: [[0, 2], [0, 3]]     # 32.5 ps, 105.9 ps
  slow_1p08V_125C:          # views/idom_slow_1p08V_125C.lib
    idom_xor2_1:
      B_N: [[0, 3]]             # 10.4 ps
