# Runs with the co-simulated controller took four times the time points

**Seen in** one normal conversion on the whole column at tt_1v80_27 (230 ns, KLU, bypass on, default tolerances). With the controller in the loop the run took 1,343 accepted and 504 rejected points. The same conversion driven by PWL sources took 455 and 68. The conversion itself (95 to 112 ns) took 597 points against 156.

**Cause.** ngspice sets trtol to 1 in every deck that holds an XSPICE device, whatever `.option` says, and prints "Reducing trtol to 1 for xspice 'A' devices". The PWL deck has no XSPICE device, so it ran at the default trtol of 7. At equal trtol the two decks agree: the PWL deck with `.option trtol=1` took 1,342 points, and the co-simulated one with trtol 7 took 426. At trtol 7, 200 ps dac_bridge edges in place of 50 ps, a d_osc clock in place of the sine, and a controller build without the 32 unused code and test outputs each moved the count by 3% or less (430, 439 and 418 points).

**Fix.** No time points were lost to the co-simulation, so the harness keeps trtol 1 unless the deck names a trtol, which it then hands to ngspice as `xtrtol`. The tolerance is not relaxed to save points, because trtol 7 with bypass is visibly less accurate here. Against trtol 1, the residue widened by 13 ps, and the amplified residue read 615 ps or 981 ps instead of 594 ps, depending on when ARM rose. At trtol 1 both ARM times gave 594 ps. The bench clock is now an XSPICE d_osc inside the harness in place of a sine through a bridge. It costs no points at trtol 1 (1,341 against 1,343), and its edges no longer depend on the time steps, which had moved ARM by 0.6 ns from one set of solver options to another.
