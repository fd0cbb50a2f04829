SEMPER-GAIN output envelope through the code ramp, from a settled code 0, with a 2.3 GHz tone
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include sequencer_harness.inc
.param trim=8
.param tone_dbm=-40

* pd is held low from the operating point, where the sequencer's code is 0, so the macro starts
* settled at code 0 and stays there through the sequencer's synchroniser and hold. The request
* then steps from 0 to code_req between two clock edges, and the ramp follows.
.param pd_held=1
.param code_start=0
.param code_req=31
.param t_request=710n
.param t_tone=660n
.param t_stop=2u

xdut rfin rfout iref pd b4 b3 b2 b1 b0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))} 2.3e9 {t_tone})
rsource tone rfin 50
rload rfout 0 50

.csparam t_request={t_request}
.csparam t_stop={t_stop}
.csparam code_req={code_req}
.csparam tone_dbm={tone_dbm}
.csparam vdd_value={vdd}
.save v(rfout) v(b0) v(xdut.vctrl)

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
tran 0.2n $&t_stop 0 10p
let half_vdd = vdd_value/2
let tone_peak = sqrt(8*50*1e-3*10^(tone_dbm/10))
let w = 2*pi*2.3e9

* The ramp starts at the first code step after the request. On a ramp of single steps from 0
* to 31, b0 rises for the 16th time on the step to 31.
let last_rise = floor((code_req + 1)/2)
meas tran t_ramp_start when v(b0)=$&half_vdd rise=1 td=$&t_request
meas tran t_ramp_end when v(b0)=$&half_vdd rise=$&last_rise td=$&t_request
let ramp_ns = (t_ramp_end - t_ramp_start)*1e9
echo "ramp_ns = $&ramp_ns"

* Gain in whole windows of 10 periods (4.348 ns) from the start of the ramp to 300 ns after
* its end, the highest kept. Each window's amplitude is a least-squares fit of a cosine, a
* sine and a constant to the simulated points themselves, which are not evenly spaced.
let period10 = 10/2.3e9
let n_ramp = floor((t_ramp_end + 300n - t_ramp_start)/period10) + 1
if t_ramp_start + n_ramp*period10 > t_stop
  echo "error: the run stops before the last window ends"
  quit 1
end
let c = cos(w*time)
let s = sin(w*time)
let y = v(rfout)
let ramp_high_db = -1000
let k = 0
while k < n_ramp
  let t0 = t_ramp_start + k*period10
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
  let window_ns = (t0 - t_ramp_start)*1e9
  echo "ramp_window $&window_ns ns gain_db $&gain_k"
  let ramp_high_db = max(ramp_high_db, gain_k)
  let k = k + 1
end
set ramp_high_db = "$&ramp_high_db"
set ramp_last_db = "$&gain_k"

* Static reference: the same macro awake at the requested code from the operating point, with
* fixed pins in place of the sequencer, the tone from 0 and four windows from 20 ns
alterparam sequencer_on=0
alterparam static_code=$&code_req
alterparam t_tone=0
reset
tran 0.2n 40n 0 10p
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
let static_final_gain_db = static_sum/4

* margin: 0.1 dB less the highest window's rise over the settled gain at the requested code
let ramp_over_final_db = $ramp_high_db - static_final_gain_db
let ramp_margin_db = 0.1 - ramp_over_final_db
let ramp_end_error_db = $ramp_last_db - static_final_gain_db
echo "static_final_gain_db = $&static_final_gain_db"
echo "ramp_over_final_db = $&ramp_over_final_db"
echo "ramp_margin_db = $&ramp_margin_db"
echo "ramp_end_error_db = $&ramp_end_error_db"
.endc
.end
