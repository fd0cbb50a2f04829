* Loop gain of the DAC amplifier at codes 0, 15 and 31 by Middlebrook's two injections at vloop and iloop
.control
set noaskquit
let pm_code = vector(3)
let ugf_code = vector(3)
let bw_code = vector(3)
let vctrl_code = vector(3)
let idd_code = vector(3)
let ifeed_code = vector(3)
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
  let ifeed_code[k] = {$opplot}.i(vistring) + {$opplot}.i(virep) + {$opplot}.i(viamp)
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
  let ifeed_ua = 1e6*ifeed_code[0]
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
  echo "idac_feed_ua = $&ifeed_ua"
else
  echo "dac_loop: a loop-gain measure failed, no figures printed"
end
.endc
