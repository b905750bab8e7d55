# The test-mode window crawled at ff_1v98_m40

**Seen in** a 30 ns test-mode window on the whole column, driven by PWL on WIN, TM and FRST through kit buffers. At ff_1v98_m40 it took 36 points a ns (35 a ring period) and 23 Newton iterations a point, against 7 points a ns (10 a ring period) and 7 iterations at tt_1v80_27.

**Cause.** The second inverters of the arbiters' input buffers. Their nfet, W 0.84 um at L 0.15 um, falls in the kit's model bin for W 0.55 to 1.0 um, and at ff and -40 C that bin needs about three times the Newton iterations on every edge, so the time steps shrink. Its DC curves are clean, and at ff_1v98_m40 its drive matches two W 0.42 um devices within 0.5%. On the column, removing the arbiters gave 11 points a ns, and keeping only their first inverters gave 10. Keeping both inverters of each buffer brought back 40. On a smaller deck (ring, counter and the eight arbiters), one second inverter per arbiter was enough for 48 points a ns, and splitting that nfet into two W 0.42 um devices brought it down to 10. Splitting the W 1.68 um pfet or adding 1 fF at the inverter output did not cure it.

**Fix.** Every W 0.84 um nfet of the arbiter becomes two parallel W 0.42 um devices (m=2), which moves it to another bin at the same total width. The window at ff_1v98_m40 then took 9.9 points a ns (10 a ring period) and 9.6 iterations a point, and tt_1v80_27 was unchanged. The ring period at ff_1v98_m40 read 1.010 ns against 0.977 ns before. The arbiter schematic still has to take this change. The column holds 52 nfets of this size (in the residue, the phase detector, the comparator, the Vernier and the ring's reset), and none of them was checked at ff_1v98_m40 while switching.
