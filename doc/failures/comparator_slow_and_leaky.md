# The first comparator was slow and drew current when disabled

**Seen in** the comparator bench: 600 ps of delay with inverted output polarity, and 33 uA with EN low.

**Cause.** The feedback inverter was a weak long-channel standard-threshold device with a loop gain near 1.3. With EN low, current still flowed through the feedback path.

**Fix.** Low-threshold PMOS, L = 0.35 um inverters, a 4/0.35 PMOS input pair and a 30 uA tail brought the delay to 462 ps with a 2.5 ps spread at typical. A footer on the first inverter and a pull-up on the summing node cut the disabled current to 4 nA.
