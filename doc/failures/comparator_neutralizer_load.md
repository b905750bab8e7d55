# The NMOS kick neutralizer loaded INN with 60 fF

The cell of this note is the third trial of a complementary comparator. It is not in the column, whose comparator is still the folded cascode, because its spread at ss_1v62_m40 is worse and its inputs load C1 and C2 with four to eight times the capacitance.

**Seen in** ta_gain at tt_1v80_27 (`signoff sim ... ta_gain --samples 0`) with the complementary comparator whose kick neutralizer was an NMOS device of 40/0.5 on INN. The slope ratio fell from about 4.0 to 3.23 and the gain to 3.17 to 3.37.

**Cause.** The neutralizer device had its gate on INN and its source and drain on the inverted tail copy nz. With nz near 1.5 V and INN below 0.65 V the channel is off, so only the overlap (about 16 fF) couples to nz and the depleted gate adds about 50 fF to ground. INN then measured 74 to 81 fF against 23 to 30 fF on INP, which changes the charge ratio of C1 against C2 in the core.

**Fix.** The neutralizer is now an inverted lvt PMOS of 1.2/1 with its well, source and drain on nz, so all of its gate capacitance (about 10 fF) couples to nz and none to ground. INN now measures 34 to 42 fF armed.
