# SP1 never rises at ss_1v62_m40

**Seen in** the model's block runs at ss_1v62_m40 (the normal-conversion deck of `benches/model` and a copy of it that saves the residue block's inner nodes, runs of 20:08 to 20:27 on 2026-12-20). In a normal conversion STOP rose at 14.33 ns, STOPS 387 ps later, the gates opened at 15.53 ns, and the gate of PH0 pulled its tick node low from 15.90 to 16.63 ns, but the shared OR node of SP1 never reached half the supply, so SP1 and the freeze never came and the ring ran on. ST1 did rise, 4.27 ns after STOP, of which 2.2 ns passed between its gate firing and its OR node crossing. Test-mode conversions at the same corner fail the same way: the test tick's gate fired for 422 ps after the STOP latch and SP1 stayed low. At tt_1v80_27 and ss_1v62_125 both paths work.

**Cause.** Each tick drives one 0.84 um PMOS onto the OR node, which a keeper (0.42/0.5 um NMOS, gate from the node's inverter) holds low. At 1.62 V and -40 C the PMOS barely outdrives the keeper, so the node creeps up. A gated tick lasts only as long as its delayed phase is high (about 0.7 ns here), which is too short to flip the node. ST1's gate stays on once the STOP line is high, so ST1 does arrive, but 2.2 ns late.

**Fix.** Both OR nodes' keepers (MNOK for SP1, MNRK for ST1) are now 0.42/2 um in place of 0.42/0.5 um, which cuts the keeper's current about fourfold, and ST1's path takes the same change so that the two paths stay matched. In the model's block runs on the present column (runs started 15:29 and 16:01 on 2026-12-22), the normal conversion at ss_1v62_m40 gives ST1 1.98 ns and SP1 2.02 ns after STOP, and its test-mode conversions complete. SP1 rises at all six crossed corners and at the other three locked ones.

**First attempt.** The same keeper on scratch copies of the normal-conversion block run (22:39 to 22:48 on 2026-12-20): at ss_1v62_m40 ST1 rose 2.06 ns and SP1 2.35 ns after STOP, and at tt_1v80_27 both came about 42 ps sooner than with the 0.5 um keeper, with the time from ST1 to SP1 moved by 0.6 ps. It waited for a CI run until 2026-12-22.
