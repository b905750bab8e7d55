# Reset removal failed at the slow corner after the flow's own hold repair

**Seen in** the flow bench (run of 19:44 on 2026-12-20): hold slack -0.03 ns at the slow corner, on the removal check of RST_N at CRS[9], once the 5% derate was applied. The flow itself had repaired hold to its 0.1 ns margin.

**Cause.** The flow repaired against underated timing. The kit's slow flip-flop has a removal time of about 0.77 ns, and the derate takes about 0.15 ns from a path of 1.9 ns against a clock of 1.1 ns.

**Fix.** The constraints set the derate themselves, so that every repair step in the flow sees it. The next runs read +0.60 and +0.63 ns at the slow corner and +0.15 and +0.16 ns at the fast one (runs of 20:08 and 20:33 from a fresh clone).
