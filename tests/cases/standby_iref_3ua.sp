* Stand-in: 1.5 uA from vdd and 3 uA into the iref pin while pd is high, 8 mA from vdd when awake
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* standby currents
bsupply vdd vss i = v(pd) > v(vdd)/2 ? 1.5u : 8m
iiref iref vss 3u

* DC paths for the pins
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
