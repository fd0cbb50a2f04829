# Supply current after trim: the spread overran the trim range

With single-finger diode replicas for M1 and M3, the whole-circuit trim bench gave 7.22 mA at trim 8 at ss_cold and 9.74 mA at ff_hot, against 8.54 mA at tt (`signoff sim ... trim --samples 0`, schematic). The bias lines moved only 2.5 % over the corners, so the rest came from the RF devices' own drain voltages: M1's drain sits at VDD less the cascode's Vgs while its replica sat at its own gate voltage, and at 1.08 V that gap costs M1 about 16 % of its current. On top of that the untrimmed supply had a sigma of 3.5 % under mismatch, mostly from the 2 um by 0.13 um M1 replica. The full `signoff run` then had 24 of 150 trimmed samples outside 8.075 to 8.925 mA.

We made three changes. The M1 replica is now a replica of M1 and its cascode, so its drain follows M1's. It has four fingers fed with 171 uA instead of one finger with 50 uA, which halves its mismatch at the cost of 121 uA more bias current. The fixed trim leg is 44 units instead of 42, so trim 15 still reaches 8.5 mA at the ss corners. In trim runs of 30 samples the untrimmed sigma fell to 2.6 % (ff_hot) and 2.9 % (ss_hot), every ss_hot sample trimmed into the window, and 2 of 30 ff_hot samples stayed above it even at trim 0. M3 and the buffer sink still see their drains move with VDD, and closing that needs more trim range or replicas that see their devices' drain voltages.

With the cascoded M3 and its stacked replica, M3 runs 4.5 % over its width ratio at tt instead of 40 %, and its current no longer follows its drain. The M1 replica went from four fingers to six (262 uA at tt), and the M3 replica has four fingers with 105 uA, so neither of the two largest stages copies from a small device. In `signoff sim signoff/dev_rf.toml trim3 --corner tt --samples 30` (a scratch copy of the trim bench, schematic) the untrimmed supply has a sigma of 2.16 % of its 8.50 mA mean, and every sample trims to between 8.42 and 8.57 mA. At ff_hot (same bench, 30 samples) the sigma is 1.86 % of a 9.55 mA mean and every sample trims to between 8.42 and 8.57 mA, at trim codes 0 to 3, so that corner sits near the bottom of the trim range. At ss_hot the sigma is 2.10 % of a 7.52 mA mean, and every sample trims to between 8.10 and 8.57 mA, with 22 of the 30 at trim 15, so ss_hot sits at the top of the range with only 25 uA to spare. Note that the whole-circuit benches feed IREF through the fixture's small PMOS mirror, which delivers 45.1 uA rather than 50 uA at ss_hot, and that accounts for most of that corner's deficit. The cold corners sit inside the range: at ss_cold the sigma is 2.39 % of 7.71 mA and the samples trim to 8.27 to 8.58 mA, and at ff_cold it is 2.24 % of 9.13 mA with the samples at 8.42 to 8.58 mA. Of the 12 % systematic rise at ff_hot, most comes from the bias lines: in direct operating points of the whole circuit at trim 8, M1 and the buffer run 11 to 12 % over tt. M3 runs 17 % over, because its drain (VDD less the cascode's Vgs) still rises with VDD while its replica's drain stays near the replica's gate voltage.
