# Bias generator: slow DAC feeds let vctrl dip during the wake

Once the IREF pin was lowered, the DAC feeds carried their full share at ss_hot instead of 10 % less, and vctrl at code 0 rose from 0.94 V to 0.976 V there. With the first self-cascode sizes on the DAC gate (4/2 under 16/0.5 per finger) the feeds settled in about 107 ns, and the DAC amplifier, already awake, pulled vctrl down to 0.934 V while the string current was still rising: 42 mV under its code-0 level while the stages were up (`signoff sim signoff/dev_bias.toml wake --corner ss_hot`, a scratch copy of semper_gain.toml with extra bench lanes, schematic, project row wake_hold). The old netlist, run the same way, dipped to 0.949 V, which stayed above its lower code-0 level of 0.941 V. Wider devices (8/2 under 32/0.5) made it worse: 190 ns and a 125 mV dip.

The DAC feeds now use 2/1 under 12/0.5 per finger, less than half the old gate area. They settle in 85 ns at ss_hot (bias_check) and the dip is back to the slow creep of 0.07 mV that the project row already lists. Note that vctrl at code 0 still sits at 0.976 V at ss_hot, above the specification's 0.9 V, and its feed has about 0.1 V left there.
