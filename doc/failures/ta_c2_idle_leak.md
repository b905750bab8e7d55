# C2 charged by leakage while it floated, so a hot or late conversion read no gain

**Seen in** the amplifier and the whole column hot (issue 15): at tt, 1.8 V, 125 C a conversion 25 ns after ARM gave ST2 and SP2 together, and at ss_1v62_125 a conversion 400 ns after FRST fell read a gain of 0. The new `ta_late` bench, which converts 960 ns after FRST falls (the last START a 1 MS/s slot accepts, plus 40 ns), showed it at 125 C on the old core (08:56 on 2026-12-21): gain 0 at tt, 1.8 V, at ff, 1.98 V and at ss, 1.62 V, with C2 0.61 to 1.73 V above C1R when ST1 came. At tt_1v80_27 itself C2 had climbed to 79 mV against C1R's 94 mV, and the 10 ps gain read 3.70.

**Cause.** The three dummy switches on C2 (MWDa to MWDc, twelve pfet_01v8_lvt fingers of 4/0.35 um) had their gate and their far side on VDD. Each held the whole supply across an off low-threshold channel into the floating C2, from 0.09 uA at typical to 30 uA at ff, 1.98 V, 125 C, so C2's 0.95 pF lost the pedestal's 0.15 V of lead in 1.6 us at typical and in 5 ns at ff and 125 C. The live switches have their far side on the cascode's drain, which the dump holds near ground, so C1 and C1R leak almost nothing. ta_gain converts 23 ns after FRST falls, and its one hot corner, ss_1v62_125, leaks least, so it never showed the fault.

**Fix.** Each dummy now has both its diffusions on V2 and its gate on VDD: it carries MW3's drain and source strips and overlaps, and no voltage across its channel in any state of FRST, ARM or RUN. During the ramp MW3's far side follows V2 within a few millivolts, so the dummies' far strips now count on C2 as the live switch's inner node counts on C1, as the plan's ratio of every node's load asks. That added about 20 fF to C2: the gains at the four corners rose by 2.2% (4.03 to 4.21, 09:00), so the 3 um trim on C2, which had stood in for the same capacitance, was removed. With it gone (runs of 09:03 to 09:05) ta_gain reads 3.89 to 4.13 over the four corners and ta_late at 125 C reads 3.92 to 4.02 at tt, 3.86 to 4.09 at ff, 1.98 V, and 3.96 to 4.07 at ss, 1.62 V, one ST2 and one SP2 edge each, with C2 130 to 145 mV below C1R when ST1 comes. At the crossed corner ff_1v62_125 the amplifier now converts (ta_gain 3.85 to 4.09, ta_late 3.85 to 4.07, 09:11) where it gave two edges and gains of 0.5 to 19.6. The hot gains fall by 2.5 to 6% from 10 to 250 ps. We took that for the comparator's delay over its input level then; the failure note on the gain's fall at the hot corners found the cause in the switches' inner nodes.
