* Stand-in: the DAC loop of loop_pm45_code0.sp plus, at code 15 only, a flat path of gain 10 beside the two
* poles, so the loop gain there stays above 4.9 up to 1 GHz and never crosses unity

.subckt lna_bias iref pd t3 t2 t1 t0 ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low vcas vdd vss
riref iref vss 10k
iib1 vdd ib1 20u
iib3 vdd ib3 20u
iibuf vdd ibuf 20u
istring vdd idac_string 10u
irep vdd idac_rep 5u
iamp vdd idac_amp 10u

* DC paths for the pins
rhold_pd pd vss 1meg
rhold_t3 t3 vss 1meg
rhold_t2 t2 vss 1meg
rhold_t1 t1 vss 1meg
rhold_t0 t0 vss 1meg
rhold_low idac_low vss 1meg
rhold_vcas vcas vss 1meg
.ends lna_bias

.subckt lna_dac b4 b3 b2 b1 b0 pd vctrl idac_string idac_rep idac_amp idac_low vdd vss

* code read from the pins, which the bench drives through 1 kohm
bcode code_value vss v = 16*(v(b4) > v(vdd)/2 ? 1 : 0) + 8*(v(b3) > v(vdd)/2 ? 1 : 0) + 4*(v(b2) > v(vdd)/2 ? 1 : 0) + 2*(v(b1) > v(vdd)/2 ? 1 : 0) + (v(b0) > v(vdd)/2 ? 1 : 0)

* feeds and supply
rstring idac_string vss 20k
ramp idac_amp vss 10k
rrep idac_rep vctrl 1
isupply vdd vss 20u

* control voltage, set directly from the code
bvctrl vctrl vss v = 0.8 - 0.015*v(code_value)

* first pole: 2 mS into 1 Mohm and 159.155 pF, 1 kHz, at full loop gain for every code
bref ref vss v = 0.3
bgain gain_scale vss v = 1
bstage1 vss n1 i = 2e-3*v(gain_scale)*(v(ref) - v(inn))
r1 n1 vss 1meg
c1 n1 vss 159.154943p

* second pole: unity gain, g/(2 pi 1 pF) at the code's frequency in MHz
bpole pole_mhz vss v = v(code_value) < 7 ? 0.704 : (v(code_value) < 23 ? 3.589 : 1.495)
bstage2 vss n2 i = 6.283185307e-6*v(pole_mhz)*v(n1)
bload2 n2 vss i = 6.283185307e-6*v(pole_mhz)*v(n2)
c2 n2 vss 1p

* flat path beside the poles at code 15
bflat flat vss v = v(code_value) > 7 && v(code_value) < 23 ? 10*(v(ref) - v(inn)) : 0

* 100 kohm drives fb and 100 kohm loads inn, so the loop gain at scale 1 is 2000/2 = 1000
bdrive drive vss v = v(n2) + v(flat)
rdrive drive fb 100k
rinput inn vss 100k

* loop test point
xrloop fb inn vss rppd w=0.5u l=1u

* DC paths for the pins
rhold_b4 b4 vss 1meg
rhold_b3 b3 vss 1meg
rhold_b2 b2 vss 1meg
rhold_b1 b1 vss 1meg
rhold_b0 b0 vss 1meg
rhold_pd pd vss 1meg
.ends lna_dac
