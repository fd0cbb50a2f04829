SEMPER-GAIN wake-up with the sequencer in the loop, then a 2.3 GHz tone
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include sequencer_harness.inc
.param trim=8
* tone: available power, start after the ramp has settled
.param tone_dbm=-40
.param t_tone=2.9u

xdut rfin rfout iref pd b4 b3 b2 b1 b0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))} 2.3e9 {t_tone})
rsource tone rfin 50
rload rfout 0 50

.csparam t_enable={t_enable}
.csparam tone_dbm={tone_dbm}
.csparam t_tone={t_tone}
.csparam vdd_value={vdd}
* the print step, which also bounds the time step
.param print_step=0.2n
.csparam print_step={print_step}
.save v(rfout) v(xdut.vctrl) v(pd) v(b4) v(b3) v(b2) v(b1) v(b0) i(vsupply)
.save i(l.xdut.xls.lcoil) i(l.xdut.xld1.lcoil) i(l.xdut.xld2.lcoil)

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
tran $&print_step 3.1u
let t_check = t_enable + 1u
let t_vctrl = t_enable + 2u

* Code 0 is held until the first code step, when b0 rises. The step's edge reaches vctrl
* through the switch tree before b0 is half-way up, so the hold is taken to end 2 ns earlier.
let half_vdd = vdd_value/2
meas tran t_step when v(b0)=$&half_vdd rise=1
let t_hold = t_step - 2n

* Stage currents, settled value taken just before the tone. The extracted core has no device
* names to probe, so the coils outside it are read: stage 1 through its source coil, stage 2
* through its drain coil (less the de-Q resistor's share), the buffer as the rest of the supply
* (with the bias generator, the DAC and stage 1's de-Q share).
let i1 = i(l.xdut.xls.lcoil)
let i3 = i(l.xdut.xld2.lcoil)
let i5 = -i(vsupply) - i(l.xdut.xld1.lcoil) - i(l.xdut.xld2.lcoil)
meas tran i1_final avg i1 from=2.7u to=2.9u
meas tran i3_final avg i3 from=2.7u to=2.9u
meas tran i5_final avg i5 from=2.7u to=2.9u
meas tran i1_check find i1 at=$&t_check
meas tran i3_check find i3 at=$&t_check
meas tran i5_check find i5 at=$&t_check
let err1 = abs(i1_check/i1_final - 1)*100
let err3 = abs(i3_check/i3_final - 1)*100
let err5 = abs(i5_check/i5_final - 1)*100
let bias_error_pct = max(err1, max(err3, err5))
echo "m1_error_pct = $&err1"
echo "m3_error_pct = $&err3"
echo "m5_error_pct = $&err5"
echo "bias_error_pct = $&bias_error_pct"

* control voltage against one LSB of this corner, code 0 taken at the first step
meas tran vctrl_code0 find v(xdut.vctrl) at=$&t_hold
meas tran vctrl_final avg v(xdut.vctrl) from=2.7u to=2.9u
meas tran vctrl_2us find v(xdut.vctrl) at=$&t_vctrl
let lsb = (vctrl_code0 - vctrl_final)/31
let vctrl_error_lsb = abs(vctrl_2us - vctrl_final)/lsb
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "vctrl_error_lsb = $&vctrl_error_lsb"

* lowest vctrl while any stage carries more than 10 % of its final current, up to the end of the hold
let awake = (i1 gt 0.1*i1_final) or (i3 gt 0.1*i3_final) or (i5 gt 0.1*i5_final)
let before_ramp = time lt t_hold
let watched = awake and before_ramp
let vctrl_watched = v(xdut.vctrl)*watched + 10*(1 - watched)
let hold_low = vecmin(vctrl_watched)
let hold_margin_mv = (hold_low - vctrl_code0)*1e3
echo "hold_margin_mv = $&hold_margin_mv"

* supply power at code 31, settled
meas tran idd_final avg i(vsupply) from=2.7u to=2.9u
let power_mw = abs(idd_final)*vdd_value*1e3
let idd_ma = abs(idd_final)*1e3
echo "power_mw = $&power_mw"
echo "idd_ma = $&idd_ma"

* Wake delay, as the real-number model takes it: from enable until vctrl stays within one LSB
* of its settled level, up to the tone
let outside = (abs(v(xdut.vctrl) - vctrl_final) gt lsb) and (time lt t_tone)
let wake_delay_ns = (vecmax(time*outside) - t_enable)*1e9
echo "wake_delay_ns = $&wake_delay_ns"

* Wake curve every 10 ns from enable to the end of the run, printed without an equals sign.
* Each sample is interpolated between the two time points around it, and the code is read
* at the later one.
let t_last = time[length(time) - 1]
let code_out = 16*(v(b4) gt half_vdd) + 8*(v(b3) gt half_vdd) + 4*(v(b2) gt half_vdd) + 2*(v(b1) gt half_vdd) + (v(b0) gt half_vdd)
let sample = 0
while sample < 301
  let t_sample = min(t_enable + sample*10n, t_last)
  let after = floor(mean(time lt t_sample)*length(time) + 0.5)
  let before = after - 1
  let frac = (t_sample - time[before])/(time[after] - time[before])
  let vctrl_sample = v(xdut.vctrl)[before] + frac*(v(xdut.vctrl)[after] - v(xdut.vctrl)[before])
  let i1_sample = (i1[before] + frac*(i1[after] - i1[before]))*1e3
  let i3_sample = (i3[before] + frac*(i3[after] - i3[before]))*1e3
  let i5_sample = (i5[before] + frac*(i5[after] - i5[before]))*1e3
  let code_sample = code_out[after]
  let t_ns = (t_sample - t_enable)*1e9
  echo "wake t_ns $&t_ns vctrl_v $&vctrl_sample i1_ma $&i1_sample i3_ma $&i3_sample i5_ma $&i5_sample code $&code_sample"
  let sample = sample + 1
end

* tone gain: one 100 ns window at 2.3 GHz, a whole number of periods
linearize v(rfout)
let t = time
let w = 2*pi*2.3e9
let window = (t ge 3.0u) and (t lt 3.1u)
let share = mean(window)
let re = 2*mean(v(rfout)*cos(w*t)*window)/share
let im = 2*mean(v(rfout)*sin(w*t)*window)/share
let p_out_dbm = 10*log10((re^2 + im^2)/100/1e-3)
let gain_db = p_out_dbm - tone_dbm
echo "gain_db = $&gain_db"
.endc
.end
