# Codes went missing before half the ticks: the STOP samplers' latch sources floated

**Seen in** the issue on missing codes in steady state: with the arbiters' tail bypass, ST1 to SP1 ran down to about -55 ps before some ticks at tt_1v80_27 and -86 ps at ss_1v62_125, so the fine code stayed at 0 for several LSB and then jumped by 9 or 10. Scratch conversions on the near-tick rig at tt_1v80_27 (runs of 22:20 to 22:42 on 2026-12-21, STOP 30 and 90 ps before ticks 8 to 15 and near ticks 18, 47 and 51) found that the fault follows the phase, not the time since START: a sampler watching PH0 to PH3 read its phase as not yet risen when it rose 30 ps after STOPS, while one watching PH4 to PH7 read it as risen when it rose 90 ps and even 104 ps after STOPS. The near-tick bench's boundary (PH7) lies in the late half, so it saw no fault. The first run of the steady-tick bench on that design (tt_1v80_27, started 22:44) stopped with two coarse boundaries inside one tick of STOP: the count went from 51 to 53 within 94 ps, with ST1 to SP1 at -48 ps and the fine code at 0 before the first of them. In its present form, on a copy of commit 031f220 (started 23:43), the bench reads 8 codes never produced at tt_1v80_27, with the fine code at 0 over 70 ps of STOP and ST1 to SP1 down to -55 ps.

**Cause.** The samplers were the arbiter cell, a StrongARM latch whose output nodes are precharged while its clock is low but whose source nodes x1 and x2 are not. Between clocks the ring's edges couple through the input pair into x1 and x2, and nothing resets them: at STOPS the D side's source sat at 1.51 V and the DB side's at 1.28 V in the sampler of PH0, and the other way round in the sampler of PH4. Which side starts lower follows the column's reset state, which leaves PH0 to PH3 low and PH4 to PH7 high, and it lasts through the slot, since the nodes only leak. The side that starts lower gets a head start, so the decision point moved by about 100 ps between the two halves of the ring.

**Fix.** The STOP samplers are now a cell of their own, `tdc_sampler`: the arbiter with two more minimum PMOS that precharge x1 and x2 with the outputs, so every evaluation starts from the same state. In scratch runs of 22:47 to 23:00 the samplers of PH0 and PH4 then decided alike, between 42 and 57 ps after STOPS at tt_1v80_27, 80 to 104 ps at ss_1v62_125 and 23 to 38 ps at ff_1v98_m40. The Vernier keeps the arbiter cell: its inputs stand still until its clock comes.

The residue path was then set for that point. The ST1 stage's length went from 1.19 to 1.10 um, which lifts the least residue by about 46, 64 and 30 ps at the three corners (scratch runs of 23:21), and the test tick's from 1.44 to 1.35 um, so that the same-phase residue stays within 4 ps of where it was (36.9, 41.0 and 14.0 ps over the four dither settings in the steady-tick runs started 23:43, against 39.0 ps at tt_1v80_27 in the run on the earlier design and 40.6 and 17.8 ps at the other corners in scratch runs started 22:58 on the earlier residue path). A first try with only those two changes showed a second fault at ff_1v98_m40: with a tick that rose 38 ps after STOPS, SP1 came 17 ps later than for a tick far from STOPS (scratch runs of 23:30), so the residue would shrink more slowly than STOP moved and then jump at the tick. The gates' open signal came only 42 ps before that tick's delayed edge, and the gate's NAND fell slowly. The samplers now decide earlier, so a selected tick can rise sooner after STOPS than before. The open delay's long stage went from 0.7 to 0.3 um, which moves open from about 490 to 330 ps after STOPS at tt_1v80_27 (242 ps at ff_1v98_m40, 466 ps at ss_1v62_125), well between a selected phase's previous delayed pulse and its next delayed edge (about 320 and 245 ps to spare at tt_1v80_27). SP1 then came within 1 ps of its far-tick timing at tt_1v80_27 and within 4 ps at ff_1v98_m40 (runs of 23:37 to 23:42).
