# Unbuffered arbiters decided long after their clock

**Seen in** a three-stage Vernier test at tt_1v80_27 and ss_1v62_m40, first cuts of the 16-transistor arbiter with D on SOUT and DB on the slow element's middle node.

**Cause.** With a PMOS input pair and a clock inverter feeding the tail, the latch took so long to regenerate that it decided on the slow line about 170 ps after CLK at typical and 290 ps at ss_1v62_m40, and the winning node stalled near 1.1 V once its input rose. With an NMOS pair and CLK on the tail, DB fell before D rose, both inputs were low for a moment, the latch lost its path to ground halfway and one side stayed at 0.64 V.

**Fix.** NMOS pair with CLK straight on the tail, and DB taken from the next stage's middle node, which falls only after D has risen. The decision now sits 11 ps (typical) and 14 ps (ss_1v62_m40) before SOUT crosses mid-rail, so the code offset is well under one step.
