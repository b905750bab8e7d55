# The amplifier's sources drew 575 uA at all times

**Seen in** the first integration of the time amplifier: the three sources ran into their dump paths whenever they were not charging a capacitor, so the column would have drawn far more than the 300 uA the specification allows.

**Cause.** The dump path kept each source settled but was never switched off.

**Fix.** Each dump leg now has an NMOS switch on ARM. Between conversions the legs are open and the sources carry no current; ARM rises long before START, so the sources settle before they are needed. The switches sit on the dump side only, so the capacitor nodes keep their ratioed loads.
