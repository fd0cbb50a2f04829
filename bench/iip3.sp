SEMPER-GAIN two-tone IIP3 at code 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31
* available power of each tone at the input, dBm
.param pin_dbm=-25
.param vtone={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.csparam pin_dbm={pin_dbm}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 semper_gain

* tones at 2.30 and 2.35 GHz: every product lies on the 50 MHz grid, so each 20 ns of record holds whole periods
vtone1 s1 0 dc 0 sin(0 {vtone} 2.30e9)
vtone2 s2 s1 dc 0 sin(0 {vtone} 2.35e9)
rsource s2 rfin 50
rload rfout 0 50

.control
set noaskquit
tran 2p 60n 20n 2p
linearize v(rfout)
let t = time
let v = v(rfout)
let w1 = 2*pi*2.30e9
let w2 = 2*pi*2.35e9
let w3l = 2*w1 - w2
let w3h = 2*w2 - w1
* The record holds both ends of 40 ns, so the last sample is left out to keep whole periods.
let whole = t lt 59.999n
let share = mean(whole)
let a1 = sqrt((2*mean(v*cos(w1*t)*whole)/share)^2 + (2*mean(v*sin(w1*t)*whole)/share)^2)
let a2 = sqrt((2*mean(v*cos(w2*t)*whole)/share)^2 + (2*mean(v*sin(w2*t)*whole)/share)^2)
let a3l = sqrt((2*mean(v*cos(w3l*t)*whole)/share)^2 + (2*mean(v*sin(w3l*t)*whole)/share)^2)
let a3h = sqrt((2*mean(v*cos(w3h*t)*whole)/share)^2 + (2*mean(v*sin(w3h*t)*whole)/share)^2)
let p1 = 10*log10(a1^2/100/1e-3)
let p2 = 10*log10(a2^2/100/1e-3)
let p3 = 10*log10(max(a3l, a3h)^2/100/1e-3)
let pin = pin_dbm
let gain_tone_db = p1 - pin
let iip3_dbm = pin + (min(p1, p2) - p3)/2
echo "tone_gain_db = $&gain_tone_db"
echo "im3_dbm = $&p3"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
