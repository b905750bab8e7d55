# The flow bench costs four to six times its CPU budget

**Seen in** every run of the flow bench on 2026-12-20, each on one thread while other jobs shared the machine: 1,702 CPU s (run of 19:16), 1,413 CPU s (19:44, empty HOME), 1,275 CPU s (20:08, fresh clone) and 1,465 CPU s (20:33, `signoff sim` on the fresh clone), against an aim of 300 CPU s.

**Cause.** The router's pin access takes 240 to 350 s on this design and runs once in global routing and again in detailed routing, and a third time when an antenna repair forces a reroute (run of 19:16). The first detailed-routing pass leaves 880 to 980 violations, and the passes that clear them take about 2 minutes each. Synthesis, placement and clock tree together take under 2 minutes.

**Attempts.**
1. CORE_UTILIZATION 40 and PLACE_DENSITY 0.5 in place of 50 and 0.6 (run of 20:08) left 978 violations after the first pass and saved about 10% of the CPU time, with a die 25% larger, so the smaller floorplan stayed.
2. Synthesis without the kit's full-adder cells (ADDER_MAP_FILE empty, scratch run of 20:29) gave 2,936 cells instead of 2,091, a pin access of 241 s and 1,918 violations after the first pass, so it was stopped.

**Fix.** None yet. The bench runs on one thread and costs about 21 to 24 CPU-minutes.
