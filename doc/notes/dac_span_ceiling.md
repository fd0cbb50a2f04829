# DAC span: the 0.9 V ceiling and the GCT's own range

The control budget gives a buffer output of about 0.4 V at code 0 and an LSB of about 13 mV, with vctrl under 0.9 V at 1.08 V. A first DAC sized its string from ss_cold to keep that ceiling, with a single-finger replica at 4 uA. Its span came out at 9 mV an LSB (0.49 to 0.77 V at tt), and in the codes bench at tt the GCT was already partly on at code 31 (9.4 dB of S21 at 2.3 GHz) while code 0 stopped short of full turn-on. The ceiling and the RF's need could not both be met with that replica.

The replica then got 16 fingers of the GCT's L and finger width. At 0.125 uA/um it sits about 0.1 V lower, so code 31 leaves the GCT off. With 690 ohm rppd segments that gave vctrl from 0.38 V to 0.85 V at tt (codes bench, `signoff sim`, schematic), but at ss_cold vctrl at code 0 reached 0.99 V, past the GCT turnover. The segments are now mostly rsil (see the note on the GCT span against temperature). In `make codes` at tt vctrl runs from 0.388 V to 0.860 V, and the wake bench in the clean-clone CI run gives an LSB of 15.2 mV at tt. vctrl at code 0 still reaches 0.93 V at ss_cold and 0.94 V at ss_hot, above the 0.9 V ceiling, which stands on the pending list.

With M3's gain null moved out of the code range (see the note on stage 2's null), the span no longer has to reach far into the GCT's strong inversion, so it was pulled down at both ends. The replica now has 64 fingers instead of 16, which lowers vctrl by about 50 mV at both ends, and each segment has 30 um of rsil instead of 37.8 um (about 550 ohm instead of 660 ohm), which shortens the span by about 16 %. The string's corner spread still matters most: the wcs rsil at ss widens the span by 14 % and the bcs rsil at ff narrows it by as much, so ss sets the ceiling and ff the range. bench/dac_loop.sp (`signoff sim`, schematic) now gives:

| corner | vctrl code 0, V | vctrl code 31, V | LSB, mV | phase margin, deg |
|---|---|---|---|---|
| tt | 0.754 | 0.343 | 13.3 | 90.8 |
| ss_hot | 0.861 | 0.358 | 16.2 | 92.0 |
| ss_cold | 0.851 | 0.475 | 12.1 | 95.7 |
| ff_hot | 0.643 | 0.222 | 13.6 | 85.3 |
| ff_cold | 0.666 | 0.346 | 10.3 | 88.1 |

Note that the codes bench reads a lower vctrl at ss_hot (0.893 V at code 0 before the string was shortened) than dac_loop did (0.954 V). The whole-circuit benches feed IREF through the fixture's 4 um by 2 um PMOS mirror, which has run out of compliance at 1.08 V and 85 C and delivers 45.1 uA instead of 50 uA (operating point of the codes deck at ss_hot), so the string current and the span are 10 % low there. dac_loop feeds a wider mirror that delivers 49.8 uA, and the ceiling rows are judged on dac_loop for that reason.
