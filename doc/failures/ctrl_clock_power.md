# The controller draws far more than its power budget

**Seen in** the flow bench's power estimate (run of 19:44 on 2026-12-20): 2.20 mW at typical, 100 MHz, with every net but the clock toggling in one cycle of ten. That is about 1.2 mA, against 60 uA planned for the controller and 300 uA for the whole column.

**Cause.** All of about 190 flip-flops are clocked on every cycle and none is gated. The flip-flops' own clock power (0.85 mW) and the clock tree (0.70 mW) make up 70% of the estimate, and neither depends on the data. Most registers change only a few times per conversion (n_frozen, fine_held, CODE, CRS) or only in test mode (KQ, F0Q, NWIN).

**Fix.** None yet. The RTL needs clock gating on those register groups. The flow maps an instance of OPENROAD_CLKGATE to the kit's integrated clock gate, so a gate per group with its load enable is the likely route. Note that the figure is the flow's estimate from Liberty, not a transistor-level one.

**Where it shows.** The `supply` bench adds this estimate (2,173.96 uW at 1.8 V, about 1,208 uA) to the simulated current of the column and the controller's output buffers, so the specification's supply row reads 1,377 uA against 300 uA and stays missed until the gating is in (CI run on 7448fc3).
