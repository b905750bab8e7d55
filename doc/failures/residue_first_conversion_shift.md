# The first conversion after a long idle reads about 1 LSB off

**Seen in** the model's block runs at tt_1v80_27 (the normal-conversion and test-mode decks of `benches/model`, runs of 19:33 to 20:54 on 2026-12-20). A normal conversion straight from the operating point read a residue offset of -354.0 ps, and the same conversion started 8.6 ns after a short warm-up conversion read -343.8 ps. The ring's first rise came 711.4 ps after START from the operating point and 705.4 ps after the warm-up, and its fifth rise about 5 ps apart. In test mode the first pair conversion after the operating point read its residue 7.1 ps shorter than the same pair two conversions later.

**Cause.** Not traced to a device. The shift survives 3 ns of FRST, so it is held on nodes that FRST does not set, such as the inner nodes of series stacks in the ring stages and the residue block's gates, which float while their stage is idle and settle only by leakage.

**Fix.** None in the circuits yet. The block runs now warm the residue block up with one conversion before every measured one, as every conversion of a sweep follows another. How long the memory lasts, and whether a conversion after a long dark period reads 1 LSB off on the whole column, has not been simulated.
