* Stand-in: no spike, vctrl 5 mV under its level from 500 to 520 ns and 3 mV over it from 640 ns on

.param spike1_start=1 spike1_stop=2 spike1_factor=1
.param spike2_start=1 spike2_stop=2 spike2_factor=1
.param dip_start=500n dip_stop=520n dip_v=-5m end_v=3m
.include envelope_standin.inc
