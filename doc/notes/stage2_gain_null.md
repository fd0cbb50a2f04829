# Stage 2: the control range rode on a cancellation null

In the first cut M3 was a plain common-source device with 42 fingers at 1.45 mA (gm near 16 mS), loaded by 65 ohm across Ld2. Its gate-to-drain gain at code 31 was only +0.8 dB, and at code 0 the GCT branch admittance (4 pF, 12 fingers, 20 ohm) came within a few mS of gm3. M3's transfer goes as gm3 less the branch admittance, so near code 0 the stage sat close to a null. bench/split.sp on the first cut (`signoff sim`, schematic) put 10.2 dB of the range at node A and 12.8 dB in stage 2 at tt, and the range, the least step and vctrl at code 0 all moved with where the null fell (20.64 dB at ff_hot, 0.09 dB at ss_cold, 0.94 V at ss_hot in the clean-clone run).

We moved the null out of the code range rather than shrinking the branch. M3 now has 88 fingers at 2.5 mA (gm near 29 mS at tt) under a cascode of 44 fingers, and its gate is biased from a stacked replica of both, as stage 1 is. The cascode takes the drain swing and keeps M3's drain within 60 mV of its replica's, so M3 now runs 4.5 % over its width ratio instead of 40 %. With stage 2 able to gain, the load de-Q rose to 80 ohm (M3's gate to the stage output is +7 dB at code 31), and stage 1's de-Q fell to 270 ohm, which cuts its gain to node A by 2.6 dB. The buffer sink gave up the current (86 fingers, 2.2 mA).

A branch this much weaker than gm3 flattened the code-0 end instead: with 4 pF caps the branch saturated on its own reactance, and at ss the first steps fell below 0.1 dB once the GCT had more fingers. The caps are now 8 pF with a 10 ohm rsil and 24 GCT fingers, so the channel sets the branch near code 0. The channel nodes keep 40 ns with 5 kohm of rhigh. At code 0 the branch admittance is 0.65 of gm3 at tt and 0.50 (ff_cold) to 0.76 (ss_hot) over the corners, taking the branch as the channel's conductance at the operating point in series with the rsil and the two caps.

| corner | range, dB | least step, dB | code of lowest gain | node A share, dB | stage 2 share, dB | M3 gate to output, code 31, dB | branch over gm3, code 0 |
|---|---|---|---|---|---|---|---|
| tt | 26.44 | 0.230 | 0 | 11.11 | 15.33 | 7.13 | 0.65 |
| ss_hot | 27.49 | 0.214 | 0 | 11.63 | 15.86 | 6.44 | 0.76 |
| ss_cold | 28.53 | 0.340 | 0 | 11.92 | 16.61 | 7.96 | 0.68 |
| ff_hot | 23.23 | 0.147 | 0 | 9.87 | 13.36 | 6.74 | 0.55 |
| ff_cold | 23.73 | 0.250 | 0 | 10.06 | 13.67 | 7.65 | 0.50 |

The range, steps and split come from bench/codes.sp and bench/split.sp, `signoff sim` at each corner, schematic with the estimated wire loads. The two shares add up to the range, since S21 is the product of the two gains. ff_hot has the least margin on range because its bcs caps and its lower code-0 vctrl leave the branch weakest there. A 64-finger M3 at 2.4 mA gave 0.4 dB more range at ff_hot but let the branch reach 0.86 of gm3 at ss_hot.
