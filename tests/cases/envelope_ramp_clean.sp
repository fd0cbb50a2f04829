* Stand-in: no spike

.param spike1_start=1 spike1_stop=2 spike1_factor=1
.param spike2_start=1 spike2_stop=2 spike2_factor=1
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0
.include envelope_standin.inc
