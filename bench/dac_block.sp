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
iistring vdd idac_string 10u
ristring vdd idac_string 1meg
iirep vdd idac_rep 4u
rirep vdd idac_rep 1meg
iiamp vdd idac_amp 10u
riamp vdd idac_amp 1meg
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

.control
set noaskquit
let pm_code = vector(3)
let ugf_code = vector(3)
let bw_code = vector(3)
let vctrl_code = vector(3)
let idd_code = vector(3)
let ok_code = vector(3)
let k = 0

foreach c 0 15 31
  alterparam code = $c
  reset
  op
  set opplot = $curplot

  * voltage injection
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tv = -v(xdut.fb)/v(xdut.inn)

  * current injection
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 10 1g
  set iplot = $curplot
  let ti = i(vloop)/(1 - i(vloop))

  * Middlebrook's combination of the two
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  let h_db = db(t/(1 + t)) - db(t[0]/(1 + t[0]))

  * sentinels show a measure that did not run
  let loop_ugf_hz = -1
  let loop_phase_deg = -1e3
  let loop_bw_hz = -1
  meas ac loop_ugf_hz when t_db=0 fall=1
  meas ac loop_phase_deg find t_deg when t_db=0 fall=1
  meas ac loop_bw_hz when h_db=-3 fall=1

  * negative feedback: real, positive and above 10 at low frequency
  let ok = (real(t[0]) gt 10) and (abs(t_deg[0]) lt 20) and (loop_ugf_hz gt 0) and (loop_phase_deg gt -900) and (loop_bw_hz gt 0)

  setplot const
  let pm_code[k] = 180 + {$iplot}.loop_phase_deg
  let ugf_code[k] = {$iplot}.loop_ugf_hz
  let bw_code[k] = {$iplot}.loop_bw_hz
  let ok_code[k] = {$iplot}.ok
  let vctrl_code[k] = {$opplot}.v(vctrl)
  let idd_code[k] = {$opplot}.i(vdddac)
    if ok_code[k] eq 0
    echo "dac_loop: no valid loop gain at code $c"
  end
  let k = k + 1
end

* worst code, printed only when all three ran
setplot const
if (ok_code[0] eq 1) and (ok_code[1] eq 1) and (ok_code[2] eq 1)
  let worst = 0
  if pm_code[1] lt pm_code[worst]
    let worst = 1
  end
  if pm_code[2] lt pm_code[worst]
    let worst = 2
  end
  let pm_code0 = pm_code[0]
  let pm_code15 = pm_code[1]
  let pm_code31 = pm_code[2]
  let pm_worst = pm_code[worst]
  let ugf_worst = ugf_code[worst]
  let bw_worst = vecmin(bw_code)
  let vctrl0 = vctrl_code[0]
  let vctrl15 = vctrl_code[1]
  let vctrl31 = vctrl_code[2]
  let lsb_mv = 1000*(vctrl0 - vctrl31)/31
  let idd_ua = 1e6*idd_code[0]
  echo "pm_code0 = $&pm_code0"
  echo "pm_code15 = $&pm_code15"
  echo "pm_code31 = $&pm_code31"
  echo "phase_margin_deg = $&pm_worst"
  echo "unity_gain_hz = $&ugf_worst"
  echo "closed_loop_bw_hz = $&bw_worst"
  echo "vctrl_code0_v = $&vctrl0"
  echo "vctrl_code15_v = $&vctrl15"
  echo "vctrl_code31_v = $&vctrl31"
  echo "lsb_mv = $&lsb_mv"
  echo "idd_dac_ua = $&idd_ua"
else
  echo "dac_loop: a loop-gain measure failed, no figures printed"
end
.endc

.end
