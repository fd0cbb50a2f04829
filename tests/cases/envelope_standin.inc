* Stand-in for the envelope benches: a gain of 10^((-10 + 0.6*code)/20) from v(rfin) to rfout
* while awake and 0.001 asleep, times two spikes that a case shapes with its parameters.
* vctrl settles from VDD to 0.8 - 0.015*code through 10 ns, plus the case's shape.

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
bvctrl vctrl settled v = v(shape)

* two gain spikes, each a factor over a time span
vspike1 spike1 vss pwl(0 1 {spike1_start} 1 {spike1_start + 0.1n} {spike1_factor} {spike1_stop} {spike1_factor} {spike1_stop + 0.1n} 1)
vspike2 spike2 vss pwl(0 1 {spike2_start} 1 {spike2_start + 0.1n} {spike2_factor} {spike2_stop} {spike2_factor} {spike2_stop + 0.1n} 1)

* RF path: 50 ohm in, 2*gain*v(rfin) behind 50 ohm, so v(rfout) = gain*v(rfin) into the bench's 50 ohm
rin rfin vss 50
bgain drive vss v = 2*(0.001 + v(awake)*(pwr(10, (-10 + 0.6*v(code_value))/20) - 0.001))*v(spike1)*v(spike2)*v(rfin)
rout drive rfout 50

* DC paths for the static pins
riref iref vss 10k
rhold_trim3 trim3 vss 1meg
rhold_trim2 trim2 vss 1meg
rhold_trim1 trim1 vss 1meg
rhold_trim0 trim0 vss 1meg
.ends semper_gain
