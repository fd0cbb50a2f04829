# Cascode gates on vcas instead of VDD

In the first release M2, the cascode over M3 (M4) and both replica cascodes had their gates on VDD. Each replica's drain is its own gate, near one VGS, so above about 1.1 V the replica cascodes sat in triode while M1 and M3 kept their drains at VDD less a cascode VGS. The replica then no longer copied its device, and the supply current at one trim code moved 8.7 % from 1.08 to 1.32 V at ff and 85 C. The trim bench never saw this, because it searched at each corner's own supply.

We first swept an ideal cascode gate level on the schematic at every corner (plain ngspice runs of semper_gain with vcas from a source, trim 8, code 31). No fixed level serves every corner. At ss_cold M1 only leaves triode with vcas near 0.95 V, and S21 falls from 17.3 dB at 0.95 V to 7.4 dB at 0.8 V. At ff_hot the stage-2 replica cascode leaves saturation above about 0.9 V. The level that works follows M1's VGS, which moves from 0.54 V (ff_hot) to 0.71 V (ss_cold).

vcas is therefore made in lna_bias from a diode of one M1 finger at M1's current density, under 7.5 kohm of rppd, fed with 40 uA from the DAC distribution's gate by a plain PMOS. It sits at M1's VGS plus about 0.3 V: 0.988 V at ss_cold, 0.948 V at ss_hot, 0.950 V at tt, 0.852 V at ff_hot and 0.918 V at ff_cold (`signoff sim signoff/semper_gain.toml cascode_op --schematic`, every corner, trim 8, code 31, on the circuits of commit a906d33, which differ from the final tree only in the DAC's transmission gate). At 1.08 V and ss_cold the feed has only about 90 mV left, and where it gives up current vcas only comes down a little.

## Three things that went wrong on the way

With vcas on its own node and no capacitance beside the cascodes, the cascode gates were not held at RF. S21 at code 31 rose by 1.3 dB at tt and S11 degraded from -13.4 dB to -10.7 dB (plain ngspice run of the schematic at tt). Each stage now carries a 2 pF MIM from vcas to VSS beside its cascode, which restored the figures of the ideal sweep within 0.1 dB.

With the replica cascode of stage 1 in 3 fingers, the operating point run showed M1's replica 20 mV into triode at ff_hot and 9 mV at ss_hot, while the stage-2 replica cascode had only 18 mV to spare at ff_hot, so moving vcas could not help both. The stage-1 replica cascode now has 4 fingers. Its VGS falls by about 30 mV, which lifts the replica's middle node to where M1's drain sits.

In the first full run after the change (`signoff run signoff/semper_gain.toml` on a copy of the tree, every corner) the output envelope during a wake rose to 1.49 times its code-0 level at tt, failing wake_envelope at three corners. vcas started from 0 V in power-down and had to slew its 4 pF of decoupling with 40 uA, about 100 ns. Meanwhile the replica cascodes were off, the stage gate lines ran up towards VDD, and M1 came up overdriven. vcas is now held at VDD in power-down, where the cascode gates sat in the first release, and the diode's leg opens so that nothing flows meanwhile. After a wake vcas comes down to its level, 4 pF against about 8.5 kohm, near 35 ns. Both wake rows are met at every corner again in the clean-clone CI run of commit ca4e19c.

## Operating points

VDS less the PSP model's own saturation voltage (vdss), trim 8, code 31, at the corner's own supply (`signoff sim signoff/semper_gain.toml cascode_op --schematic`, same run as above). M6 and M6c are the follower's cascoded sink (note on the follower sink).

| device | ss_cold, 1.08 V | ss_hot, 1.08 V | tt, 1.2 V | ff_hot, 1.32 V | ff_cold, 1.32 V |
|---|---|---|---|---|---|
| M1 | +44 mV | +25 mV | +65 mV | +35 mV | +73 mV |
| M1's replica | +52 mV | +29 mV | +62 mV | +21 mV | +66 mV |
| its cascode (M2's replica) | +280 mV | +196 mV | +145 mV | +64 mV | +136 mV |
| M3 | +106 mV | +90 mV | +128 mV | +102 mV | +135 mV |
| M3's replica | +91 mV | +68 mV | +99 mV | +57 mV | +104 mV |
| its cascode (M4's replica) | +233 mV | +140 mV | +94 mV | +9 mV | +88 mV |
| M6 | +46 mV | +7 mV | +24 mV | +3 mV | +36 mV |
| M6c | +27 mV | +21 mV | +181 mV | +339 mV | +348 mV |

M2 and M4 have 570 mV or more at every corner. The tightest device is M4's replica at ff_hot, where the stage-2 replica stack has only about 70 mV of VGS left over its two saturation voltages, so any one vcas leaves it close.

## What it buys

The project row supply_one_trim searches the trim once at 1.20 V on a mismatch sample and then reads the supply current at 1.08 and 1.32 V with the same code, the reference stand-in held at 1.20 V. In the clean-clone CI run of commit ca4e19c the 150 samples spread from 8.317 to 8.672 mA against 8.075 to 8.925 mA. At trim 8 with no mismatch the supply moves about -1.1 % to +1.0 % from 1.08 to 1.32 V around its 1.20 V value at ff_hot, against -4.1 to +4.3 % before.
