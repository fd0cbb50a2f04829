# Extracted core gains over its schematic

The extracted lna_core shows more S21 than its schematic, where the plan expected extraction to cost up to 1 dB. In core_sparam (the core alone between its lumped coils, vctrl at 0.1 V) at tt the lowest S21 over the band is 17.10 dB extracted against 14.79 dB on the schematic, and the whole circuit's sparam bench at code 31 gives 16.18 dB against 14.33 dB (`signoff sim signoff/semper_gain.toml sparam --corner tt`, with and without `--schematic`).

About 0.9 dB of the difference is the model, not the wiring. signoff simulates the extracted transistors finger by finger, with more gate capacitance and less gate resistance than one multi-finger instance. Splitting every multi-finger device of the schematic into one-finger instances, in a copy of the tt run of core_sparam, raised its S21 from 14.79 to 15.72 dB at the same 8.57 mA. The remaining 1.4 dB was not traced. The extracted netlist also differs in its 833 fF of wiring capacitance and in the junction areas of each finger.

The extracted figure is therefore not a conservative bound on the schematic. A review of the RF margins should read both columns, and the schematic's wire loads (removed from the drawn stages) should not be taken as the layout's.

With the present sizes (cascoded M3 of 88 fingers, 8 pF branch caps, 10 pF output block) the sign has turned. The whole circuit's sparam bench gives 15.00 dB extracted against 17.49 dB on the schematic at tt, and 13.62 dB against 16.35 dB at ss_hot (the clean-clone CI run against `signoff sim signoff/semper_gain.toml sparam codes noise --schematic`), so extraction now costs 2.5 to 2.7 dB of S21, against the plan's 1 dB. The range falls from 26.1 to 24.7 dB at tt and NF rises from 2.86 to 3.22 dB. The core is one row 866 um long with 1,250 fF of wiring, and each RF net crosses much of it on its own Metal2 track, so node A, M3's gate and the stage-2 output carry tens of fF more than the schematic's estimated loads did, which detunes both interstage tanks. Every extracted-core row is still met at every corner. A shorter placement with the tanks' nets kept local is the way to win the budget back, and it is not in this change.
