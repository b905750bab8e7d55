# The code arithmetic misses 100 MHz at the slow corner

**Seen in** the flow bench (`make flow`, run of 19:44 on 2026-12-20 with an empty HOME, and `signoff sim` on a fresh clone at 20:33): setup slack -18.3 ns at the slow corner and +1.5 ns at the fast one, both with the 5% derate, and a clean route. The slow corner is the kit's ss_100C_1v60 Liberty.

**Cause.** CODE and CRS load one cycle after capture, and the path from KQ through the weights, their prefix sums, the product of the coarse count with KSUM and the final sums takes about 27 ns at the slow corner. Synthesis builds every sum as a ripple of full-adder cells, at about 1 ns a bit there, and the prefix sums add eight weights in series before the multiply even starts.

A second path came up in the same run: the Vernier count of ones added to a step count and written back into KQ takes 11.4 ns at the slow corner. It is loaded at least three cycles after DONE rises, so the constraints bound the column's state pins by two periods instead of one.

**Fix.** CODE and CRS now load four cycles after capture: the capture strobe passes through a three-bit shift register before it becomes `compute`, and the constraints declare a four-cycle multicycle path from n_frozen, p_frozen, p_stop, fine_held, KQ and F0Q to CODE and CRS. None of those sources is written within four cycles of a capture. The controller's self-check passes unchanged, and the flow bench (run of 21:02 on 2026-12-20) reads setup slack +0.45 ns at the slow corner and +6.55 ns at the fast one, hold slack +0.59 and +0.14 ns, and no route violation. The slow corner's margin is set by the test-mode path from `step` through the pair select into KQ.
