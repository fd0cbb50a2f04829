# DAC span: the 0.9 V ceiling and the GCT's own range

The control budget gives a buffer output of about 0.4 V at code 0 and an LSB of about 13 mV, with vctrl under 0.9 V at 1.08 V. A first DAC sized its string from ss_cold to keep that ceiling, with a single-finger replica at 4 uA. Its span came out at 9 mV an LSB (0.49 to 0.77 V at tt), and in the codes bench at tt the GCT was already partly on at code 31 (9.4 dB of S21 at 2.3 GHz) while code 0 stopped short of full turn-on. The ceiling and the RF's need could not both be met with that replica.

The replica now has 16 fingers of the GCT's L and finger width. At 0.25 uA/um it sits about 0.1 V lower, so code 31 leaves the GCT off. The string segments are 690 ohm, which gives about 14 mV an LSB and vctrl from 0.38 V to 0.85 V at tt (codes bench, `signoff sim`, schematic). The cost is at ss_cold, where vctrl at code 0 reaches 0.99 V, above the 0.9 V ceiling and past the GCT turnover (see the note on the turnover at the corners).
