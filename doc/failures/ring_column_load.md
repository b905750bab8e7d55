# The ring ran 15% slow inside the column

**Seen in** the first whole-column conversion: the tick spacing was 157 to 203 ps against 154 ps in the ring's own bench.

**Cause.** The residue block's delayed-phase chains began with a long-channel inverter, about 6 fF of gate on every phase.

**Fix.** The first inverter of each chain is now a small short-channel one and the long-channel stages follow it. The mean tick came back to about 161 ps. The ST1 replica got the same first stage, and the residue offset a was trimmed with small inverters in the replica to about 26 ps.
