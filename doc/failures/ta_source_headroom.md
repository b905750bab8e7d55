# Standard PMOS sources had no headroom

**Seen in** the first amplifier runs: the 200 uA sources could not stay saturated with the capacitor near 0.6 V.

**Cause.** pfet_01v8 has a threshold near 1 V at L = 1 um, so a source needs about 1.35 V of source-gate voltage at 200 uA, and the cascode takes more.

**Fix.** Low-threshold PMOS (pfet_01v8_lvt) for the sources, the cascodes, the steering switches and the bias mirrors.
