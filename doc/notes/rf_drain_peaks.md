# RF drain voltages at the compression point

With more gain in stage 2, M3's drain would swing about 0.3 V near the compression point and, as a plain common-source device at 1.32 V, would peak above the 1.5 V limit of the low-voltage devices. M3 now sits under a cascode whose gate is on VDD, so M3's own drain stays near 0.6 V and the swing lands on the cascode's drain (the stage output d2), which sits at VDD less the drop across Ld2.

bench/compression.sp drives a single 2.3 GHz tone from a 50 ohm source into the circuit at code 31 and trim 8, with a 50 ohm load. For each available power it runs an 18 ns transient with a 4 ps step, takes the output fundamental over the last 10 ns (exactly 23 periods), and records the largest voltage on each RF drain in that window. The input 1 dB compression point is found against the gain at -50 dBm.

At ff_cold (`signoff sim signoff/semper_gain.toml compression --corner ff_cold`, schematic) the gain is 18.99 dB at -50 dBm and the input 1 dB compression point is -37.0 dBm. The peaks are:

| tone, dBm | gain, dB | M1 drain, V | M2 drain (node A), V | M3 drain, V | cascode drain (d2), V |
|---|---|---|---|---|---|
| -50 | 18.99 | 0.606 | 1.273 | 0.650 | 1.299 |
| -40 | 18.54 | 0.610 | 1.293 | 0.673 | 1.337 |
| -34 | 17.41 | 0.616 | 1.318 | 0.705 | 1.378 |
| -22 | 11.49 | 0.650 | 1.402 | 0.816 | 1.473 |
| -18 | 8.53 | 0.676 | 1.452 | 0.857 | 1.506 |

Every drain stays under 1.5 V at the compression point and 3 dB past it, with more than 0.12 V of margin at the stage output. The stage output reaches 1.5 V only near -18 dBm, 19 dB past compression. At tt the same bench gives 18.08 dB at -50 dBm and a compression point of -35.7 dBm.
