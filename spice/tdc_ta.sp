* Time amplifier: phase detector, charge-ratio core and two comparators

.subckt tdc_ta VDD VSS FRST ARM VBP VBPC VBN VPED ST1 SP1 ST2 SP2
xpd VDD VSS FRST VBP ST1 SP1 up upb dn dnb run runb open tdc_pd
xcore VDD VSS FRST ARM VBP VBPC VPED up upb dn dnb run runb v1 v1r v2 tdc_ta_core

* C2 against the reference level gives ST2, against the signal level SP2
xref VDD VSS ARM open VBN v2 v1r ST2 tdc_comparator
xsig VDD VSS ARM open VBN v2 v1 SP2 tdc_comparator
.ends
