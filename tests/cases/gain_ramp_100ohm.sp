* Stand-in: gain of -10 + 0.8*code dB, 100 ohm input (S11 of 1/3)
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* code read from the pins, which the bench drives through 1 kohm
bcode code_value vss v = 16*(v(code4) > v(vdd)/2 ? 1 : 0) + 8*(v(code3) > v(vdd)/2 ? 1 : 0) + 4*(v(code2) > v(vdd)/2 ? 1 : 0) + 2*(v(code1) > v(vdd)/2 ? 1 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0)
bvctrl vctrl vss v = 0.9 - 0.8*v(code_value)/31

* 100 ohm input, 50 ohm output
rin rfin vss 100
bgain drive vss v = 2*pwr(10, (-10 + 0.8*v(code_value))/20)*v(rfin)
rout drive rfout 50

* DC paths for the pins
riref iref vss 10k
rhold_rfin rfin vss 1meg
rhold_rfout rfout vss 1meg
rhold_pd pd vss 1meg
rhold_code4 code4 vss 1meg
rhold_code3 code3 vss 1meg
rhold_code2 code2 vss 1meg
rhold_code1 code1 vss 1meg
rhold_code0 code0 vss 1meg
rhold_trim3 trim3 vss 1meg
rhold_trim2 trim2 vss 1meg
rhold_trim1 trim1 vss 1meg
rhold_trim0 trim0 vss 1meg
rhold_vdd vdd vss 1meg
.ends semper_gain
