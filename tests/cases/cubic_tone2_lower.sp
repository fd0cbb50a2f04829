* Stand-in: cubic amplifier (a1 = 2, a3 = -20) with tone 2 and the lower product raised
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin

* v(rfout) = a1*v(rfin) + a3*v(rfin)^3 into the 50 ohm load
* The tone at 2.35 GHz is doubled and the product at 2.25 GHz is doubled, both in phase.
* Both added tones are fixed: they do not grow with the input, so they are no product of it.
rin rfin vss 50
bout drive vss v = 2*(2*v(rfin) - 20*v(rfin)*v(rfin)*v(rfin) + 35.5656e-3*sin(2*pi*2.35e9*time) - 84.351e-6*sin(2*pi*2.25e9*time))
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
