# The amplifier's gain fell with the residue at the hot corners

**Seen in** ta_gain at fast transistors, 1.62 V and 125 C, with ST1 and SP1 driven through the residue block's own output inverters: 3.834 at 250 ps against the limit of 3.84. Our bench drove the amplifier from kit buffers and read 3.853 there, and no locked corner is fast and hot. With the bench's drive changed to the residue block's inverters and their wires (`benches/ta_rig.sp`), our bench read 4.100 at 10 ps and 3.841 at 250 ps at that crossing (run of 03:13 on 2026-12-22), and 4.161 at 10 ps at ss_1v62_125 on nominal residues. The 3.834 was not reproduced. With 5 ps time steps, with the conversion 20 ns after FRST falls, with the kit buffer left out of the drive or without the freeze latch's load on SP1, the bench still read 3.840 to 3.853.

**Cause.** We split the gain into the charge that C1 gains per picosecond of residue and the readout time per millivolt on C2 (scratch runs on the extracted core, 03:30 to 04:20). At ff, 1.62 V, 125 C the charge per picosecond fell by 8.4% from 10 to 250 ps and the readout rose by 2.9%. Once the capacitor passes about 0.35 V there, the steering switch leaves saturation. Its source X then follows the capacitor, by 0.25 V a volt, and the cascode's source S follows by 0.05 V a volt. The charge that these nodes take is drawn from the leg. Legs 1 and 2 lose it against C1's 209 fF and leg 3 against C2's 800 fF, so C1 loses four times the share that C2 does, and the gain falls with the residue. The effective capacitance at each node, taken from the switch current and the node's slope, stays within about 1% over the ramp, so the capacitors themselves are not the cause. An ideal bias moved the gain by 0.01 at most, and removing the extracted coupling between the switch gates' wires and the leg nodes by 0.05 at most at 10 ps, and neither removed the fall.

**Attempts.** Each was run on the extracted core, with the netlist edited, at the nine crossings of ss and ff with 1.62 and 1.98 V and -40 and 125 C plus tt_1v80_27, and at the two passives corners whose misses are listed (ss_1v62_m40_rclow at 4.688 and ff_1v98_m40_rchigh at 3.783 with this bench):
1. Regular-threshold switches, which keep X still. The gain rose by 4 to 7% at every corner, and it still fell by 3.9% at ff, 1.62 V, 125 C, because the cascode and the source lost their headroom.
2. MIM capacitance on X3 and S3 (45 and 105 fF) and 3 fF more trim on C1 and C1R. It read 3.845 to 4.136 at the nine crossings, but 3.766 at ff_1v98_m40_rchigh, so that listed miss grew by 30%. A larger load (300 and 700 fF) flattened ff, 1.62 V, 125 C (4.09 to 4.05), but with the trim needed to bring the gain down, the corners then spread from 3.75 to 4.09 at 10 ps.
3. Switches of 12 um in place of 16 um, alone. It read 3.848 to 4.085 at the nine crossings, but 3.771 at ff_1v98_m40_rchigh (21% worse).
4. Both together, with no trim: 12 um switches, and 68 and 158 fF on X3 and S3. The narrower switch lowers the gain at small residues, most at the hot corners. The inner-node load raises it, most at large residues at the hot corners. It read 3.875 to 4.122 at the nine crossings, 4.664 at ss_1v62_m40_rclow and 3.806 at ff_1v98_m40_rchigh.

**Fix.** The fourth is in the product. The switches MW, MK and the dummies MWD are 12/0.35 um in three fingers, and two MIM capacitors, CX3 (5.6 um) and CS3 (8.7 um), sit on X3 and S3 with their bottom plates on VDD, drawn beside the decoupling. On the drawn and extracted core, in the CI run on 1c4c381 (04:55 on 2026-12-22), ta_gain reads 3.945 to 3.953 at tt_1v80_27, 3.960 to 4.126 at ss_1v62_125, 3.969 to 4.010 at ss_1v62_m40, 3.913 to 3.971 at ff_1v98_m40 and 3.944 to 4.103 at fast transistors, 1.62 V and 125 C. The other crossings read 3.886 to 4.083, ss_1v62_m40_rclow 4.051 to 4.640 and ff_1v98_m40_rchigh 3.841 to 3.934 (runs of 04:50 to 04:55). ta_wide reads 3.946 to 3.967 and ta_late at 125 C 3.937 to 4.080 (CI run on c19f55a, both on pin intervals), where ff at 1.98 V read 3.856 before. The core still passes DRC and LVS, and its own slope ratio now reads 3.85 to 4.01, above 3.84 at every corner for the first time, so its configuration signs off.

**Not explained.** The excess at small residues at the hot corners (4.10 to 4.16 at 10 ps before the change) and the deficit at cold corners at 1.98 V (3.87 to 3.90) come from the switches' edges, not from the capacitor ratio or the readout. They were not isolated further.
