# KQ reached ngspice garbled through d_cosim

**Seen in** the harness run with a stand-in column: bits 63:32 of KQ held the low word, and the high word was lost.

**Cause.** ngspice's Icarus bridge reads one 32-bit value word per port.

**Fix.** Built with COSIM defined, the module splits KQ into two 32-bit ports, KQ_HI and KQ_LO, in the same pin order. `make build/rtl/tdc_ctrl.vvp` sets the define. Two more limits were met on the way: `eprvcd` takes at most 93 nodes, so the record is split into two files, and ngspice node names ignore case, so the harness's digital nodes carry a `d_` prefix to stay clear of the analog nets.
