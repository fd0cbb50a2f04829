# Bias generator: the IREF switch starved the reference at ss_cold

The series switch that opens IREF in power-down sits between the pin and the master gate, so its source is lifted to the master gate voltage (about 0.50 V at ss_cold) while its gate can rise only to VDD (1.08 V). The first version used a minimum-length NMOS (w = 10 um, l = 0.13 um). With its threshold raised by the source-to-body voltage, it could not carry 50 uA, the pin climbed until the reference mirror left saturation, and bench/bias_check.sp at ss_cold read 38.8 uA into the pin instead of 50 uA. A stack of two switches (l = 1 um, 10 um each), tried to cut leakage, also failed there: the pin sat at 0.88 V and the reference delivered 47.4 uA.

The fix is a single long-channel switch (w = 10 um, l = 1 um). In this kit the threshold falls with channel length, so the long device conducts with the little overdrive available. It drops 82 mV at ss_hot and 64 mV at ss_cold, and the reference delivers 49.7 uA at ss_cold (bias_check, `signoff sim`, schematic). The width is not raised further because the switch's leakage sets the power-down current (see the note on power-down leakage of long NMOS devices).
