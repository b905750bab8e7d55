# The phase detector's reset delay depended on the residue near zero

**Seen in** ta_gain: with both flags set within a few picoseconds, Trd came out about 10 ps shorter than for residues of 10 ps and more. A remaining effect of the same kind is open: the reset-to-UP delay grows by about 1 ps for every 40 ps the UP flag has been set, which adds about 2% of gain at small residues and much more under mismatch.

**Cause.** The reset AND took both flags directly, so at zero residue its two inputs switched together. The remaining drift comes from the flag latch settling slowly through its series PMOS.

**Fix.** The DN side of the reset gate is taken from DNB, two stages later, so the UP side has always settled first. Three attempts on the drift (a keeper on the flag, ending the switch window straight from the reset signal, a stronger latch) were made; only the stronger latch is kept, and the drift stays open with the gain-spread row.
