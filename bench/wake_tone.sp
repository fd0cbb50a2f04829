SEMPER-GAIN output envelope during the wake, with a 2.3 GHz tone applied throughout
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include sequencer_harness.inc
.param trim=8
.param tone_dbm=-40

xdut rfin rfout iref pd b4 b3 b2 b1 b0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* the tone starts before enable, so the output shows every gain the macro passes through
vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))} 2.3e9 50n)
rsource tone rfin 50
rload rfout 0 50

.csparam t_enable={t_enable}
.csparam tone_dbm={tone_dbm}
.save v(rfout) v(pd)

.control
set noaskquit
let t_hold = t_enable + 560n
tran 0.2n 680n
linearize v(rfout)
let t = time
let v = v(rfout)
let w = 2*pi*2.3e9

* tone amplitude in 10 ns windows (23 periods each), from enable to the end of the hold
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

* the last window before the ramp holds code 0, settled
let code0_amplitude = amplitude[n_windows - 1]
let envelope_ratio = vecmax(amplitude)/code0_amplitude
let code0_gain_db = 20*log10(code0_amplitude/sqrt(8*50*1e-3*10^(tone_dbm/10))*2)
echo "code0_gain_db = $&code0_gain_db"
echo "envelope_ratio = $&envelope_ratio"
.endc
.end
