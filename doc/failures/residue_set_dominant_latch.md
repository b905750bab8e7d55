# SP1 passed a tick while FRST was asserted

**Seen in** the residue check with free-running stand-in phases: a second SP1 edge appeared 300 ps into the reset that ended a conversion.

**Cause.** The first cut built the SP1, ST1, STOPG and STARTED latches as NAND set-reset pairs with the set and reset inputs independent. With both active the set wins, so SP1 followed the tick OR while the gate was still closing after FRST rose.

**Fix.** Each latch's set input is now gated by the inverted FRST (a NAND with FRST low), so reset wins. The ST1 replica and the test-mode delay replica use the same gate, so the tick and ST1 paths stay matched.
