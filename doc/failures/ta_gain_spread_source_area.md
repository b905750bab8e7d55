# The source area was sized for half the kit's mismatch

**Seen in** the ta_gain_spread row at tt_1v80_27: 1.49% over 30 samples with four 13/1 um fingers a source.

**Cause.** The budget of 50 um2 at gm/I of 6/V assumed an A_VT near 5 mV um. The kit gives pfet_01v8_lvt a threshold spread of 10.9 mV um over the square root of WL for each device (sw_mm_vth0 in the global model parameters), and the sources run at gm/I 5.4/V. Two sources of 52 um2 then differ by sqrt 2 x 5.4/V x 1.51 mV = 1.16% in current, and the gain follows the ratio of the signal and C2 sources.

**Fix.** Each source is four fingers of 28/2 um, each its own device, so WL is 224 um2, sigma Vt 0.73 mV and the predicted spread 0.58%. W/L stays at 56, so the current and headroom hardly move (175 uA against 193 uA at typical).
