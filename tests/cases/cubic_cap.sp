* Stand-in: cubic amplifier, a1 = 2, a3 = -20 per V^2, 1 pF in series with the output (gain rising with frequency)
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* a1*v(rfin) + a3*v(rfin)^3 behind 50 ohm and 1 pF
rin rfin vss 50
bout drive vss v = 2*(2*v(rfin) - 20*v(rfin)*v(rfin)*v(rfin))
rout drive output_cap 50
cout output_cap rfout 1p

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
