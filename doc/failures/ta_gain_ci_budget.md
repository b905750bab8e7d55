# ta_gain on the extracted core took CI over its CPU budget

**Seen in** the CI run on a clean clone of 7f9c408 (started 16:33 on 2026-12-20): 201 CPU-minutes against the budget of 200, with ta_gain's four corners and 30 samples taking 167 of them at about 294 CPU seconds a run.

**Cause.** Every bench now simulates the extracted core, the reworked phase detector and core are larger, and the bench had waited 50 ns after ARM for the comparators before its first slot, all at a 50 ps largest step.

**Fix.** ARM is high from the operating point, so the comparators have settled at the start and the first slot begins at 10 ns, and the bench converts five residues (10, 20, 40, 120 and 250 ps) in place of eight. The solver settings are unchanged. The CI run on 37f200e then took 166.8 CPU-minutes, with ta_gain at 200 to 290 CPU seconds a run (132 CPU-minutes for its 34 runs).
