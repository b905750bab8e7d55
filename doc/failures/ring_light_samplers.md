# The ring ran fast with the new samplers

**Seen in** a ring run with its counter, clock-input copies and STOP samplers: tau fell from 154 ps to 140 ps at typical when the arbiter lost its input buffers.

**Cause.** The ring stage was sized for the old sampler load, two inverter inputs on every phase. The NMOS input pair of the new arbiter loads a phase far less while STOP is low. The clock-input copies in place of whole flip-flops changed nothing (154.1 ps either way).

**Fix.** Each phase net carries 2 fF of estimated wiring in `tdc_ring`, which brings tau back to about 157 ps. Each fF moves tau by about 9 ps at typical, so the ring stage should be resized once the phase wiring is known from layout.
