# UP's width depended on the residue

**Seen in** ta_gain at tt_1v80_27: T(10) - T(0) was 41.3 ps, so the gain at 10 ps read 4.13, and at turn-off UPB rose before UP fell, so the node between the switches floated.

**Cause.** The windows ended by resetting the flag latches through a weak NMOS against two series PMOS, so the reset edge reached UP and DN at times that depended on how long each flag had been set. In the first rework the windows ran as pulses down a chain of four gates to the switch drivers. DN, about 120 ps wide at typical, never reached the rail on the dump switch gate, and the longer UP pulse did, so UP minus DN grew by 12 ps over the first 80 ps of residue and the gain at 10 ps read 5.55.

**Fix (tried, not in the product).** In a candidate phase detector and core that was not merged, because it pushed the typical gain at 20 to 40 ps over 4.16: The flags are cleared only by FRST. Each switch gate is now one gate of two settled steps, the flag and ENDED: the capacitor switch is a NAND that turns on at the flag and off one stage after ENDED, and the dump switch is a NOR that turns off two stages after the flag and on at ENDED. Both switches of a leg therefore overlap at turn-on and at turn-off, and UP and DN end from the same ENDED edge through identical gates. C2's pair is driven the same way from the DN flag. UP minus DN at zero residue is now 0.2 ps, and its excess over the residue stays within 1.4 ps at typical and 2.4 ps at ss_1v62_m40.
