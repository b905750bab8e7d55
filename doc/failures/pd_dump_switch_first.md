# The dump switch opened before the capacitor switch closed

**Seen in** scratch ta_gain runs at tt_1v80_27 with the two-chain phase detector: X1 jumped to 1.3 V at the start of UP, VBPC was kicked by 31 mV, and the gain at 20 to 40 ps read 4.10 to 4.13.

**Cause.** UPB and UP came from chains of the same length, one from each side of the flag latch. The NOR that drives UP rose faster than the NAND that drives UPB fell, and the PMOS switches change state near 0.5 V, not at mid-rail, so for about 20 ps both switches were off.

**Fix.** The chain to the capacitor switch is two inverters shorter than the chain to the dump switch, so UPB is low about 35 ps (typical) before UP rises. At turn-off the dump switch closes from ENDED one stage before the capacitor switch opens from ENDEDB.
