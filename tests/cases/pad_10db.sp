* Stand-in: matched 50 ohm T pad of 10 dB (voltage ratio sqrt(10))
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin
rseries_in rfin middle 25.9746927
rseries_out middle rfout 25.9746927
rshunt middle vss 35.1364184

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
