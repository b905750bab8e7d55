# Both steering switches were off at the start of UP

**Seen in** ta_gain at typical: the gain read 6.6 at a 10 ps residue and fell to 4.6 at 250 ps.

**Cause.** The capacitor-side switch gate lagged the dump-side gate by one inverter. For that moment the node between cascode and switches had nowhere to go and jumped to 1.4 V, which kicked VBPC by 23 mV. C1 then took a decaying extra current for nanoseconds.

**Fix.** UPB comes from the flag and UP from UPB, so the capacitor-side switch turns on first and the two never are off together.
