* Stand-in: supply current of trim_rising that rises by 0.05 % from 1 ns to 2 ns of a transient
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* trim code read from the pins
btrim trim_value vss v = 8*(v(trim3) > v(vdd)/2 ? 1 : 0) + 4*(v(trim2) > v(vdd)/2 ? 1 : 0) + 2*(v(trim1) > v(vdd)/2 ? 1 : 0) + (v(trim0) > v(vdd)/2 ? 1 : 0)

* supply current
bsupply vdd vss i = (8.62e-3 + (v(trim_value) - 5)*0.3e-3)*(1 + 0.5e-3*min(max((time - 1e-9)/1e-9, 0), 1))

* RF path, 50 ohm at each end
rin rfin vss 50
rout rfout vss 50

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
.ends semper_gain
