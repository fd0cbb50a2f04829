* Stand-in: gain spikes of 100 from 670 to 700 ns, before the ramp starts near 0.72 us, and of 10 from 1965 to 1995 ns, more than 300 ns after it ends near 1.66 us

.param spike1_start=670n spike1_stop=700n spike1_factor=100
.param spike2_start=1965n spike2_stop=1995n spike2_factor=10
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0
.include envelope_standin.inc
