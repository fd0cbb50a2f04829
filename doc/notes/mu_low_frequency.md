# mu at 0.1 GHz is set by the output DC block

The sparam bench gives mu_min of 1.027 (ff_cold) to 1.051 (ss_hot) with this design, and the same figure at every code (`signoff sim`, schematic). The limit of 1 is met, the design target of 1.05 is not. The minimum sits at 0.1 GHz, the bottom of the sweep, where the amplifier is nearly unilateral and mu reduces to 1/|S22|. There the output is the follower's source resistance (about 35 ohm at ff_cold) in series with the 5 pF DC block, which is 318 ohm of reactance at 0.1 GHz, so |S22| is 0.974 at ff_cold. The first cut had the same floor (1.018 at ff_cold) with its 3.6 mA follower.

Three things were tried at ff_cold in direct runs of the sparam deck's mu sweep at code 31:

| change | mu_min | \|S22\| at 0.1 GHz | S21 at 2.5 GHz, dB |
|---|---|---|---|
| this design (follower 50 fingers, DC block 5 pF) | 1.026 | 0.974 | 18.28 |
| earlier gain partition, follower 50 fingers | 1.026 | 0.975 | 20.99 |
| earlier gain partition, follower 30 fingers | 1.030 | 0.971 | 20.33 |
| earlier gain partition, follower 20 fingers | 1.035 | 0.967 | 19.62 |
| DC block 10 pF | 1.101 | 0.908 | 18.35 |

A smaller follower hardly helps, because mu of 1.05 needs 60 ohm or more of output resistance at 0.1 GHz, which would cost more than 2 dB of S21. A 10 pF DC block clears the target with margin and leaves the band alone, so the block is now 10 pF, drawn as two 5 pF cap_cmim in parallel because the kit's deck allows at most 5625 um2 for one MIM (MIM.g, which failed DRC on a single 81.6 um square plate). With it the sparam bench on the extracted core gives mu_min of 1.110 (ff_cold) to 1.182 (ss_hot) (`signoff run`, stopped after the sparam bench, single-plate block).
