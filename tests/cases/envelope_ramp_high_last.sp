* Stand-in: gain spikes of 0.2 dB from 1750 to 1780 ns and 0.3 dB from 1850 to 1880 ns, after the ramp ends near 1.66 us

.param spike1_start=1750n spike1_stop=1780n spike1_factor={pwr(10, 0.2/20)}
.param spike2_start=1850n spike2_stop=1880n spike2_factor={pwr(10, 0.3/20)}
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0
.include envelope_standin.inc
