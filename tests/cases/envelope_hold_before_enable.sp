* Stand-in: a gain spike of 1000 from 60 to 80 ns, after the tone starts and before enable, and none in the hold

.param spike1_start=60n spike1_stop=80n spike1_factor=1000
.param spike2_start=1 spike2_stop=2 spike2_factor=1
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0
.include envelope_standin.inc
