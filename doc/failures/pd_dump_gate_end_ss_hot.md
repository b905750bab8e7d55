# The dump switch closed later on C1 than on C1R at ss_1v62_125

**Seen in** ta_gain at ss_1v62_125: the gain read 4.61, 4.65, 4.55, 4.32, 4.18, 4.11, 4.06 and 4.01 for residues of 10 to 250 ps. The same core and comparators driven by ideal switch edges read 3.96, 3.94, 3.93 and 3.85 at 10, 20, 40 and 250 ps.

**Cause.** UP and DN fall from ENDED through a NOR whose 4 um NMOS has to take out the dump switch's channel charge, and that charge grows with the level on the capacitor behind it. At ss_1v62_125 UP fell 5 to 15 ps after DN for residues of 10 to 250 ps, while UPB and DNB rose within 1 ps of each other, so C1R's current went to the dump earlier than C1's.

**Tried.** A 10 um NMOS in the three NOR gates with a 16/8 um ENDED driver made the reset path faster than the set path at ss_1v62_125, and DN shrank to 12 to 60 ps (gain 4.85 at 10 ps). This stays open.
