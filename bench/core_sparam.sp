lna_core S-parameters alone between its lumped coils, code-31 control, over the band
.include ../circuit/coil.sp
.include ../circuit/lna_core.sp

* bias currents that lna_bias delivers at trim 8
.param ib1_nom=255u ib3_nom=105u ibuf_nom=50u

* coils, as in semper_gain
xlg rfin gate coil l=7n
xls src1 0 coil l=1.4n
xld1 vdd d1 coil l=12n
xld2 vdd d2 coil l=12n

xdut gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf vcas pd vdd 0 lna_core

* supply with its bond wire resistance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.1

* Each bias current comes from the supply with 1 Mohm beside it, about the output
* resistance of the generator's PMOS mirrors.
iib1 vdd ib1 {ib1_nom}
rib1 vdd ib1 1meg
iib3 vdd ib3 {ib3_nom}
rib3 vdd ib3 1meg
iibuf vdd ibuf {ibuf_nom}
ribuf vdd ibuf 1meg

* cascode gate bias as lna_bias makes it: 40 uA into 7.5 kohm over a diode of one M1 finger
iivcas vdd vcas 40u
xvcas_drop vcas vcas_diode 0 rppd w=1u l=28.8u b=0
xvcas_diode vcas_diode vcas_diode 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* control at the highest gain, power-down low
vvctrl vctrl_pin 0 0.1
rvctrl vctrl_pin vctrl 1k
vpd pd_pin 0 0
rpd pd_pin pd 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set noaskquit
set num_threads=1
op
let idd_ma = abs(i(vsupply)) * 1000
echo "idd_ma = $&idd_ma"
sp lin 41 2.1e9 2.5e9
let s21_min_db = vecmin(db(s_2_1))
let s11_max_db = vecmax(db(s_1_1))
let s22_max_db = vecmax(db(s_2_2))
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
.endc
.end
