# Supply current after trim: the trim centred again

The trim had been widened to 88 to 118 % (a 44-unit fixed leg) because the supply current at trim 8 spread from -12.7 % (ss_hot) to +11.5 % (ff_hot) around tt, and 2 of 150 samples still missed at ff_hot. Against tt, about 8 % of the ss_hot shortfall came from the IREF pin, the rest of the bias chain added 2 to 3 %, and the buffer sink another -4 to +3 % (see the notes on the IREF pin, the bias lines and the buffer sink). With those fixed, the fixed leg is back to 42 units, so trim 8 is nominal and the trim spans 84 to 114 % in 2 % steps.

| corner | supply at trim 8, no mismatch | sigma over mean before trim | trimmed samples | trim codes used |
|---|---|---|---|---|
| tt | 8.584 mA | 2.98 % | 8.431 to 8.592 mA | 5 to 10 |
| ss_hot | 8.133 mA | 2.74 % | 8.432 to 8.581 mA | 8 to 13 |
| ss_cold | 8.078 mA | 3.28 % | 8.442 to 8.586 mA | 8 to 14 |
| ff_hot | 9.287 mA | 2.61 % | 8.415 to 8.585 mA | 1 to 6 |
| ff_cold | 8.866 mA | 3.25 % | 8.423 to 8.574 mA | 3 to 9 |

The first column is from `signoff sim signoff/semper_gain.toml bias_split --corner CORNER` (schematic). The others are from `signoff sim signoff/dev_bias.toml trim --corner CORNER --samples 30`, a scratch copy of semper_gain.toml with the same limits, cells and solver options, schematic. All 150 samples trim into 8.075 to 8.925 mA.

What is left is in the stages' copies of their replicas, which bias_split prints next to the bias lines: M1 runs 4.2 % under its width ratio at tt, 6.0 % under at ss_cold and 4.1 % over at ff_hot, and M3 runs 22 % (ss_cold) to 56 % (ff_hot) over its width ratio. That puts ff_hot 9 % above 8.5 mA before trim, and the spread under mismatch, 2.6 to 3.3 %, comes mostly from the small RF replicas. The bias lines themselves spread by 1.15 % (see the note on the bias lines). The ss_cold sample with the least current needs trim 14, one code short of the end.
