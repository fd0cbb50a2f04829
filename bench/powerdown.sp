SEMPER-GAIN power-down current: VDD plus the IREF pin, PD high
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.param trim=15 code=0

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50

* PD high and code pins low through 1 kohm, as the sequencer leaves them
vpd pds 0 {vdd}
rpd pds pd 1k
rc4 code4 0 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 0 1k
rc0 code0 0 1k

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
tran 1n 2u
meas tran idd_a avg i(vsupply) from=1u to=2u
meas tran iref_a avg i(virefpin) from=1u to=2u
let idd_ua = (abs(idd_a) + abs(iref_a))*1e6
let vdd_ua = abs(idd_a)*1e6
let iref_pin_ua = abs(iref_a)*1e6
echo "idd_ua = $&idd_ua"
echo "vdd_only_ua = $&vdd_ua"
echo "iref_pin_ua = $&iref_pin_ua"
.endc
.end
