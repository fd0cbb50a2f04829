* Stand-in: the wake of wake_m1_slowest.sp with vctrl 20 mV over its final level from 1.9 to 2.3 us, falling
* back by 2.4 us, so that it is more than one LSB (15 mV) away until 2.325 us. Stage currents of 4, 2 and 3 mA,
* vctrl = 0.8 - 0.015*code settling from VDD, and a gain of 4*code/31 from v(rfin) behind 50 ohm

* Stand-in coil, a series resistance of 0.1 ohm
.subckt coil a b l=1n
rloss a mid 0.1
lcoil mid b {l}
.ends coil

.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* pd and code pins, read at half VDD
bawake awake vss v = 1/(1 + exp((v(pd) - v(vdd)/2)/0.02))
bcode code_value vss v = 16*(v(code4) > v(vdd)/2 ? 1 : 0) + 8*(v(code3) > v(vdd)/2 ? 1 : 0) + 4*(v(code2) > v(vdd)/2 ? 1 : 0) + 2*(v(code1) > v(vdd)/2 ? 1 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0)

* Each stage draws final*(1 - share*exp(-(t - 100 ns)/tau)) while pd is low: stage 1 from
* its drain coil through its source coil, stage 2 through its drain coil, the buffer from VDD.
xld1 vdd d1 coil l=12n
xls src1 vss coil l=1.4n
xld2 vdd d2 coil l=12n
bstage1 d1 src1 i = v(awake)*4m*(1 - exp(-(time - 100n)/188.739n))
bstage2 d2 vss i = v(awake)*2m*(1 - exp(-(time - 100n)/160.911n))
bbuffer vdd vss i = v(awake)*3m*(1 + 0.5*exp(-(time - 100n)/160.911n))

* vctrl at VDD while asleep and 0.8 - 0.015*code awake, through 10 ns, then a shape in series
btarget target vss v = v(vdd) + v(awake)*(0.8 - 0.015*v(code_value) - v(vdd))
rvctrl target settled 10k
cvctrl settled vss 1p
vshape vctrl settled pwl(0 0 1.8u 0 1.9u 20m 2.3u 20m 2.4u 0)

* RF path: 50 ohm in, gain source with a series tank tuned to 2.3 GHz, 50 ohm out
rin rfin vss 50
bgain drive vss v = v(awake)*4*v(code_value)/31*v(rfin)
ltank drive tank 1n
ctank tank series 4.78834p
rout series rfout 50

* DC paths for the static pins
riref iref vss 10k
rhold_trim3 trim3 vss 1meg
rhold_trim2 trim2 vss 1meg
rhold_trim1 trim1 vss 1meg
rhold_trim0 trim0 vss 1meg
.ends semper_gain
