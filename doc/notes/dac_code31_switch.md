# The code-31 switch in the DAC

At code 31 the GCT filter's input leaves the replica-lifted level (vlevel) for the fixed low level, and at every other code a transmission gate joins the two. The first sizing, 4 um of NMOS and 8 um of PMOS, was meant to stay at a few kohm. A plain ngspice run of the gate alone at ss_cold and 1.08 V, with 1 uA through it, gave 0.4 kohm at 0.2 V but 23.6 kohm at 0.55 V, where both devices sit near their thresholds. That is more than the filter's own 20 kohm, so at mid-span the GCT's gate filter ran at about twice its time constant. The wake rows were met with it (clean-clone CI run of commit a906d33), but the gate was not what its comment said.

The gate is now three times as wide, 12 um and 24 um, which gives 8.3 kohm at 0.55 V at ss_cold and 0.1 kohm or less at every level at ff_hot (same run of the gate alone). With it the wake bench gives a vctrl error of 0.235 LSB at ss_cold (0.231 before) and keeps every wake row met at every corner, and the DAC loop keeps 85.7 degrees at ff_hot (`signoff sim signoff/semper_gain.toml wake` at each corner and `dac_loop` at tt, ss_cold and ff_hot, on a copy of the tree with the wider gate). The low level's own switch, 2 um of NMOS with its gate at VDD, passes 0.13 V through about 0.6 kohm at ss_cold.
