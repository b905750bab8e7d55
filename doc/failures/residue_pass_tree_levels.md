# Single-polarity pass trees did not toggle in the residue block

**Seen in** a draft residue block of 247 transistors, whole-column runs at tt_1v80_27: the injection phase mux built from NMOS pass devices only reached 0.87 V at its output, and the tick selection built from PMOS pass devices never rose through 0.9 V. Neither SP1 nor the test-mode STOP came out.

**Cause.** Three NMOS devices in series pass a high level only to about VDD minus a body-affected threshold, and three PMOS devices pass a low level only to about one threshold above ground. The level restorers fought the long-channel phase delay that drove them, which held its output at 1.3 V.

**Fix.** Phase muxes and selection networks in this block use transmission gates or static gates. At 1.62 V and -40 C a single-polarity tree has even less margin, so it was not pursued.
