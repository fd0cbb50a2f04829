* Stand-in: matched T pad of 6.02 dB at code 31 and 10 dB at codes 0 to 30
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* code read from the pins, which the bench drives through 1 kohm
bcode code_value vss v = 16*(v(code4) > v(vdd)/2 ? 1 : 0) + 8*(v(code3) > v(vdd)/2 ? 1 : 0) + 4*(v(code2) > v(vdd)/2 ? 1 : 0) + 2*(v(code1) > v(vdd)/2 ? 1 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0)

* T pad of 6.02 dB where the condition holds, 10 dB elsewhere, as conductances
bseries_in rfin middle i = v(rfin, middle)/(v(code_value) > 30.5 ? 16.6666667 : 25.9746927)
bseries_out middle rfout i = v(middle, rfout)/(v(code_value) > 30.5 ? 16.6666667 : 25.9746927)
bshunt middle vss i = v(middle)/(v(code_value) > 30.5 ? 66.6666667 : 35.1364184)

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
