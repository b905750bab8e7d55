# The starved delay stage latched itself

**Seen in** a pd and core test at tt_1v80_27: after the first conversion the reset delay's slow node stayed low, so every later window closed at once.

**Cause.** The regenerative NMOS on the slow node was gated only by the detector output, so it held the node low against the 0.84 um precharge PMOS after the flags were cleared.

**Fix (tried, not in the product).** In a candidate phase detector and core that was not merged, because it pushed the typical gain at 20 to 40 ps over 4.16: The regenerative NMOS is in series with a device gated by the AND of the flags, so it lets go when FRST clears them.
