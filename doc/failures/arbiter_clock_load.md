# Vernier steps tracked the ring poorly

**Seen in** ring_vernier over corners: fine codes per coarse step ran from 15.2 at ss_1v62_125 to 17.9 at ss_1v62_m40, where the ring and delay lines alone gave a spread of about 3%.

**Cause.** The arbiter's clock drove its tail and precharge devices straight from the fast line. That load is nonlinear, and its effective capacitance moves with temperature.

**Fix.** CLK, D and DB each enter the arbiter through the same two-inverter buffer, so every line sees one minimum inverter. The spread fell to about 4.6% (15.7 to 17.2 over the four corners).
