# IIP3 at code 31: three attempts toward -12 dBm

The first release reached an input 1 dB compression point of -34.9 dBm and an IIP3 of -25.9 dBm at code 31 (tt, schematic, as the design review measured it), because the GCT's gate sat at 0.35 V, within about 0.1 V of its threshold, and every negative swing of its channel turned it on (note on GCT compression at code 31). The stretch limit is -12 dBm. All figures below are the iip3 bench at tt on the schematic, run with `signoff sim signoff/semper_gain.toml iip3 --corner tt --schematic` on copies of the tree that differ only as said.

The first attempt is the fixed code-31 level. At code 31 the GCT filter's input switches from vctrl to a level near 0.13 V, made by 2 uA from the bias generator in 65 kohm of rppd inside the DAC, and a transmission gate opens the path from the replica. A decoder of kit cells (nand4, nor3) selects it only at code 31 with PD low, so power-down still takes the GCT gate to VDD. The vctrl_floor row reads the filter's input and gives 0.118 V at ff_cold, the lowest corner. P1dB moved to -29.0 dBm and IIP3 to -18.25 dBm with 18.1 dB of small-signal gain, so the output-referred IIP3 is about -0.1 dBm. The follower now sets the limit: RFOUT clips near the sink current times 50 ohm, about 110 mV.

The second attempt gave the follower's sink its headroom back at 1.08 V (note on the follower sink), which was needed anyway. At tt it changes little, because there the sink had headroom already: -18.40 dBm with 172 fingers and -18.5 dBm with the 216 that were kept (linearity table, commit 28f4b84).

The third attempt raised the sink's current by 25 % (215 fingers against the replica's 4, on the 172-finger version). IIP3 rose to -17.57 dBm, but the small-signal gain also rose by 0.5 dB, so the output-referred IIP3 gained only 1.1 dB of the 1.9 dB that the current allows. It also adds 0.55 mA at trim 8, which the supply row (8.5 mA within 5 %) leaves no room for unless the other stages give it up, and stage 2 cannot (the branch must stay well under gm3 at code 0) while stage 1 sets the noise figure. It was not kept.

Reaching -12 dBm at about 18 dB of gain needs an output-referred IIP3 near +6 dBm, about 6 dB above what the follower gives now, so roughly twice its current. With the supply current fixed at 8.5 mA that is out of reach for this architecture. The stretch row stays unmet at -18.5 dBm on the schematic and -17.3 dBm on the extracted core, whose gain is lower (clean-clone CI run of commit ca4e19c).
