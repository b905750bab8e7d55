# Amplifier gain at small residues too high with low resistors, and with fs transistors when hot

**Seen in** the crossed amplifier runs on the extracted core (2026-12-22): decks of the crossed ta_gain run of 15:23 with each corner's models (runs of 16:02) read 4.049 to 4.627 at ss_1v62_m40_rclow, over 4.16 from 10 to 40 ps, and 3.839 to 3.936 at ff_1v98_m40_rchigh, 0.001 under 3.84 at 10 ps. The crossed ta_late run (16:11), which converts at 125 C, read 4.172 at 10 ps with fs transistors at 1.62 V.

**Cause, as far as found.** On scratch copies of the ss_1v62_m40_rclow deck (runs of 16:20 to 16:43):
- Low resistors with high capacitors read 4.004 to 4.584, and high resistors with low capacitors 4.002 to 4.026, so the resistors set it, not the MIM capacitors.
- The bias resistor R1 alone lengthened to its high-corner value (66 to 88.2 um) gives 4.005 to 4.029. The pedestal resistor R2 alone (78 to 104.2 um) gives 4.056 to 4.648. So the larger bias current that low resistors give is the cause.
- The reset delay Trd follows the bias current and falls to 67 ps there, against 112 to 147 ps at the other crossings. Lengthening it to 79 ps (the reset delay's source narrowed from 28 to 18 um) moved the gain at 10 ps only from 4.627 to 4.549, so Trd is a small part.
- Against the run with R1 lengthened, the output step from zero residue is 6 ps longer at 10 ps of residue, 18 ps at 40 ps and 9 ps at 250 ps: a disturbance within the first 200 ps or so of the output interval. The comparators' kickback (finding R7, still open) is the suspect; it was not checked.
- The fs case at 125 C is the excess at small residues at the hot corners that the failure note on the hot residue droop leaves unexplained. It was not separated further.

**Fix.** None yet. Both stand in `signoff/pending` (crossed_amplifier_passives, crossed_amplifier_fs_hot). Candidates: a bias whose current depends less on the resistor corner, or comparators with less kickback (the comparator rebuild of finding R7).
