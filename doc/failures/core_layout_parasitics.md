# The extracted core read a lower and less steady gain than its schematic

**Seen in** ta_gain on the extracted core (`signoff sim ... ta_gain --samples 0`, four corners, 15:30 to 16:15 on 2026-12-20). The first drawing gave gains of 0.4 to 4.7 and zero-residue drifts of up to 35 ps at ss_1v62_m40, against 3.8 to 4.1 and under 1 ps on the schematic.

**Cause.** Two kinds of wiring that the schematic's estimates left out.
- Every net that left a row went to a met3 spine past the widest row, about 80 um away. The reset-phase chain (its L 0.5 um inverters sized for 0.3 fF of wire) then carried 20 to 28 fF a node, so its ground and pedestal phases came late and uneven.
- The tracks of V1, V1R and V2 ran next to those of the switch nodes and of each other. On scratch copies of the tt_1v80_27 run, removing the couplings of the capacitor nets to other signals cut the drift from 8.8 ps to 0.7 ps, and removing the reset chain's wiring cut it to 5.0 ps.

**Fix.** Partly. Each spine now stands just right of the rows that use it, the reset logic has its own PMOS and NMOS rows in one order, and the capacitor nets' tracks sit nearest their devices with a free track between them. The reset nodes now carry 7 to 14 fF, and the capacitor nets 32, 38 and 145 fF in all (9 to 10 fF of it a unit, the same for every unit). ta_gain on the extracted core now reads 3.58 to 4.32, with slope ratios of 3.94 to 4.01 and drifts of 1.6 to 4.6 ps. The residues above 120 ps read 3.80 to 3.89, so about 1 to 4% under the slope ratio, and the switch nodes still couple 2.2 to 3.1 fF into each capacitor net through the switches' own strips. Still open: a reset chain sized for real wiring, and a switch row that keeps the capacitor strips away from the switch nodes.
