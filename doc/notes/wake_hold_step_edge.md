# Wake hold: the code-0 level was read inside the first code step

The project row wake_hold missed by 0.061 mV at tt and 0.083 mV at ff_cold, and an earlier note put it down to vctrl creeping up at the end of the hold. A wake run at ff_cold that saved vctrl every 0.2 ns (a design deck beside bench/wake.sp, schematic, `signoff sim`) showed something else. vctrl had settled to 0.7496864 V by 660 ns and stayed there to 686 ns, but the bench took the code-0 level at the instant b0 crossed half of VDD (688.2 ns), when the step's edge had already lifted vctrl to 0.7497711 V through the switch tree. Against that reading the hold looked 71 uV low.

The bench now takes the code-0 level, and ends its watch, 2 ns before b0's half-VDD crossing. A stand-in whose vctrl follows b0 by 0.1 mV times v(code0)/VDD (tests/cases/wake_step_feedthrough.sp) reads a margin of 0 with the new bench and -0.05 mV with the old one.

What is left is real but small: -8.4 uV at tt and -13.2 uV at ff_cold (`signoff sim ... wake`, schematic of the landed circuit). The same run traced it to two slow nodes. The GCT channel nodes settle through rhigh against the branch capacitors (about 58 ns at ff_cold). While they fall, the GCT's gate-to-channel capacitance draws about 1 nA from vctrl through the 20 kohm gate filter, and vctrl's source, the replica diode at 4 uA, has about 9 kohm. Halving rhigh (5 kohm a side) left -2.8 uV at ff_cold in the same design deck. The supply also sags by about 14 uV while M1's gate settles (80 ns), and the DAC output follows it by about a fifth.

With the present stage 2 (24 GCT fingers, 8 pF branch caps, 5 kohm rhigh a side, about 40 ns) the clean-clone CI run on the extracted core gives -0.0002 mV (ss_hot) to -0.019 mV (ff_cold). On the schematic at ff_cold (`signoff sim ... wake --schematic`) 5 kohm gives -0.021 mV and 2.5 kohm -0.0046 mV, but 2.5 kohm also costs 0.3 dB of S21 at ss_hot (16.35 against 16.05 dB, sparam bench, schematic), and the row still misses, so 5 kohm was kept and the row stays on the pending list.

A further design deck beside bench/wake.sp (schematic, ff_cold, `signoff sim`) read the nodes
420 ns and 580 ns after enable, where the extracted run's vctrl creeps up 19 uV. Over that window
the channel nodes fell 0.97 mV, the GCT gate rose 44 uV against vctrl's 19 uV, the DAC amplifier's
output rose 8 uV (its tap 2 uV) and VDD fell 26 uV. The 25 uV across the 20 kohm gate filter is
about 1.2 nA into vctrl, which over the replica's 4 uA accounts for the 11 uV that the replica's
gate-source voltage gained. So the channel nodes' settling is most of what is left, and the
supply a little. Any creep upward at the end of the hold reads as a negative margin, so the row
needs vctrl still falling, or still, at that point. No fourth change was made.

A fourth change, a pole of its own on vctrl, met both rows (note on the pole on vctrl).
