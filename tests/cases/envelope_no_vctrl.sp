* Stand-in: the envelope stand-in with no spike and its control node named vcontrol, so a probe of xdut.vctrl finds nothing
.param spike1_start=1 spike1_stop=2 spike1_factor=1 spike2_start=1 spike2_stop=2 spike2_factor=1
.param dip_start=1 dip_stop=2 dip_v=0 end_v=0

.subckt coil a b l=1n
rloss a mid 0.1
lcoil mid b {l}
.ends coil

.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* pd and code pins, read at half VDD
bawake awake vss v = 1/(1 + exp((v(pd) - v(vdd)/2)/0.02))
bcode code_value vss v = 16*(v(code4) > v(vdd)/2 ? 1 : 0) + 8*(v(code3) > v(vdd)/2 ? 1 : 0) + 4*(v(code2) > v(vdd)/2 ? 1 : 0) + 2*(v(code1) > v(vdd)/2 ? 1 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0)

* vctrl
btarget target vss v = v(vdd) + v(awake)*(0.8 - 0.015*v(code_value) - v(vdd))
rvctrl target settled 10k
cvctrl settled vss 1p
vshape shape vss pwl(0 0 {dip_start} 0 {dip_start + 0.1n} {dip_v} {dip_stop} {dip_v} {dip_stop + 0.1n} {end_v})
bvctrl vcontrol settled v = (v(slept) > 0.5 || {spikes_always} > 0) ? v(shape) : 0

* asleep at the operating point, held for 1 s
bpd_copy pd_copy vss v = v(pd) > v(vdd)/2 ? 1 : 0
rslept pd_copy slept 1meg
cslept slept vss 1u

* two gain spikes, each a factor over a time span
vspike1 spike1 vss pwl(0 1 {spike1_start} 1 {spike1_start + 0.1n} {spike1_factor} {spike1_stop} {spike1_factor} {spike1_stop + 0.1n} 1)
vspike2 spike2 vss pwl(0 1 {spike2_start} 1 {spike2_start + 0.1n} {spike2_factor} {spike2_stop} {spike2_factor} {spike2_stop + 0.1n} 1)

* RF path: 50 ohm in, 2*gain*v(rfin) behind 50 ohm, so v(rfout) = gain*v(rfin) into the bench's 50 ohm
rin rfin vss 50
bspikes spikes vss v = (v(slept) > 0.5 || {spikes_always} > 0) ? v(spike1)*v(spike2) : 1
bgain drive vss v = 2*(0.001 + v(awake)*(pwr(10, (-10 + 0.6*v(code_value))/20) - 0.001))*v(spikes)*v(rfin)
rout drive rfout 50

* DC paths for the static pins
riref iref vss 10k
rhold_trim3 trim3 vss 1meg
rhold_trim2 trim2 vss 1meg
rhold_trim1 trim1 vss 1meg
rhold_trim0 trim0 vss 1meg
.ends semper_gain
