# Compression at code 31 comes from the GCT, not from M3

With the cascoded stage 2, bench/compression.sp at tt (`signoff sim`, schematic) gives 18.08 dB at -50 dBm and an input 1 dB compression point of -35.7 dBm, against about -31 dBm for the first cut, and the gain has already dropped 0.33 dB at -40 dBm. M3's gate swings only 25 mV there. The same deck with the GCT's gate tied to ground (a direct ngspice run of the bench with that one line changed, tt) gives 18.72 dB at -50 dBm and a compression point of -28.1 dBm.

At code 31 vctrl sits only about 0.11 V under the GCT's threshold (0.341 V at tt), because the least-step row needs the last codes to still move the gain. The channel ends are held at ground through rhigh and follow the swing of M3's gate and of the stage output through the 8 pF caps, so on every negative half-cycle the GCT's gate-to-source voltage rises by the swing and the channel conducts. The conduction grows exponentially with the swing, so the branch shunts the stage harder as the tone grows. The leakage through the branch costs 0.6 dB of small-signal gain at code 31 as well.

Pulling code 31 further under the threshold would fix this, but the GCT then stops moving the gain over the last codes at ff_hot (the step from code 30 to 31 fell to 0.08 dB with a 128-finger replica in a direct run of the codes deck), and vctrl at code 31 is already 0.22 V at ff_hot, so the 0.1 V floor leaves only 0.12 V to give. A bottom tap that puts code 31 alone one large step under code 30 would keep the other steps and take that 0.12 V. It is not in this change, and the stretch aim for the compression point near -22 dBm is missed by about 14 dB.

The fixed level at code 31 that the last paragraph proposes is now in place, outside the string, and the attempts that followed are in the note on IIP3 at code 31.
