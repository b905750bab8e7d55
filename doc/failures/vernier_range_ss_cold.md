# A test-mode pair code saturates at 24 at ss_1v62_m40

**Seen in** the steady-tick bench at ss_1v62_m40 (`make steady-tick CORNER=ss_1v62_m40`, run started 16:29 on 2026-12-22), the first run there since SP1 rises at that corner. Its own test-mode conversions of pair 1 read 24, the Vernier's last code, at all four dither settings, and the same-phase ones 5, 5, 5 and 4. The step count therefore read 19.25 (KQ 77), while the normal conversions' fine codes ran from 2 just before the tick to 22 just after it, and the code fell by 1 across the coarse boundary. No code was missing.

**Cause.** A pair conversion spans one tick more than the same-phase one, so its code is about F0 + K. In that rig the tick is 289 ps (248 ps in the model's coarse rig, which has no buffers on the phase outputs), and with the gain near 4 and a Vernier step near 56 ps (the ring_vernier bench at ss_1v62_m40_rclow) one tick is about 20.6 codes, so F0 + K is about 25, past the 24 stages. The ring_vernier bench, whose ring drives fewer loads, reads 16.9 ring ticks over a Vernier step there and meets its row.

**Rows it touches.** Two rows of the specification follow from the same figures. The fine-span row (12 to 20 fine codes a coarse step) is missed at ss_1v62_m40: one tick there is about 20.6 codes, and the normal conversions' codes ran from 22 just after a tick to 2 just before the next. The test mode cannot show it, since K is capped by the saturated pair code. The test-mode LSB, one tick over K, reads 20.6 / 19.25 = 1.07 times the transfer LSB, about 7 % high, inside the LSB-agreement row's 10 %. Neither row was read by the column bench there (it runs at no corner in CI).

**Fix.** None yet. The rows fine_span, lsb_agreement, f0_plus_k, step_code_max and transfer_monotonic in `signoff/pending` carry it. Either the fine path's range must grow at the slow, cold corner (a longer Vernier or a larger step there) or the tick must shrink; both move every corner.
