# The first test-mode pair conversion came too soon after ARM

**Seen in** the column bench's test-mode part at tt_1v80_27 (unconverged settings: bypass on, reltol 1e-3; run started 11:33 on 2026-12-20): the four dithered codes of pair 0 read 12, 21, 20 and 20, where every other pair read 20 or 21, so K_0 came out 14.25 against 16.25 to 16.75.

**Cause.** ARM stays low through the 400 ns window and first rises in the first pair step, in the same cycle as WIN. The ring then runs two periods before the injection, about 8 ns at typical, while the comparators need 9.5 ns after enable at typical and 16.6 ns at ss_1v62_m40.

**Fix.** In the pair steps the controller raises WIN two cycles (20 ns) after ARM. Not yet re-run on the whole column.
