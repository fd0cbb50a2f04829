# Bias generator: long mirrors drifted with supply

The first version used plain NMOS mirrors with l = 4 um for the master and trim legs. In this kit a long NMOS in moderate inversion still moves about 15 %/V with drain voltage (0.5 to 0.9 V at tt). The legs' drains sit at VDD less the PMOS diode voltage while the master's drain sits at its own gate voltage, so the gap grows with VDD. In bench/bias_check.sp at trim 8, ib1 was 98.3 % of IREF at ss_cold and 107.6 % at ff_cold, and the untrimmed DAC lines were 10 % high at tt.

Every NMOS unit is now a self-cascode: a 0.5 um by 4 um device under a 4 um by 0.5 um device on the same gate. The upper device holds the lower drain between 0.14 and 0.23 V in every unit, so the master and the legs see nearly the same drain voltage. After the change ib1 runs from 97.6 % of IREF (ss_cold) to 102.6 % (ff_hot and ff_cold), and idac_string from 101.7 % to 105.9 % of its 10 uA (bias_check, `signoff sim`, schematic, every corner). What remains is the PMOS outputs' own slope and is well inside the trim range. A separately biased cascode would do better, but would need a bias loop with its own start-up.
