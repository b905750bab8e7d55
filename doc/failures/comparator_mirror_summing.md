# Mirror-loaded complementary pairs were too slow to hold the delay

**Seen in** trial cells on the comparator bench at tt_1v80_27 and ss_1v62_m40. Each had lvt pairs of 4 um2 (PMOS 8/0.5, NMOS 4/1) and a 5 to 8 uA tail, with a steering switch handing the tail to the NMOS pair above VBN. The delay came out at 1.1 to 2.9 ns and its spread over 0.05 to 0.65 V at 0.5 to 0.9 ns. At ss_1v62_m40, OUT did not rise at all within the ramp.

**Cause.** Three effects added up.
- Headroom: the NMOS mirror diode under the PMOS pair needs 0.46 to 0.56 V, while the tail sits only 0.54 to 0.79 V above a 0.05 V input. The INP device therefore drops into triode at the low levels, and the comparator trips early there.
- Gain and speed: short-channel mirrors (L 0.15 um) leave the summing node with a gain near 10. The decision then waits for 300 to 400 mV of overdrive, which takes 1.2 to 1.6 ns at 0.25 mV/ps. Long-channel mirrors of the same W/L put 50 to 100 fF on the diode nodes, and a diode that turns off decays only as 1/t.
- Kickback: with the PMOS wells on the tail, the input gate capacitance of about 20 fF follows the tail, which moved INN by up to 24 mV. With the summing node on the INN devices' drains, their gate-drain overlap still moved INN by 7 to 25 mV.

**Fix.** Not fixed yet. Wells go to VDD, and the high-swing node belongs on the INP side (a symmetric-OTA sum cut the kick to 0.4 to 2.5 mV). The summing node needs both more gain and less swing at about 10 uA per comparator, and we have not found a way to get both at once.
