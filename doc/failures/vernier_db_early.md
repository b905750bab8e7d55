# Vernier codes of 3 to 4 at zero interval

**Seen in** ring_vernier at typical.

**Cause.** The arbiter's DB came from the slow element's middle node, which falls one inverter delay before SOUT rises. For that moment both arbiter inputs were low, the latch did not evaluate and kept its old value.

**Fix.** SOUTB is taken through a transmission gate with L = 1.5 um, so it lags SOUT at every corner checked (46 to 96 ps), and the arbiter's input pair is made slightly unequal so that both inputs high resolves to Q = 1. An L of 0.9 um was tried first and led SOUT by 41 ps at ss_1v62_m40.
