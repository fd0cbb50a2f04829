SEMPER-GAIN single-tone compression at code 31 and 2.3 GHz, with the peak RF drain voltages
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31
.param tone_dbm=-40

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* EMF amplitude for the available power into 50 ohm
vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))} 2.3e9)
rsource tone rfin 50
rload rfout 0 50

.save v(rfout) v(xdut.d1) v(xdut.d2) v(xdut.xcore.xin.drain1) v(xdut.xcore.xgain.drain3) v(xdut.xcore.xgain.g3)

.control
set noaskquit
let levels = vector(10)
let gains = vector(10)
let k = 0

* 23 periods of 2.3 GHz are exactly 10 ns; the first 8 ns let the tuned nodes settle
foreach p -50 -40 -34 -30 -28 -26 -24 -22 -20 -18
  alterparam tone_dbm = $p
  reset
  tran 4p 18n 0 4p
  if vecmax(time) lt 17.99n
    echo "error: the transient at $p dBm stopped early"
    quit 1
  end
  linearize v(rfout) v(xdut.d1) v(xdut.d2) v(xdut.xcore.xin.drain1) v(xdut.xcore.xgain.drain3) v(xdut.xcore.xgain.g3)
  let t = time
  let w = 2*pi*2.3e9
  let window = (t ge 8n) and (t lt 18n)
  let share = mean(window)
  let re = 2*mean(v(rfout)*cos(w*t)*window)/share
  let im = 2*mean(v(rfout)*sin(w*t)*window)/share
  let gre = 2*mean(v(xdut.xcore.xgain.g3)*cos(w*t)*window)/share
  let gim = 2*mean(v(xdut.xcore.xgain.g3)*sin(w*t)*window)/share
  let g3_mv = 1e3*sqrt(gre^2 + gim^2)
  let p_out = 10*log10((re^2 + im^2)/100/1e-3)
  let gain = p_out - $p
  let peak_m1 = vecmax(v(xdut.xcore.xin.drain1)*window)
  let peak_m2 = vecmax(v(xdut.d1)*window)
  let peak_m3 = vecmax(v(xdut.xcore.xgain.drain3)*window)
  let peak_m4 = vecmax(v(xdut.d2)*window)
  echo "tone $p gain_db $&gain g3_mv $&g3_mv peak_m1 $&peak_m1 peak_m2 $&peak_m2 peak_m3 $&peak_m3 peak_m4 $&peak_m4"
  let const.levels[const.k] = $p
  let const.gains[const.k] = gain
  setplot const
  let k = k + 1
end

* input 1 dB compression point, interpolated between the two levels around it
let g0 = gains[0]
let p1db = 0
let k = 1
while k lt 10
  if (p1db = 0) and (gains[k] lt g0 - 1)
    let f = (gains[k-1] - (g0 - 1))/(gains[k-1] - gains[k])
    let p1db = levels[k-1] + f*(levels[k] - levels[k-1])
  end
  let k = k + 1
end
if p1db = 0
  echo "compression: the gain did not fall by 1 dB over the levels run"
else
  echo "small_signal_gain_db = $&g0"
  echo "p1db_in_dbm = $&p1db"
end
.endc
.end
