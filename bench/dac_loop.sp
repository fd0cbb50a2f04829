DAC amplifier loop gain at codes 0, 15 and 31 with the GCT gate filter as load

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

* chip reference on its own supply
.include chip_reference.inc
vref_supply ref_supply 0 {vdd}
xreference ref_out ref_supply chip_reference
viref ref_out iref 0

* bias generator at trim code 8
vt3_drive t3_drive 0 {vdd}
vt2_drive t2_drive 0 0
vt1_drive t1_drive 0 0
vt0_drive t0_drive 0 0
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k
vddbias vdd vdd_bias 0
xbias iref pd t3 t2 t1 t0 ib1 ib3 ibuf string_feed rep_feed amp_feed low_feed vcas vdd_bias 0 lna_bias

* DAC feed lines, through ammeters
vistring string_feed idac_string 0
virep rep_feed idac_rep 0
viamp amp_feed idac_amp 0
vilow low_feed idac_low 0

* stage bias lines end in their replica diodes, vcas in the cascodes' decoupling
xcvcas vcas 0 cap_cmim w=51.6u l=51.6u
xload_ib1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xload_ib3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xload_ibuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* block under test
vdddac vdd vdd_dac 0
xdut b4 b3 b2 b1 b0 pd vctrl idac_string idac_rep idac_amp idac_low vdd_dac 0 lna_dac

* GCT gate filter in the gain stage: 20 kohm, 1 pF and 40 fF of wire
xrfilter vctrl gct_gate 0 rppd w=0.5u l=39.1u
xcfilter gct_gate 0 cap_cmim w=25.8u l=25.8u
xcwire vctrl 0 cparasitic c=40f

* loop break at the amplifier's inverting input
* vloop sits across the test-point resistor, which it shorts, so one run
* injects a voltage (vloop) and the other a current (iloop) at the same point
vloop xdut.inn xdut.fb dc 0 ac 1
iloop 0 xdut.inn dc 0 ac 0

.include dac_loop_gain.inc
.end
