# The steering switches took the cascode's headroom at 1.62 V

**Seen in** ta_gain at ss_1v62_m40: the 8 um switches needed about 1.05 V of source-gate voltage, which left 0.25 V across the cascode and 0.33 V across the source (budget 0.3 V each). At typical the switch's inner node sat at 1.07 V.

**Cause.** At 200 uA an 8/0.35 lvt switch runs at a large overdrive, and its source sits well above VDD/2 with body effect on top.

**Fix (tried, not in the product).** In a candidate phase detector and core that was not merged, because it pushed the typical gain at 20 to 40 ps over 4.16: The switches are 16/0.35 in four fingers, and the three dummy switches on C2 follow them. At ss_1v62_m40 the source now has 0.32 V and the cascode 0.35 V at the top crossing of the 500 ps residue, and the inner node sits at 0.93 V. Wider switches load the drivers and lengthen Trd, so we stopped at twice the width.
