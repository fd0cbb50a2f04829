* SEMPER-GAIN top: RF core, coils, DAC and bias generator
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss

* coils, outside the drawn core
xlg rfin gate coil l=7n
xls src1 vss coil l=1.4n
xld1 vdd d1 coil l=12n
xld2 vdd d2 coil l=12n

xcore gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf pd vdd vss lna_core
xdac code4 code3 code2 code1 code0 pd vctrl idac_string idac_rep idac_amp vdd vss lna_dac
xbias iref pd trim3 trim2 trim1 trim0 ib1 ib3 ibuf idac_string idac_rep idac_amp vdd vss lna_bias
.ends semper_gain
