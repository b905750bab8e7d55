# The pedestal followed the residue

**Seen in** ta_gain at tt_1v80_27: FRST dumped C1 and C1R, at up to 1 V, straight into VPED, which climbed from 108 mV to 343 mV over the twenty-two conversions of the bench.

**Cause.** The charge given to VPED was C1 (V1 - VPED) + C1R (V1R - VPED), so it depended on the residue, and VPED (about 19 kOhm and 2 pF) cannot recover in 8 ns.

**Fix (tried, not in the product).** In a candidate phase detector and core that was not merged, because it pushed the typical gain at 20 to 40 ps over 4.16: FRST now has two phases in the core: C1 and C1R go to ground first, then to VPED, with a break between them. The charge taken from VPED is now the same every conversion. The settling is not met: VPED still dips by 6 to 20 mV at each FRST and recovers with a time constant of about 45 ns, so it is not back within 0.1 mV 20 ns later, and in the bench's 8 ns slots it settles 43 mV (ss_1v62_m40) to 56 mV (tt_1v80_27) below its idle level. A buffer on VPED, or a lower-impedance pedestal in the bias, is still needed.
