# DAC span: 0.9 V ceiling on vctrl at ss_cold

The control budget in the SEMPER-GAIN architecture (section Budgets) gives a buffer output of about 0.4 V at code 0 and an LSB of about 13 mV, with vctrl under 0.9 V at 1.08 V. These do not fit together at ss_cold. There the GCT replica carrying 4 uA needs a Vgs of 0.54 V with its source at ground and 0.57 V with its source at the buffer output (body effect), and the rppd string is 9 % high (wcs). A 0.4 V output would put vctrl near 0.97 V at code 0.

The string is therefore sized from ss_cold. Its span keeps vctrl at code 0 at 0.886 V there, fed by lna_bias. The resulting LSB is 8.4 to 9.6 mV over the corners (9.0 mV at tt), and the buffer output runs from about 44 mV (code 31) to 0.30 V (code 0) at tt. The span scales with the string's segment length (xrs1 to xrs31), so a higher ceiling, for example from more headroom in the idac_rep mirror, can buy back span by lengthening the segments alone.
