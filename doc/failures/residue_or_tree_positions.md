# SP1 timing depended on which phase was selected

**Seen in** normal whole-column conversions driven by PWL sources at tt_1v80_27 (reltol 1e-4, trtol 1) with the first 372-transistor cut of the new residue block: from the delayed tick to SP1 took 249 ps for PH3, 285 ps for PH1 and 305 ps for PH2.

**Cause.** The eight gated ticks were combined in a tree of NAND3 gates and a NOR3, and a tick reached SP1 through the top, middle or bottom input of its NAND3. Each position has its own delay, so every phase carried its own residue offset, which the test mode (through its own tick path) never sees.

**Fix.** The ticks now each drive one PMOS onto a shared node that FRST clears and a weak keeper holds low, so every tick, including the test-mode one, reaches SP1 through the same path. The offset then read -463.0 +/- 0.2 ps over four conversions that selected PH1, PH2 and PH3.
