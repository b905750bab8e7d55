# Test-mode residues came out below zero

**Seen in** whole-column runs driven by PWL sources at tt_1v80_27, with the 520-transistor residue block: the pair conversion with TM_SEL = 2 gave ST1 to SP1 of -34 ps and the same-phase conversion -123 ps, so SP2 came before ST2 and the Vernier read 0. This is why the controller's test mode returned step counts of 0 (2.75 for pair 0, the widest phase step) and a same-phase code of 0.

**Cause.** In test mode the tick path passes a delay meant to copy the injection path, but the copy carries none of that path's load. The injected edge took 549 ps from PH2 to STOPS (phase mux with eight pass gates on one node, STOP latch, dither stage, and STOPS driving eight samplers), while the copy took 330 ps. The missing 219 ps comes off every test-mode residue, and it is larger than the residue offset a.

**Fix.** Not made in that block. The injection path and its copy must be the same circuit with the same load, so the copy has to include a load equal to the samplers' clock inputs, or the ST1 branch has to leave the injection path before the heavy STOPS node so that both copies stay light.
