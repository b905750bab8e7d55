# The model's Vernier edge search stops at the slow corners

**Seen in** the model's block runs on the present column at ss_1v62_m40, ss_1v62_m40_rclow and ss_1v62_125 (runs started 15:29 and 16:01 on 2026-12-22). The fine chain's second round converts twelve intervals 0.6 ps apart, 3 ns apart in time and in rising order, on the Vernier's first stages. At ss_1v62_m40 the first arbiter read 1 at 40.65 ps, 0 at 41.24 ps and 1 at 41.82 ps; at ss_1v62_125 it read 1 at 38.02 ps and 0 at 38.60 ps. `tdc_blocks::edge_bracket` stops on a 0 above a 1, so those corners get no model parameters. The other seven corners bracket their edge within 0.32 to 0.52 ps.

**Cause.** Not found. Each time the bit after a 1 read 0 at a longer interval, so the arbiter's last decision moves its next one by about 0.6 ps at the Vernier, 0.15 ps at the converter's input. The arbiter's internal nodes may keep charge between conversions, as the STOP samplers' sources did before their precharge, but that was not checked.

**Fix.** None yet; listed as model_vernier_edge in `signoff/pending`.
