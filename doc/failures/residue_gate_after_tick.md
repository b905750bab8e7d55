# SP1 followed the sampled gate, not the tick

**Seen in** the same residue check: the residue came out about 310 ps longer than the tick spacing allowed.

**Cause.** The delayed phases went through two long-channel inverters, about 300 ps. The gate that opens once the samplers have decided went through a comparable chain plus a pass gate and two inverters. So the gate opened after the selected phase's delayed edge, and SP1 took its time from the gate.

**Fix.** The phase delay is now four long-channel inverters, about 600 ps at typical, against about 350 ps for the gate. The ST1 replica got the same four stages. The rule is that the phase delay must exceed the gate delay with margin, and must stay shorter than four ticks plus the gate delay, so that a selected phase is always low when the gate opens.
