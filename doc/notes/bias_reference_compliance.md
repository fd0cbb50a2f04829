# Bias generator: the IREF pin sat too high for the chip's reference

The bench models the chip's reference as a PMOS mirror on its own supply (bench/fixture.inc, two 4/2 devices at 50 uA). Those devices need 1.13 V (tt) to 1.23 V (ss_hot) of source-gate voltage, so their output already leaves saturation when the IREF pin climbs above a few hundred mV. The first generator held the pin at the master gate plus the reference switch's drop, 0.55 V at ss_hot (0.475 V master gate, 82 mV switch). The reference then delivered 45.1 uA instead of 50 uA at ss_hot, and every bias line, M1's replica among them, came out 10 % low there (`signoff sim signoff/dev_bias.toml bias_split`, a scratch copy of semper_gain.toml with extra bench lanes, schematic, trim 8, no mismatch, old netlist).

A swept DC run of the stand-in alone (plain ngspice, pin held by a source) gives the budget: at ss_hot it delivers 49.5 uA into 0.2 V, 49.0 uA into 0.3 V and 46.3 uA into 0.5 V, and at tt 49.7 uA into 0.3 V.

The NMOS units are now wide self-cascodes (1/2 under 12/0.75 per 1 uA unit). Wide devices have the lowest threshold in this kit, so the master gate sits at 0.26 V (ff_hot) to 0.41 V (ss_cold). The reference switch is 20 um wide and drops about 20 mV. The pin now sits at 0.27 V (ff_hot) to 0.43 V (ss_cold), and the stand-in delivers 48.4 uA at ss_hot, 49.1 uA at ss_cold, 49.6 uA at tt and 49.9 uA at ff_hot and ff_cold (`signoff sim signoff/semper_gain.toml bias_split`, schematic, trim 8, no mismatch). What is left, 3 % at ss_hot, is the stand-in's own slope, and the trim takes it.
