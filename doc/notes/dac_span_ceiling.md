# DAC span: the 0.9 V ceiling and the GCT's own range

The control budget gives a buffer output of about 0.4 V at code 0 and an LSB of about 13 mV, with vctrl under 0.9 V at 1.08 V. A first DAC sized its string from ss_cold to keep that ceiling, with a single-finger replica at 4 uA. Its span came out at 9 mV an LSB (0.49 to 0.77 V at tt), and in the codes bench at tt the GCT was already partly on at code 31 (9.4 dB of S21 at 2.3 GHz) while code 0 stopped short of full turn-on. The ceiling and the RF's need could not both be met with that replica.

The replica then got 16 fingers of the GCT's L and finger width. At 0.125 uA/um it sits about 0.1 V lower, so code 31 leaves the GCT off. With 690 ohm rppd segments that gave vctrl from 0.38 V to 0.85 V at tt (codes bench, `signoff sim`, schematic), but at ss_cold vctrl at code 0 reached 0.99 V, past the GCT turnover. The segments are now mostly rsil (see the note on the GCT span against temperature). In `make codes` at tt vctrl runs from 0.388 V to 0.860 V, and the wake bench in the clean-clone CI run gives an LSB of 15.2 mV at tt. vctrl at code 0 still reaches 0.93 V at ss_cold and 0.94 V at ss_hot, above the 0.9 V ceiling, which stands on the pending list.
