# Output buffer: the sink drifted from its diode

The buffer's current sink was a plain L = 0.5 um copy of a 2-finger diode. Its drain is the follower's source, which sits at VDD less the follower's gate-source voltage: 0.31 V at ss_cold and 0.64 V at ff_hot, while the diode's drain sat at its own gate near 0.45 to 0.54 V. An L = 0.5 um device in this kit moves about 40 %/V with its drain, so the sink ran from 10.4 % under its width ratio (ss_cold) to 7.5 % over it (ff_hot), and that alone moved the supply current by -4 % to +3 % (`signoff sim signoff/dev_bias.toml bias_split`, a scratch copy of semper_gain.toml with extra bench lanes, schematic, trim 8, no mismatch, old netlist).

The sink is now a cascode. The lower device keeps its 145 fingers at L = 0.5 um and the upper one is 145 fingers at L = 0.3 um, no wider than the old sink, so the output node sees no more drain area. The replica is the same stack in 2 fingers, with rppd (about 3.6 kohm) between the cascode gate and the lower gate, fed by ibuf, so the cascode gates sit about 0.19 V above the lower gates and both lower drains sit at 0.15 to 0.2 V. A 0.3 um cascode has a lower threshold than a 0.13 um one, which keeps it saturated with 0.30 V at the output at ss_cold, and it holds the lower drain about twice as well (+2.2 % against +4.4 % at ff_hot, in plain ngspice runs of the sink and its replica alone).

The copy now runs from 2.5 % under the width ratio (ss_hot) to 2.0 % over it (ff_hot), and -0.2 % at tt (`signoff sim signoff/semper_gain.toml bias_split`, schematic, trim 8, no mismatch). What is left at ss_hot is the cascode near the edge of saturation with 0.34 V at the output. The stacked sink also leaks less in power-down, where the follower's gate stays at VDD: the powerdown row at ff_hot fell from 4.45 uA to 2.04 uA (`signoff sim signoff/semper_gain.toml powerdown --corner ff_hot`).

The stack costs headroom on ibuf, which now sits at 0.61 to 0.76 V instead of 0.42 to 0.54 V. The resistor is sized for the 50 uA of ibuf, so its length scales with 1/ibuf if the branch currents are re-partitioned.
