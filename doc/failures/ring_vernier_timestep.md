# ring_vernier stopped at the seventh ST2 fall

**Seen in** ring_vernier at tt_1v80_27, ss_1v62_125 and ss_1v62_m40: ngspice stopped with "timestep too small" at 79 ns, the ST2 fall of the seventh conversion.

**Cause.** Not the series PULSE sources alone. The same stop came back with one PWL source a line (signoff sim at tt_1v80_27 and ss_1v62_m40), with 100 ohm in series with each source (plain run at tt_1v80_27), and with the fall moved to 78.9 ns, where it then stopped instead. Gear integration ran through at tt_1v80_27 but still stopped at ss_1v62_m40. The trigger is the 50 ps source edge at that fall.

**Fix.** One PWL source a line with 100 ps edges, and Gear integration. The buffers in front of the lines keep their own edges, and the bench now runs at all four corners.
