# The comparator drifted with the held level once INN floated

**Seen in** the comparator bench with INN on a floating 200 fF MIM capacitor and INP ramping from 0 V (`signoff sim ... comparator`, all four corners). The folded-cascode cell gave a delay spread of 12.8 ps at tt_1v80_27, 14.4 ps at ss_1v62_m40, 56.2 ps at ss_1v62_125 and 15.5 ps at ff_1v98_m40. The held level moved by 0.8 to 5.0 mV before OUT rose. OUT also rose once after EN at every corner while INP sat at 0 V and INN at 0.1 V (high between about 10 and 30 ns at typical). The cell drew 55 to 130 uA while armed.

**Cause.** The earlier bench held INN through 1 kOhm from an ideal source, so it hid kickback, and its INP ramp started only 100 mV below the level. The cell also has an NMOS tail of 0.42 um against a 30 uA PMOS tail, which means the NMOS pair never shares the work.

**Fix.** The bench now floats INN and ramps INP from 0 V at every level. It also starts from disabled, with EN and PASS coming through kit buffers. The cell itself still has to be rebuilt as a complementary pair summed into a common-source stage (see the note on mirror-loaded summing).
