# Stage 2: the control range rode on a cancellation null

In the first cut M3 was a plain common-source device with 42 fingers at 1.45 mA (gm near 16 mS), loaded by 65 ohm across Ld2. Its gate-to-drain gain at code 31 was only +0.8 dB, and at code 0 the GCT branch admittance (4 pF, 12 fingers, 20 ohm) came within a few mS of gm3. M3's transfer goes as gm3 less the branch admittance, so near code 0 the stage sat close to a null. bench/split.sp on the first cut (`signoff sim`, schematic) put 10.2 dB of the range at node A and 12.8 dB in stage 2 at tt, and the range, the least step and vctrl at code 0 all moved with where the null fell (20.64 dB at ff_hot, 0.09 dB at ss_cold, 0.94 V at ss_hot in the clean-clone run).

We moved the null out of the code range rather than shrinking the branch. M3 now has 64 fingers at 2.4 mA (gm near 25 mS at tt) under a cascode of 32 fingers, and its gate is biased from a stacked replica of both, as stage 1 is. The cascode takes the drain swing and keeps M3's drain within 50 mV of its replica's, so M3 now runs 3 % over its width ratio instead of 40 %. With stage 2 able to gain, the load de-Q rose to 80 ohm (M3's gate to the stage output is +6 dB at code 31), and stage 1's de-Q fell to 270 ohm, which cuts its gain to node A by 2.7 dB. The buffer sink gave up the current (89 fingers, 2.3 mA).

A branch this much weaker than gm3 flattened the code-0 end instead: with 4 pF caps the branch saturated on its own reactance, and at ss the first steps fell below 0.1 dB once the GCT had more fingers. The caps are now 8 pF with a 10 ohm rsil and 24 GCT fingers, so the channel sets the branch near code 0. The channel nodes keep 40 ns with 5 kohm of rhigh.

| corner | range, dB | least step, dB | code of lowest gain | node A share, dB | stage 2 share, dB | M3 gate to output, code 31, dB |
|---|---|---|---|---|---|---|
| tt | 26.94 | 0.220 | 0 | 10.78 | 16.17 | 5.99 |
| ss_hot | 28.00 | 0.205 | 0 | 11.25 | 16.75 | 5.25 |
| ss_cold | 28.91 | 0.239 | 0 | 11.61 | 17.30 | 6.70 |
| ff_hot | 23.71 | 0.140 | 0 | 9.51 | 14.20 | 5.45 |
| ff_cold | 24.16 | 0.241 | 0 | 9.76 | 14.40 | 6.43 |

The figures come from bench/codes.sp and bench/split.sp, `signoff sim` at each corner, schematic with the estimated wire loads. The two shares add up to the range, since S21 is the product of the two gains. ff_hot has the least margin on range because its bcs caps and its lower code-0 vctrl leave the branch weakest there.
