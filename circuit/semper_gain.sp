* SEMPER-GAIN top: RF core, coils, DAC and bias generator
.subckt semper_gain rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin
+ lg=7n ls=1.4n

* coils, outside the drawn core
* A package's bond wires at RFIN and VSSIN count into Lg and Ls, so a packaged bench passes
* them smaller by the wires' inductance.
* Ls returns to VSSIN, which the chip bonds apart from VSS. With a shared return the output
* current flowing back through the ground bond would feed stage 1's degeneration.
xlg rfin gate coil l={lg}
xls src1 vssin coil l={ls}
xld1 vdd d1 coil l=12n
xld2 vdd d2 coil l=12n

xcore gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf vcas pd vdd vss lna_core
xdac code4 code3 code2 code1 code0 pd vctrl idac_string idac_rep idac_amp idac_low vdd vss lna_dac
xbias iref pd trim3 trim2 trim1 trim0 ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low vcas vdd vss lna_bias
.ends semper_gain
