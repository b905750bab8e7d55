# The co-simulated controller made every run five times slower

**Seen in** one normal conversion of the whole column. With the controller in the loop it took about 1,860 time points and 190 s. With the same controls from plain sources it took 300 points and 37 s.

**Cause.** The bench clock was a pulse source with 100 ps edges. Each corner of a pulse is an analog breakpoint, and after each one ngspice restarts at about a tenth of the distance to the next breakpoint and doubles from there. That is about 14 points per edge and 28 points per 10 ns of idle time. A clock from XSPICE's d_osc was no better.

**Fix.** The bench clock is now a sine through the controller's input bridge. A sine has no breakpoints, so idle time costs about 5 points per 10 ns. The clock edge the controller sees can lag by up to one time step, at most 2 ns, because the bridge detects the crossing at the next accepted point. Only the window length depends on it, and 2 ns is 0.5% of 400 ns.

**Also seen.** Without any event-driven instance, the same deck with a 2 ns maximum step was wrong by 1 to 4 ns in DONE against a 20 ps-step reference. With the harness present, the result matched the reference within 20 ps. The benches rely on that, and the failure is kept here so nobody strips the harness from a timing run.

**Later finding.** The comparisons above ran under the trtol of 1 that ngspice forces on every deck with an XSPICE device (see the note on the co-simulation's time points). At equal tolerance the d_osc clock costs no more points than the sine, and its edges no longer depend on the time steps, so the bench clock is now a d_osc inside the harness.
