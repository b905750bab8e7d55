# The ring froze more than eight ticks after SP1's tick

**Seen in** a normal whole-column conversion driven by PWL sources at tt_1v80_27 with the 520-transistor residue block: the tick that SP1 came from was PH2 at 551 ps after STOP, and RUN fell 1503 ps later, 9.3 ticks of the 161 ps mean spacing. The frozen state named PH3, so the controller counts one tick between SP1 and the freeze where nine passed, and the coarse count comes out eight ticks high.

**Cause.** The tick reaches SP1 through about 1.1 ns of phase delay and selection logic, and the freeze adds 450 ps after SP1. That sum is longer than one ring period.

**Fix.** The new residue block sets a freeze latch straight from SP1, and RUN falls about 295 ps after SP1 at tt_1v80_27. From the selected tick to the freeze is then about 1.0 ns, six ticks, which the controller's count back from the sampled phase covers.
