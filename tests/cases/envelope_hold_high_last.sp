* Stand-in: gain spikes of 1.1 from 300 to 320 ns and 1.2 from 500 to 520 ns, in the hold

.param spike1_start=300n spike1_stop=320n spike1_factor=1.1
.param spike2_start=500n spike2_stop=520n spike2_factor=1.2
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0
.include envelope_standin.inc
