# Extracted core gains over its schematic

The extracted lna_core shows more S21 than its schematic, where the plan expected extraction to cost up to 1 dB. In core_sparam (the core alone between its lumped coils, vctrl at 0.1 V) at tt the lowest S21 over the band is 17.10 dB extracted against 14.79 dB on the schematic, and the whole circuit's sparam bench at code 31 gives 16.18 dB against 14.33 dB (`signoff sim signoff/semper_gain.toml sparam --corner tt`, with and without `--schematic`).

About 0.9 dB of the difference is the model, not the wiring. signoff simulates the extracted transistors finger by finger, with more gate capacitance and less gate resistance than one multi-finger instance. Splitting every multi-finger device of the schematic into one-finger instances, in a copy of the tt run of core_sparam, raised its S21 from 14.79 to 15.72 dB at the same 8.57 mA. The remaining 1.4 dB was not traced. The extracted netlist also differs in its 833 fF of wiring capacitance and in the junction areas of each finger.

The extracted figure is therefore not a conservative bound on the schematic. A review of the RF margins should read both columns, and the schematic's wire loads (removed from the drawn stages) should not be taken as the layout's.
