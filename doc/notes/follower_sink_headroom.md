# Follower sink: headroom at 1.08 V

The follower's cascoded sink (M6 under M6c, 86 fingers each) shared about 0.38 V at ss_hot and 0.33 V at ss_cold between two saturation voltages near 0.2 V each. With the cascode gates 0.19 V above the lower gates, M6 sat 56 mV into triode at ss_hot and 11 mV at ss_cold, and M6c 17 mV at ss_hot (VDS less the PSP model's vdss, plain ngspice op runs of the schematic at trim 8, code 31). The copy then depended on the follower's source, and the sink gave up current as the output swung down.

Both devices are now 216 fingers, 2.5 times the width the current needs, with the replica stack in 5 fingers so the ratio stays at 43. That lowers both saturation voltages by 20 to 40 mV. The replica's resistor grew from 7 to 8 um, which lifts the cascode gates to about 0.21 V over the lower gates and moves the lower drain up to where M6 needs it. At ss_hot M6 now has 7 mV and M6c 21 mV, and at ss_cold 46 and 27 mV (`signoff sim signoff/semper_gain.toml cascode_op --schematic` on the circuits of commit a906d33, which differ from the final tree only in the DAC's transmission gate). At 172 fingers ss_hot still left M6 2 mV short (same bench on the tree before the last widening).

The wider sink puts more drain area on the follower's source. S22 at code 31 at tt went from -18.2 to -16.5 dB and S21 fell by 0.07 dB (plain sp runs of the schematic at tt), and the power-down current at ff_hot rose from 1.84 uA (CI run of commit 3e098fb) to 2.72 uA (CI run of commit ca4e19c), because the sink is what leaks there.
