# DAC: vctrl undershot its code-0 level after a wake

After power-down vctrl comes down from VDD to its code-0 level. With a 5 uA PMOS source on the amplifier's output node, the output NMOS was nearly off at code 0, the node settled slowly, and vctrl undershot the code-0 level by 0.65 mV at tt and 1.92 mV at ff_hot (wake bench, project row wake_hold, full `signoff run`, schematic). While the stages are awake, any vctrl below its code-0 level means a gain above the code-0 gain.

The output source now carries 20 uA. In single wake runs at tt and ff_hot the undershoot fell to 0.055 mV and 0.20 mV with 10 uA, and to 0.005 mV and 0.010 mV with 20 uA, and the phase margin at ff_hot rose from 73 to 85 degrees. The DAC draws 15 uA more. What is left is a slow creep of a few tens of uV at the end of the hold, which still fails the strict row (see the pending list).
