# The column bench does not fit CI's budget

**Seen in** the convergence runs and the column bench's parts (doc/simulation.rst). At the converged settings (trtol 1, reltol 1e-5, bypass off) one whole-column conversion takes about 6,000 accepted time points and 360 CPU seconds at tt_1v80_27, against the plan's 10 s. The column bench holds a 400 ns window, 36 pair conversions, a sweep of about 55 to 80 conversions and five span intervals, so one corner costs about 14 CPU-hours. CI has 200 CPU-minutes for everything, of which ta_gain's four corners and 30 samples take about 125.

**Cause.** The whole column has 1,585 transistors, and a SKY130 MOSFET with rbodymod costs about 40 us of loading a time point, so a point costs about 60 ms. The points follow from the truncation-error control that the accuracy needs: going from reltol 1e-4 to 1e-5 multiplied the points of a conversion by 2.4, close to the tenfold tolerance to the power 1/3 of a second-order method, and every looser candidate missed the reference by more than 1 ps.

**Attempts.**
1. The column was cut from 2,822 to 1,585 transistors (Vernier stage and arbiter, ring loads, residue block), which cut the cost of a point by about 40%.
2. The co-simulated controller was shown to add no points at equal trtol, and the fast corner's window was brought to the points a ring period of typical by a new arbiter.
3. The sweep narrowed to three codes either side of the boundary saves about 15% of the bench, far short of the factor of about 17 needed at one corner.
4. Trtol above 1 with reltol 1e-5 and bypass off (run by hand from the convergence bench's decks at ff_1v98_m40, started 13:44 on 2026-12-20): trtol 3 read the amplifier's input and output intervals 1.81 ps and 7.98 ps off the reference (4,517 points against 6,743 at trtol 1), and trtol 7 read 2.42 ps and 8.61 ps off. Both miss the 1 ps criterion. On ta_gain alone they stay within 0.11 ps of the reference, but the tolerances are chosen once for every timing bench.

**Fix.** None within the budget. CI runs the column bench at no corner, its rows stand open under ci_cost in signoff/pending, and `make column CORNER=...` runs it at one corner.
