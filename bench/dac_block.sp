lna_dac alone: amplifier loop gain at codes 0, 15 and 31, bench feed currents, the GCT gate filter as load

* supply
vdd vdd 0 {vdd}

* code and power-down, through the output resistance of a kit buffer
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
vb4 b4_drive 0 {vdd*bit4}
vb3 b3_drive 0 {vdd*bit3}
vb2 b2_drive 0 {vdd*bit2}
vb1 b1_drive 0 {vdd*bit1}
vb0 b0_drive 0 {vdd*bit0}
vpd pd_drive 0 0
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
rpd pd_drive pd 1k

* DAC feed currents that lna_bias delivers at trim 8, each from VDD with 1 Mohm beside it,
* about the output resistance of the generator's PMOS lines
iistring vdd string_feed 10u
ristring vdd string_feed 1meg
iirep vdd rep_feed 4u
rirep vdd rep_feed 1meg
iiamp vdd amp_feed 10u
riamp vdd amp_feed 1meg
vistring string_feed idac_string 0
virep rep_feed idac_rep 0
viamp amp_feed idac_amp 0
iilow vdd idac_low 2u
rilow vdd idac_low 1meg

* block under test
vdddac vdd vdd_dac 0
xdut b4 b3 b2 b1 b0 pd vctrl idac_string idac_rep idac_amp idac_low vdd_dac 0 lna_dac

* GCT gate filter in the gain stage (20 kohm, 1 pF and 40 fF of wire) and the GCT itself,
* its channel held at ground as the rhigh pair holds it
xrfilter vctrl gct_gate 0 rppd w=0.5u l=39.1u
xcfilter gct_gate 0 cap_cmim w=25.8u l=25.8u
xcwire vctrl 0 cparasitic c=40f
xgct 0 gct_gate 0 0 sg13_lv_nmos w=48u l=0.13u ng=24

* loop break at the amplifier's inverting input
* vloop sits across the test-point resistor, which it shorts, so one run
* injects a voltage (vloop) and the other a current (iloop) at the same point
vloop xdut.inn xdut.fb dc 0 ac 1
iloop 0 xdut.inn dc 0 ac 0

.include dac_loop_gain.inc
.end
