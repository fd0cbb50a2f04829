SEMPER-GAIN output envelope during the wake, with a 2.3 GHz tone applied throughout
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include sequencer_harness.inc
.param trim=8
.param tone_dbm=-40
.param t_tone=50n

xdut rfin rfout iref pd b4 b3 b2 b1 b0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* the tone starts before enable, so the output shows every gain the macro passes through
vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))} 2.3e9 {t_tone})
rsource tone rfin 50
rload rfout 0 50

.csparam t_enable={t_enable}
.csparam tone_dbm={tone_dbm}
.csparam vdd_value={vdd}
.save v(rfout) v(pd) v(b0) v(xdut.vctrl)

* The tone's gain is read by fitting the simulated points, so the integration must not damp
* it. Gear at the points that its error control picks reads the settled code-0 gain 0.4 dB under
* the .sp figure at tt, and by an amount that moves with the step, so a waking run and its
* static run could differ by 0.3 dB on steps alone. Trapezoidal steps of 10 ps or less read
* within 0.03 dB of .sp, and the same bound holds in both runs (note on the wake envelope).
.option method=trap

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
tran 0.2n 695n 0 10p
let half_vdd = vdd_value/2
let tone_peak = sqrt(8*50*1e-3*10^(tone_dbm/10))
let w = 2*pi*2.3e9

* The hold ends at the first code step, taken 2 ns before b0 is half-way up as in the wake bench
meas tran t_step when v(b0)=$&half_vdd rise=1
let t_hold = t_step - 2n

* vctrl over the hold, the lowest and at its end, against the static run's level below
let in_hold = (time ge t_enable) and (time le t_hold)
let vctrl_hold_min = vecmin(v(xdut.vctrl)*in_hold + 10*(1 - in_hold))
meas tran vctrl_hold_end find v(xdut.vctrl) at=$&t_hold
set vctrl_hold_min = "$&vctrl_hold_min"
set vctrl_hold_end = "$&vctrl_hold_end"

* Gain in whole windows of 10 periods (4.348 ns) from enable to the end of the hold, the
* highest kept. Each window's amplitude is a least-squares fit of a cosine, a sine and a
* constant to the simulated points themselves, which are not evenly spaced.
let c = cos(w*time)
let s = sin(w*time)
let y = v(rfout)
let period10 = 10/2.3e9
let n_hold = floor((t_hold - t_enable)/period10)
let hold_high_db = -1000
let k = 0
while k < n_hold
  let t0 = t_enable + k*period10
  let inside = (time ge t0) and (time lt t0 + period10)
  let cc = mean(c*c*inside)
  let ss = mean(s*s*inside)
  let cs = mean(c*s*inside)
  let c1 = mean(c*inside)
  let s1 = mean(s*inside)
  let n1 = mean(inside)
  let yc = mean(y*c*inside)
  let ys = mean(y*s*inside)
  let y1 = mean(y*inside)
  let det = cc*(ss*n1 - s1*s1) - cs*(cs*n1 - s1*c1) + c1*(cs*s1 - ss*c1)
  let fit_c = (yc*(ss*n1 - s1*s1) - cs*(ys*n1 - s1*y1) + c1*(ys*s1 - ss*y1))/det
  let fit_s = (cc*(ys*n1 - y1*s1) - yc*(cs*n1 - s1*c1) + c1*(cs*y1 - ys*c1))/det
  let gain_k = 20*log10(sqrt(fit_c^2 + fit_s^2)/tone_peak*2)
  let window_ns = (t0 - t_enable)*1e9
  echo "hold_window $&window_ns ns gain_db $&gain_k"
  let hold_high_db = max(hold_high_db, gain_k)
  let k = k + 1
end
set hold_high_db = "$&hold_high_db"

* First release row: tone amplitude in 10 ns windows (23 periods each) from enable to
* enable + 560 ns, over the last of them, on the output put onto the 0.2 ns print grid
linearize v(rfout)
let t = time
let v = v(rfout)
let w = 2*pi*2.3e9
let tone_peak = sqrt(8*50*1e-3*10^(tone_dbm/10))
let n_windows = 56
let amplitude = vector(56)*0
let k = 0
while k < n_windows
  let t0 = t_enable + k*10n
  let inside = (t ge t0) and (t lt t0 + 10n)
  let share = mean(inside)
  let re = 2*mean(v*cos(w*t)*inside)/share
  let im = 2*mean(v*sin(w*t)*inside)/share
  let amplitude[k] = sqrt(re^2 + im^2)
  let window_mv = amplitude[k]*1e3
  let window_ns = (t0 - t_enable)*1e9
  echo "window $&window_ns ns amplitude_mv $&window_mv"
  let k = k + 1
end
let code0_amplitude = amplitude[n_windows - 1]
let envelope_ratio = vecmax(amplitude)/code0_amplitude
let code0_gain_db = 20*log10(code0_amplitude/tone_peak*2)
echo "code0_gain_db = $&code0_gain_db"
echo "envelope_ratio = $&envelope_ratio"

* Static reference: the same macro awake at code 0 from the operating point, with fixed pins in
* place of the sequencer, the tone from 0 and four windows from 20 ns
alterparam sequencer_on=0
alterparam static_code=0
alterparam t_tone=0
reset
tran 0.2n 40n 0 10p
meas tran vctrl_static avg v(xdut.vctrl) from=20n to=38n
let tone_peak = sqrt(8*50*1e-3*10^(tone_dbm/10))
let w = 2*pi*2.3e9
let c = cos(w*time)
let s = sin(w*time)
let y = v(rfout)
let period10 = 10/2.3e9
let static_sum = 0
let k = 0
while k < 4
  let t0 = 20n + k*period10
  let inside = (time ge t0) and (time lt t0 + period10)
  let cc = mean(c*c*inside)
  let ss = mean(s*s*inside)
  let cs = mean(c*s*inside)
  let c1 = mean(c*inside)
  let s1 = mean(s*inside)
  let n1 = mean(inside)
  let yc = mean(y*c*inside)
  let ys = mean(y*s*inside)
  let y1 = mean(y*inside)
  let det = cc*(ss*n1 - s1*s1) - cs*(cs*n1 - s1*c1) + c1*(cs*s1 - ss*c1)
  let fit_c = (yc*(ss*n1 - s1*s1) - cs*(ys*n1 - s1*y1) + c1*(ys*s1 - ss*y1))/det
  let fit_s = (cc*(ys*n1 - y1*s1) - yc*(cs*n1 - s1*c1) + c1*(cs*y1 - ys*c1))/det
  let gain_k = 20*log10(sqrt(fit_c^2 + fit_s^2)/tone_peak*2)
  let static_sum = static_sum + gain_k
  let k = k + 1
end
let static_code0_gain_db = static_sum/4
let hold_envelope_margin_db = static_code0_gain_db - $hold_high_db
let hold_vctrl_min_mv = ($vctrl_hold_min - vctrl_static)*1e3
let hold_vctrl_end_mv = ($vctrl_hold_end - vctrl_static)*1e3
echo "static_code0_gain_db = $&static_code0_gain_db"
echo "hold_envelope_margin_db = $&hold_envelope_margin_db"
echo "hold_vctrl_min_mv = $&hold_vctrl_min_mv"
echo "hold_vctrl_end_mv = $&hold_vctrl_end_mv"
.endc
.end
