# RF path: 41 dB with the GCT off

The first pass of the three stages (Ld1 and Ld2 of 12 nH de-Q'd by 600 ohm, M3 with 56 fingers) gave 41.5 dB of S21 at 2.3 GHz with the GCT off and 8.9 dB with it fully on, in a direct ngspice .sp run at tt with ideal bias currents. That much gain leaves no margin for stability, and S11 was -8.4 dB at the band edges.

Three changes brought the peak near the planned 16 dB while keeping the range: the stage-2 load is de-Q'd harder (65 ohm across Ld2), M3 drops to 40 fingers (1.4 mA instead of 1.9 mA, since the replica sits at a lower drain voltage than M3), and the feedback caps grow from 2 pF to 4 pF with 12 GCT fingers, so the branch stays strong against the lower load. The stage-1 load keeps 600 ohm, because the range comes mainly from detuning the interstage node. A 600 fF cap_cmim across M1's gate and source lowers the input Q, so Lg is 7 nH and Ls 1.4 nH, and S11 stays under -12 dB over the band at tt.
