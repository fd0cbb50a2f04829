# DAC amplifier: input pair in triode at the bottom taps

The first amplifier had a wide PMOS input pair in weak inversion with its body tied to the tail, to lower its threshold for taps near 0 V. That made the pair's Vgs (0.38 V at tt) nearly equal to the Vgs of its NMOS mirror load, so with a tap of 10 mV each input device had only 50 to 70 mV across it. The first stage lost most of its gain and the buffer output stopped at 55 mV at code 31 instead of 31 mV (direct ngspice operating point, tt, ideal 10 uA feeds).

The pair's body now sits on VDD. The body effect lifts its Vgs to 0.49 to 0.59 V over the corners, which leaves at least 0.17 V across each input device at code 31 (ss_cold) while the tail keeps more than 0.3 V at code 0 and 1.08 V. The mirror load is long (8 um by 4 um) for output resistance, since this kit's NMOS keeps an Early voltage of only about 3 V even at L = 8 um.
