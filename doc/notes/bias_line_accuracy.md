# Bias generator: the lines moved with their drain voltages

The first generator used plain 4/2 PMOS outputs on the trimmed gate and on the DAC gate. In this kit a long PMOS in moderate inversion still moves about 5 %/V with its drain, and the outputs' drains sit at their loads (0.42 to 0.70 V) while the diode's drain sits at its own gate (0.44 to 0.8 V). With the NMOS legs' own slope on top, the lines ran from 2.5 % under their share of IREF (ss_cold) to 2.6 % over it (ff_hot and ff_cold), measured against the current that actually reached the IREF pin (`signoff sim signoff/dev_bias.toml bias_split`, a scratch copy of semper_gain.toml with extra bench lanes, schematic, trim 8, no mismatch, old netlist).

Every mirror in the generator is now a self-cascode: a long lower device under a wide 0.5 or 0.75 um upper device on the same gate, with the diode built the same way. A separately biased cascode would hold the drains better, but it needs a bias node of its own that is either fed from the trimmed lines (a loop with a zero-current state) or adds another copy of IREF. The self-cascode needs neither and keeps the gate areas near the old ones, so ib1 settles to 0.3 % in 97.5 ns after the wake at ss_hot, against 101 ns before (bench/bias_check.sp).

| corner | ib1 | ib3 | ibuf | idac_string | idac_rep | idac_amp |
|---|---|---|---|---|---|---|
| tt | +0.78 % | +0.89 % | +0.62 % | +1.29 % | +1.17 % | +1.16 % |
| ss_hot | -0.06 % | +0.11 % | -0.39 % | +0.69 % | +0.60 % | +0.58 % |
| ss_cold | -0.83 % | -0.57 % | -1.11 % | +0.44 % | +0.06 % | +0.15 % |
| ff_hot | +2.09 % | +2.15 % | +1.97 % | +2.25 % | +2.23 % | +2.18 % |
| ff_cold | +1.50 % | +1.59 % | +1.41 % | +1.92 % | +1.73 % | +1.74 % |

Each figure is the line's current against the current at the IREF pin times its finger ratio (`signoff sim signoff/semper_gain.toml bias_split --corner CORNER`, schematic, trim 8, no mismatch). The lines hold their current within 0.6 % from 0.35 to 0.7 V (ib1, ib3) and 0.35 to 0.8 V (ibuf) at every corner, and idac_rep loses 3.2 % at 0.9 V at ss_hot (bench/bias_check.sp, `signoff sim signoff/semper_gain.toml bias_check`). Under mismatch the lines spread by 1.15 % (sigma over mean, 12 samples at ss_cold of bias_check, reference stand-in without mismatch), almost all of it from the NMOS master against the legs, which run in weak inversion. What is left is mostly the NMOS legs at the fast corners, whose drains sit at the trimmed gate (0.8 V at 1.32 V) while the master's sits at 0.26 V.
