# The switching legs kicked VBPC and VBP

**Seen in** scratch ta_gain runs at tt_1v80_27: VBPC rose by 31 mV and VBP by 2.4 mV at each conversion, against the 1 mV budget, and both sat about 60 mV below their idle levels after a few conversions. With VBP and VBPC replaced by filtered copies, the gain at 10 to 40 ps dropped by 0.09 to 0.10.

**Cause.** The node between cascode and switches moves at every switch edge and couples through the cascode's overlap capacitance into VBPC, whose diode runs at a few microamps. The source fingers couple into VBP the same way. A leg that switches while another leg is charging changes that leg's current, and how much depends on the residue.

**Fix.** Once the switches overlap at turn-on (see the note on the dump switch), the kick on VBPC fell to 5 mV at ss_1v62_m40. The core now holds VBP and VBPC with a 22 x 22 um MIM capacitor each (about 1 pF) to VDD, which lowered the gain at 20 to 40 ps by about 0.07 at ss_1v62_m40. The bias block's own decoupling still has to bring the kick to 1 mV.
